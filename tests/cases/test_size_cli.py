from dataclasses import replace

import pytest

from olaprimkit import cli, sizing

SPEC = ["size", "tia", "--c0", "10p", "--r2", "20k", "--f1", "400M"]


def row(lines, name):
    found = [line for line in lines if line.startswith(name)]
    assert len(found) == 1, name
    return found[0]


def test_specification_table(run):
    status, out, err = run(*SPEC)
    assert status == 0 and err == []
    assert "0.933 pF" in row(out, "Cfb") and "Eq. (4)" in row(out, "Cfb")
    assert "8.53 MHz" in row(out, "f_co")
    assert "129 ns" in row(out, "tau_0.1%, single pole")
    assert "Eq. (1) at k1 = 4" in row(out, "tau_0.1%, two poles")
    assert "11 MHz" in row(out, "-3 dB bandwidth")
    assert "10 to 20 pF" in row(out, "allowed C0")
    assert any("assumed" in line and "Eq. (7)" in line for line in out)


def test_paper_example_beside_quotes(run):
    status, out, err = run("size", "tia", "--r1", "10k", "--c0", "30p", "--r2", "10k", "--f1", "800M", "--delta", "0.01%")
    assert status == 0
    assert "1.59 pF" in row(out, "Cfb") and "about 1.6 pF" in row(out, "Cfb")
    assert "146 ns" in row(out, "tau_0.01%, single pole") and "160 ns" in row(out, "tau_0.01%, single pole")
    assert "about 6 us" in row(out, "tau_0.01% without Cfb")
    assert any("not a pass mark" in line for line in out)


def test_eq8_is_said(run):
    status, out, _ = run(*SPEC, "--fp1", "50M")
    assert status == 0
    assert any("Eq. (8) applies" in line for line in out)
    assert "Eq. (8)" in row(out, "Cfb")


@pytest.mark.parametrize("suffix", ["400M", "400meg", "400MEG", "0.4G", "4e8"])
def test_mega_suffixes(run, suffix):
    status, out, _ = run("size", "tia", "--c0", "10p", "--r2", "20k", "--f1", suffix)
    assert status == 0 and "0.933 pF" in row(out, "Cfb")


def test_milli_is_not_mega(run):
    status, out, _ = run("size", "tia", "--c0", "10p", "--r2", "20k", "--f1", "400m")
    assert status == 0 and "0.933 pF" not in row(out, "Cfb")


REFUSED = [
    (["--c0=-1p"], "--c0"),
    (["--c0", "0"], "--c0"),
    (["--c0", "10x"], "--c0"),
    (["--r2", "0"], "--r2"),
    (["--r2", "20kk"], "--r2"),
    (["--f1", "0"], "--f1"),
    (["--f1=-400M"], "--f1"),
    (["--fp1", "0"], "--fp1"),
    (["--delta", "0%"], "--delta"),
    (["--delta", "100%"], "--delta"),
    (["--delta", "1"], "--delta"),
    (["--delta", "0"], "--delta"),
    (["--delta", "0.1%%"], "--delta"),
    (["--delta", "abc"], "--delta"),
]


@pytest.mark.parametrize("extra, option", REFUSED, ids=[" ".join(c[0]) for c in REFUSED])
def test_refused(run, tmp_path, extra, option):
    args = list(SPEC)
    for item in extra:
        key = item.split("=")[0]
        if key in args:
            position = args.index(key)
            del args[position:position + 2]
    status, out, err = run(*args, *extra)
    assert status == 2
    assert len(err) == 1 and option in err[0]
    assert out == []
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("delta", ["0.0001%", "99.99%", "0.5"])
def test_delta_just_inside(run, delta):
    assert run(*SPEC, "--delta", delta)[0] == 0


def test_unknown_block(run):
    status, out, err = run("size", "csa", "--c0", "10p", "--r2", "20k", "--f1", "400M")
    assert status == 2 and len(err) == 1


def test_t0_is_printed_positive(run):
    status, out, _ = run("size", "tia", "--r1", "10k", "--c0", "30p", "--r2", "10k", "--f1", "800M")
    assert status == 0
    line = row(out, "T0 = C0 R1 R2 / (R1 + R2)")
    assert line.split()[9:11] == ["150", "ns"]


def test_half_a_hertz_second_pole_is_taken(run):
    status, out, err = run(*SPEC, "--fp1", "0.5")
    assert status == 0 and err == []
    assert "Eq. (8)" in row(out, "Cfb")


def c0_lines(lines):
    return [line for line in lines if "outside the allowed range" in line]


LIMIT_HZ = 8 * sizing.size_tia(10e-12, 20e3, 400e6).f_co


@pytest.mark.parametrize("fp1, outside", [(None, False), (LIMIT_HZ * (1 - 1e-6), True), (LIMIT_HZ * (1 + 1e-6), False)],
                         ids=["on the lower bound", "just past the lower bound", "just inside"])
def test_c0_outside_its_range_is_said(run, fp1, outside):
    status, out, _ = run(*SPEC, *([] if fp1 is None else ["--fp1", f"{fp1:.9e}"]))
    assert status == 0
    lines = c0_lines(out)
    assert len(lines) == (1 if outside else 0)
    if outside:
        assert "C0 = 10 pF" in lines[0] and "below its lower bound" in lines[0]


def test_c0_above_the_upper_bound_is_said():
    # size_tia puts the upper bound at 2 C0, so the report is given a result that lies above it
    result = sizing.size_tia(10e-12, 20e3, 400e6, fp1=2 * LIMIT_HZ)
    past = cli.size_report(replace(result, c0=result.c0_max * (1 + 1e-6))).splitlines()
    inside = cli.size_report(replace(result, c0=result.c0_max * (1 - 1e-6))).splitlines()
    assert len(c0_lines(past)) == 1 and "above its upper bound" in c0_lines(past)[0]
    assert c0_lines(inside) == []
