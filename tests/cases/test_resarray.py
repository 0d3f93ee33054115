import pytest

from olaprimkit.primitives import resarray
from test_outputs import layer_region
from test_refusals import api_call, refused_by_api, swap

R2 = ["resarray", "--dev", "res_xhigh_po", "--segments", "8", "--dummies", "2", "--strings", "2"]


REFUSED = [
    ("unknown device", swap(R2, "--dev", "nokit"), "--dev"),
    ("a MOS device", swap(R2, "--dev", "nfet_01v8"), "--dev"),
    ("no segments", swap(R2, "--segments", "0"), "--segments"),
    ("three strings of eight", swap(R2, "--strings", "3"), "--strings"),
    ("more strings than segments", swap(R2, "--strings", "16"), "--strings"),
    ("W below minimum", R2 + ["--w", "0.3"], "--w"),
    ("W between kit widths", R2 + ["--w", "1.0"], "--w"),
    ("L below minimum", R2 + ["--l", "0.545"], "--l"),
    ("garbled segments", swap(R2, "--segments", "8x"), "--segments"),
    ("garbled L", R2 + ["--l", "6.5.2"], "--l"),
    ("dummies past 8", swap(R2, "--dummies", "9"), "--dummies"),
]


@pytest.mark.parametrize("case, args, option", REFUSED, ids=[c[0] for c in REFUSED])
def test_refused(run, tmp_path, case, args, option):
    status, out, err = run(*args, "-o", "cell.gds")
    assert status == 2 and len(err) == 1 and option in err[0]
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, args, option", REFUSED, ids=[c[0] for c in REFUSED])
def test_refused_by_the_api(case, args, option):
    refused_by_api(args, option)


ACCEPTED = [R2 + ["--l", "0.55"], swap(R2, "--strings", "8"), R2 + ["--w", "0.35"]]


@pytest.mark.parametrize("args", ACCEPTED)
def test_accepted(run, tmp_path, args):
    assert run(*args, "-o", "cell.gds")[0] == 0


@pytest.mark.parametrize("args", ACCEPTED)
def test_accepted_by_the_api(args):
    assert api_call(args).pin_names == ["A", "B", "SUB"]


def test_r2_netlist():
    cell = resarray.resarray(segments=8, dummies=2, strings=2, name="r2")
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    active = [words for words in lines if not words[0].startswith("XDUM")]
    dummies = [words for words in lines if words[0].startswith("XDUM")]
    assert len(active) == 8 and len(dummies) == 4
    assert all(words[4] == "sky130_fd_pr__res_xhigh_po" and words[5:] == ["W=1.41", "L=6.52"] for words in lines)
    assert all(words[1:4] == ["SUB", "SUB", "SUB"] for words in dummies)
    # two strings from A to B of four segments each
    for string in (active[:4], active[4:]):
        assert string[0][1] == "A" and string[-1][2] == "B"
        assert all(a[2] == b[1] for a, b in zip(string, string[1:]))
    assert cell.pin_names == ["A", "B", "SUB"]


def test_r2_nominal_value():
    assert resarray.nominal(8, 2, resarray.DEFAULT_W, resarray.DEFAULT_L) == pytest.approx(19.35e3, rel=0.002)
    assert resarray.nominal(8, 1, 1.41, 7.05) == pytest.approx(8 * 10.46e3, rel=0.002)


def test_segments_in_one_ring():
    cell = resarray.resarray(segments=4, dummies=1, strings=2)
    tap = list(layer_region(cell, "tap").each())
    assert len(tap) == 1 and tap[0].holes() == 1
    bodies = list(layer_region(cell, "poly.res").each())
    assert len(bodies) == 6
    assert (layer_region(cell, "poly") - layer_region(cell, "tap").holes()).is_empty()
