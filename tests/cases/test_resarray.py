import pytest

from olaprimkit.primitives import resarray
from test_outputs import layer_region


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
