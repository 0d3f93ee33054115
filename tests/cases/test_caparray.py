import klayout.db as kdb
import pytest

from olaprimkit import tech
from olaprimkit.devices import mim
from olaprimkit.primitives.caparray import caparray


def devices_of(spice):
    found = []
    for line in spice.splitlines():
        if line.startswith("X"):
            name, top, bottom, model, *params = line.split()
            sizes = dict(word.split("=") for word in params)
            found.append((name, top, bottom, model, float(sizes["W"]), float(sizes["L"])))
    return found


def region(cell, layer):
    index = cell.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region(cell.top.begin_shapes_rec(index)) if index is not None else kdb.Region()


@pytest.mark.parametrize("units, w, l, dummies", [(6, None, None, 0), (4, 5.0, 12.0, 0), (9, 3.0, 3.0, 16)])
def test_netlist_has_one_line_a_unit(units, w, l, dummies):
    cell = caparray(units=units, w=w, l=l, name="cap")
    assert cell.spice.splitlines()[1] == ".subckt cap TOP BOT"
    side = mim.DEFAULT_SIDE / 1000
    found = devices_of(cell.spice)
    assert {d[3] for d in found} == {"sky130_fd_pr__cap_mim_m3_1"}
    assert {(d[4], d[5]) for d in found} == {(w or side, l or side)}
    assert [d[1:3] for d in found if d[0].startswith("XC")] == [("TOP", "BOT")] * units
    assert [d[1:3] for d in found if d[0].startswith("XD")] == [("BOT", "BOT")] * dummies
    assert region(cell, "capm").count() == units + dummies


def test_two_calls_give_identical_files(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        caparray(units=6, name="cap").write(str(tmp_path / folder / "cap.gds"))
    for ext in ("gds", "spice", "pins"):
        assert (tmp_path / "first" / f"cap.{ext}").read_bytes() == (tmp_path / "second" / f"cap.{ext}").read_bytes()


def test_ports_are_labelled_on_metal():
    cell = caparray(units=6, name="cap")
    assert [(pin.name, pin.layer) for pin in cell.pins] == [("TOP", "met4"), ("BOT", "met3")]
    for pin in cell.pins:
        box = kdb.Box(*pin.box)
        assert (kdb.Region(box) - region(cell, pin.layer)).is_empty()
        assert (kdb.Region(box) - region(cell, pin.layer + ".pin")).is_empty()
        index = cell.layout.find_layer(*tech.LAYERS[pin.layer + ".label"])
        texts = [shape.text for shape in cell.top.shapes(index).each() if shape.is_text()]
        assert [(t.string, box.contains(t.trans.disp)) for t in texts] == [(pin.name, True)]


def test_default_array_is_close_to_0p93_pf():
    cell = caparray(name="cap")
    area_um2 = perimeter_um = 0.0
    for polygon in region(cell, "capm").each():
        area_um2 += polygon.area() * tech.DBU_UM ** 2
        perimeter_um += polygon.perimeter() * tech.DBU_UM
    total_ff = tech.MIM_RULES["camimc"] * area_um2 + tech.MIM_RULES["cpmimc"] * perimeter_um
    assert total_ff == pytest.approx(930, rel=0.03)


# met4 cross over a unit's top plate, as drawn by devices/mim.py
CROSS_WIDTH = 1200
R, M = tech.RULES, tech.MIM_RULES


def fitting(length):
    return (length + R["via3.2"]) // (R["via3.1"] + R["via3.2"])


def unit_cross(w, l):
    cell = caparray(units=1, w=w, l=l, name="cap")
    (capm,) = [polygon.bbox() for polygon in region(cell, "capm").each()]
    cuts = [polygon.bbox() for polygon in region(cell, "via3").merged().each()]
    cross = region(cell, "met4") & kdb.Region(capm)
    return capm, cuts, cross


SIZES = [(None, None), (5.0, 12.0), (3.0, 3.0), (30.0, 7.33)]


@pytest.mark.parametrize("w, l", SIZES)
def test_unit_cross_width_and_via3_count(w, l):
    capm, cuts, cross = unit_cross(w, l)
    width, height = capm.width(), capm.height()

    # one arm cut across just inside each capm edge
    across_x = cross & kdb.Region(kdb.Box(capm.left, capm.bottom, capm.left + 1, capm.top))
    across_y = cross & kdb.Region(kdb.Box(capm.left, capm.bottom, capm.right, capm.bottom + 1))
    assert across_x.bbox().height() == CROSS_WIDTH
    assert across_y.bbox().width() == CROSS_WIDTH

    # cuts keep capm.4 plus m4.3 off the capm edge and a cut spacing off the band
    enclosed = CROSS_WIDTH - 2 * R["m4.3"]
    band_columns = fitting(width - 2 * (M["capm.4"] + R["m4.3"]))
    arm_rows = fitting((height - CROSS_WIDTH) // 2 - R["via3.2"] - M["capm.4"] - R["m4.3"])
    expected = band_columns * fitting(enclosed) + 2 * arm_rows * fitting(enclosed)
    assert len(cuts) == expected
    assert all((cut.width(), cut.height()) == (R["via3.1"], R["via3.1"]) for cut in cuts)
    if w is None:
        assert expected == 111


def mirrored(cut, capm, axis):
    if axis == "x":
        return kdb.Box(capm.left + capm.right - cut.right, cut.bottom, capm.left + capm.right - cut.left, cut.top)
    return kdb.Box(cut.left, capm.bottom + capm.top - cut.top, cut.right, capm.bottom + capm.top - cut.bottom)


@pytest.mark.parametrize("w, l", SIZES)
def test_unit_via3_cross_is_symmetric(w, l):
    capm, cuts, cross = unit_cross(w, l)
    across = cross & kdb.Region(kdb.Box(capm.left, capm.bottom, capm.left + 1, capm.top))
    band_bottom, band_top = across.bbox().bottom, across.bbox().top
    below = {cut.bottom for cut in cuts if cut.top <= band_bottom}
    above = {cut.bottom for cut in cuts if cut.bottom >= band_top}
    assert len(below) == len(above) > 0

    # the cross is centred on the 5 nm grid, so an image may land one grid step off a cut
    for axis in ("x", "y"):
        for cut in cuts:
            image = mirrored(cut, capm, axis)
            assert any(abs(other.left - image.left) <= tech.GRID and abs(other.bottom - image.bottom) <= tech.GRID
                       for other in cuts), (axis, cut)
