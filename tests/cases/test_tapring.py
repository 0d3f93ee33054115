from pathlib import Path

import klayout.db as kdb
import pytest

import olaprimkit
from olaprimkit import tech
from olaprimkit.cell import Drawing
from olaprimkit.devices.tap import TAP_WIDTH, guard_ring
from olaprimkit.tapring import GAP_BRIDGE, Ring, innermost

ROOT = Path(__file__).resolve().parents[2]
CELL_SPACE = 5000


def edit(layout, cell, name, change):
    index = layout.layer(*tech.LAYERS[name])
    region = kdb.Region(cell.shapes(index))
    cell.shapes(index).clear()
    cell.shapes(index).insert(change(region))


def ring_box(cell):
    return cell.top.bbox_per_layer(cell.layout.layer(*tech.LAYERS["tap"]))


def cut_ring(cell, name, gap):
    """Sever the left side of the cell's ring on one layer with a gap `gap` nm tall at mid-height."""
    box = ring_box(cell)
    y = box.center().y
    slit = kdb.Box(box.left - 100, y, box.left + TAP_WIDTH + 100, y + gap)
    edit(cell.layout, cell.top, name, lambda region: region - kdb.Region(slit))
    return cell


def strip_tap(cell):
    """Remove the ring's tap and its contacts, keeping its li and met1."""
    taps = kdb.Region(cell.top.shapes(cell.layout.layer(*tech.LAYERS["tap"])))
    edit(cell.layout, cell.top, "licon", lambda region: region.not_interacting(taps))
    edit(cell.layout, cell.top, "tap", lambda region: kdb.Region())
    return cell


def swap_implant(cell, old, new):
    moved = kdb.Region(cell.top.shapes(cell.layout.layer(*tech.LAYERS[old])))
    edit(cell.layout, cell.top, old, lambda region: kdb.Region())
    edit(cell.layout, cell.top, new, lambda region: region + moved)
    return cell


def write(cell, path):
    cell.layout.write(str(path))
    return path


def compose(path, cells, outer=None):
    """The cells in a row in one top cell, with an outer ring of the given type around them all."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("block")
    x = 0
    for cell in cells:
        target = layout.create_cell(cell.name)
        target.copy_tree(cell.top)
        box = cell.top.bbox()
        top.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans(x - box.left, -box.bottom)))
        x += box.width() + CELL_SPACE
    if outer:
        drawing = Drawing("outer")
        box = top.bbox()
        guard_ring(drawing, outer, (box.left - 2000, box.bottom - 2000, box.right + 2000, box.top + 2000))
        ring_layout, ring_top = drawing.build()
        target = layout.create_cell("outer")
        target.copy_tree(ring_top)
        top.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans()))
    layout.write(str(path))
    return path


def ring_lines(report):
    return report.lines()[:-1]


# generated cells

@pytest.mark.parametrize("make", [
    lambda: olaprimkit.mos(dev="nfet_01v8", fingers=3, dummies=2),
    lambda: olaprimkit.mos(dev="pfet_01v8", w=0.84, l=0.15, fingers=1, dummies=0),
    lambda: olaprimkit.mirror(dev="nfet_01v8", ratio=[1, 4]),
    lambda: olaprimkit.mirror(dev="pfet_01v8", ratio=[1, 2, 4], fingers=4),
    lambda: olaprimkit.pair(dev="pfet_01v8", style="common-centroid", fingers=8, guard="ntap"),
    lambda: olaprimkit.pair(dev="nfet_01v8", style="interdigitated", fingers=5),
], ids=["mos_n", "mos_p", "mirror_n", "mirror_p", "pair_p", "pair_n"])
def test_generated_cells_pass(tmp_path, make):
    report = olaprimkit.check_taprings(write(make(), tmp_path / "cell.gds"))
    assert report.passed, report.lines()
    assert len(report.lines()) == 2
    assert report.lines()[0].endswith("closed: ok")
    assert "PASS" in report.lines()[-1]


def test_command_prints_a_line_a_ring_and_a_verdict(run, tmp_path):
    cells = [olaprimkit.mos(name="left"), olaprimkit.mos(dev="pfet_01v8", name="right"),
             olaprimkit.resarray(segments=2, dummies=1, name="res")]
    compose(tmp_path / "block.gds", cells)
    status, out, err = run("tapring", "block.gds")
    assert status == 0 and err == []
    assert len(out) == 4
    assert [line.split()[0] for line in out[:3]] == ["ptap", "ptap", "ntap"]
    assert out[-1] == "tapring block.gds: PASS, 2 MOS diffusions, each in a closed ring of its own"


def test_printed_boxes_are_the_drawn_ring_and_diffusion(tmp_path):
    cell = olaprimkit.mos(fingers=4)
    tap = ring_box(cell)
    diffusion = cell.top.bbox_per_layer(cell.layout.layer(*tech.LAYERS["diff"]))
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert report.lines()[0].startswith(f"ptap ring ({tap.left / 1000:.3f}, {tap.bottom / 1000:.3f}) to "
                                        f"({tap.right / 1000:.3f}, {tap.top / 1000:.3f}) um: ")
    strip_tap(cell)
    report = olaprimkit.check_taprings(write(cell, tmp_path / "stripped.gds"))
    assert report.lines()[0].startswith(f"nfet diffusion ({diffusion.left / 1000:.3f}, {diffusion.bottom / 1000:.3f}) "
                                        f"to ({diffusion.right / 1000:.3f}, {diffusion.top / 1000:.3f}) um: ")


# open rings

@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_gap_of_one_unit_fails(run, tmp_path, layer):
    write(cut_ring(olaprimkit.mos(), layer, 1), tmp_path / "cell.gds")
    status, out, _ = run("tapring", "cell.gds")
    assert status == 1
    assert f"open in {layer}" in out[0] and out[0].endswith("FAIL")
    assert out[-1] == "tapring cell.gds: FAIL, 1 of 1 MOS diffusions not inside a closed ring of their own"


def test_every_open_layer_is_named(tmp_path):
    cell = olaprimkit.mos()
    for layer in ("li", "met1"):
        cut_ring(cell, layer, 1)
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert "open in li and met1" in report.lines()[0]


def test_tap_gap_as_wide_as_the_bridge_is_an_open_ring(tmp_path):
    report = olaprimkit.check_taprings(write(cut_ring(olaprimkit.mos(), "tap", 2 * GAP_BRIDGE),
                                             tmp_path / "cell.gds"))
    assert not report.passed
    assert "open in tap" in report.lines()[0]


def test_tap_gap_past_the_bridge_leaves_no_ring(tmp_path):
    report = olaprimkit.check_taprings(write(cut_ring(olaprimkit.mos(), "tap", 2 * GAP_BRIDGE + 1),
                                             tmp_path / "cell.gds"))
    assert not report.passed
    assert report.rings == []
    assert "outside every ring: FAIL" in report.lines()[0]


def test_open_ring_without_a_device_does_not_fail(tmp_path):
    cells = [olaprimkit.mos(name="device"), cut_ring(olaprimkit.resarray(segments=2, dummies=1, name="res"), "li", 1)]
    report = olaprimkit.check_taprings(compose(tmp_path / "block.gds", cells))
    assert report.passed
    assert any("no MOS diffusion, open in li: ok" in line for line in report.lines())


# missing and borrowed rings

def test_device_outside_every_ring_fails(run, tmp_path):
    write(strip_tap(olaprimkit.mos(dev="nfet_01v8", fingers=4)), tmp_path / "cell.gds")
    status, out, _ = run("tapring", "cell.gds")
    assert status == 1
    assert len(out) == 2
    assert out[0].startswith("nfet diffusion (") and out[0].endswith(": outside every ring: FAIL")


@pytest.mark.parametrize("stripped", [0, 1])
def test_removed_ring_inside_an_outer_ring_fails(tmp_path, stripped):
    cells = [olaprimkit.mos(name="first"), olaprimkit.mos(name="second")]
    strip_tap(cells[stripped])
    report = olaprimkit.check_taprings(compose(tmp_path / "block.gds", cells, outer="ptap"))
    assert not report.passed
    assert report.failing == 1
    outer = [line for line in ring_lines(report) if "encloses" in line]
    assert len(outer) == 1
    assert "1 nfet diffusion" in outer[0] and "encloses 1 other ring" in outer[0] and outer[0].endswith("FAIL")
    kept = [line for line in ring_lines(report) if line not in outer]
    assert len(kept) == 1 and kept[0].endswith("closed: ok")


def test_own_rings_inside_an_outer_ring_pass(tmp_path):
    cells = [olaprimkit.mos(name="first"), olaprimkit.mos(name="second")]
    report = olaprimkit.check_taprings(compose(tmp_path / "block.gds", cells, outer="ptap"))
    assert report.passed, report.lines()
    assert sum("encloses 2 other rings" in line and "no MOS diffusion" in line for line in report.lines()) == 1


@pytest.mark.parametrize("broken", [0, 1])
def test_one_open_ring_is_found_in_either_order(tmp_path, broken):
    cells = [olaprimkit.mos(name="first"), olaprimkit.mos(name="second")]
    cut_ring(cells[broken], "met1", 1)
    report = olaprimkit.check_taprings(compose(tmp_path / "block.gds", cells))
    assert report.failing == 1
    lines = ring_lines(report)
    assert [line.endswith("FAIL") for line in lines] == [k == broken for k in range(2)]
    assert "1 of 2 MOS diffusions" in report.lines()[-1]


def test_innermost_ring_is_picked_in_either_order():
    def ring(size):
        outline = kdb.Polygon(kdb.Box(-size, -size, size, size))
        outline.insert_hole(kdb.Box(-size + 400, -size + 400, size - 400, size - 400))
        return Ring("ptap", outline, kdb.Region(kdb.Box(-size, -size, size, size)))

    small, large = ring(5000), ring(9000)
    assert innermost([small, large]) is small
    assert innermost([large, small]) is small


# ring types

def test_ntap_ring_around_nfet_fails(tmp_path):
    cell = swap_implant(olaprimkit.mos(dev="nfet_01v8"), "psdm", "nsdm")
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert not report.passed
    assert report.lines()[0].startswith("ntap ring")
    assert "ntap does not suit nfet: FAIL" in report.lines()[0]


def test_ptap_ring_around_pfet_fails(tmp_path):
    cell = swap_implant(olaprimkit.mos(dev="pfet_01v8"), "nsdm", "psdm")
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert not report.passed
    assert "ptap does not suit pfet: FAIL" in report.lines()[0]


def test_ring_without_implant_fails(tmp_path):
    cell = olaprimkit.mos(dev="nfet_01v8")
    edit(cell.layout, cell.top, "psdm", lambda region: kdb.Region())
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert not report.passed
    assert report.lines()[0].startswith("unimplanted ring")
    assert "unimplanted does not suit nfet: FAIL" in report.lines()[0]


def test_ntap_ring_in_another_well_than_its_pfet_fails(tmp_path):
    cell = olaprimkit.mos(dev="pfet_01v8")
    diffusion = cell.top.bbox_per_layer(cell.layout.layer(*tech.LAYERS["diff"]))
    inner = ring_box(cell).enlarged(-TAP_WIDTH)
    middle = kdb.Box((diffusion.left + inner.left) // 2, (diffusion.bottom + inner.bottom) // 2,
                     (diffusion.right + inner.right) // 2, (diffusion.top + inner.top) // 2)
    slit = kdb.Region(middle.enlarged(5)) - kdb.Region(middle)
    edit(cell.layout, cell.top, "nwell", lambda region: region - slit)
    report = olaprimkit.check_taprings(write(cell, tmp_path / "cell.gds"))
    assert not report.passed
    assert "its tap lies outside the n-well of its pfet: FAIL" in report.lines()[0]


# layouts that cannot be checked

def test_layout_without_mos_device_fails(run, tmp_path):
    write(olaprimkit.resarray(segments=2, dummies=1), tmp_path / "res.gds")
    status, out, _ = run("tapring", "res.gds")
    assert status == 1
    assert out[-1] == "tapring res.gds: FAIL, no MOS diffusion"


def test_missing_file_is_refused(run, tmp_path):
    status, out, err = run("tapring", "absent.gds")
    assert (status, out) == (2, [])
    assert err == ["olaprim: tapring: 'absent.gds' is not a file"]
    with pytest.raises(ValueError, match="^gds: "):
        olaprimkit.check_taprings(tmp_path / "absent.gds")


def test_garbled_file_is_refused(run, tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    status, out, err = run("tapring", "bad.gds")
    assert (status, out) == (2, [])
    assert len(err) == 1 and err[0].startswith("olaprim: tapring: 'bad.gds' is not a readable layout")
    with pytest.raises(ValueError, match="^gds: "):
        olaprimkit.check_taprings(tmp_path / "bad.gds")


def test_two_top_cells_are_refused(run, tmp_path):
    layout = kdb.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    status, out, err = run("tapring", "two.gds")
    assert (status, out) == (2, [])
    assert err == ["olaprim: tapring: 'two.gds' has 2 top cells; one is needed"]


def test_layout_without_cells_is_refused(run, tmp_path):
    kdb.Layout().write(str(tmp_path / "empty.gds"))
    status, out, err = run("tapring", "empty.gds")
    assert (status, out) == (2, [])
    assert err == ["olaprim: tapring: 'empty.gds' has 0 top cells; one is needed"]


def test_file_name_that_is_no_path_is_refused():
    with pytest.raises(ValueError, match="^gds: "):
        olaprimkit.check_taprings(42)


# the TIA

def test_tia_passes():
    report = olaprimkit.check_taprings(ROOT / "build" / "tia.gds")
    assert report.passed, report.lines()
    assert len(report.diffusions) == 12


def test_tia_with_the_follower_ring_removed_fails(tmp_path):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "tia.gds"))
    follower = layout.cell("nfollow")
    taps = kdb.Region(follower.shapes(layout.layer(*tech.LAYERS["tap"])))
    edit(layout, follower, "licon", lambda region: region.not_interacting(taps))
    edit(layout, follower, "tap", lambda region: kdb.Region())
    layout.write(str(tmp_path / "tia.gds"))
    report = olaprimkit.check_taprings(tmp_path / "tia.gds")
    assert report.failing == 1
    assert len(report.outside) == 1 and report.outside[0].kind == "nfet"
