import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("layout", ROOT / "blocks" / "tia" / "layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)
GDS = ROOT / "build" / "tia.gds"
CELLS = [name for name, _ in layout.MOS_COLUMN] + [name for name, _, _ in layout.CAP_COLUMN]


@pytest.fixture(scope="module")
def tia():
    loaded = kdb.Layout()
    loaded.read(str(GDS))
    return loaded, loaded.cell("tia")


def top_region(loaded, cell, layer, recursive=False):
    index = loaded.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)) if recursive else kdb.Region(cell.shapes(index))


def test_ports_are_labelled_on_metal_in_the_top_cell(tia):
    loaded, top = tia
    labels = {}
    for metal in ("met1", "met2", "met3", "met4"):
        number, _ = layout.tech.LAYERS[metal]
        index = loaded.find_layer(number, 5)
        if index is None:
            continue
        drawn = top_region(loaded, top, layout.tech.LAYERS[metal])
        for shape in top.shapes(index).each():
            point = kdb.Point(shape.text.x, shape.text.y)
            assert drawn.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
            labels[shape.text.string] = metal
    assert sorted(labels) == sorted(layout.PORTS)


def test_every_cell_is_placed_once_and_none_overlaps(tia):
    loaded, top = tia
    placed = [loaded.cell(inst.cell_index).name for inst in top.each_inst()]
    assert sorted(placed) == sorted(CELLS)
    boxes = [inst.bbox() for inst in top.each_inst()]
    for k, box in enumerate(boxes):
        for other in boxes[k + 1:]:
            assert not box.overlaps(other)


def test_cells_carry_no_labels_of_their_own(tia):
    loaded, top = tia
    for inst in top.each_inst():
        cell = loaded.cell(inst.cell_index)
        for index in loaded.layer_indexes():
            assert not any(shape.is_text() for shape in cell.shapes(index).each())


def test_routing_keeps_met3_and_met4_off_the_capacitors(tia):
    loaded, top = tia
    arrays = kdb.Region()
    for inst in top.each_inst():
        if loaded.cell(inst.cell_index).name in [name for name, _, _ in layout.CAP_COLUMN]:
            arrays.insert(inst.bbox().enlarged(-500))
    plates = top_region(loaded, top, layout.tech.LAYERS["capm"], recursive=True)
    assert (plates - arrays).is_empty()
    for metal in ("met3", "met4"):
        routing = top_region(loaded, top, layout.tech.LAYERS[metal])
        assert (routing & arrays).is_empty(), metal


def test_two_builds_are_byte_identical(tmp_path):
    for name in ("one", "two"):
        done = subprocess.run([sys.executable, str(ROOT / "blocks" / "tia" / "layout.py"), str(ROOT / "build"),
                               str(tmp_path / f"{name}.gds")], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()
    assert (tmp_path / "one.gds").read_bytes() == GDS.read_bytes()


def test_a_missing_cell_fails(tmp_path):
    for name in CELLS[1:]:
        for suffix in (".gds", ".pins"):
            (tmp_path / (name + suffix)).write_bytes((ROOT / "build" / (name + suffix)).read_bytes())
    done = subprocess.run([sys.executable, str(ROOT / "blocks" / "tia" / "layout.py"), str(tmp_path),
                           str(tmp_path / "tia.gds")], capture_output=True, text=True)
    assert done.returncode != 0
    assert CELLS[0] in done.stderr
    assert not (tmp_path / "tia.gds").exists()
