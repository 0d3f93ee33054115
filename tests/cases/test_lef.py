import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import olaprimkit
from olaprimkit import tech
from olaprimkit.lef import write_lef

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "tia.gds"
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def parse(text):
    """SIZE, every PIN's DIRECTION, USE and RECTs by layer, and the OBS RECTs by layer."""
    macro = {"pins": {}, "obs": {}}
    pin = rects = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (words[1], words[3])
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"rects": {}}
            target = pin["rects"]
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            rects = target.setdefault(words[1], [])
        elif key == "RECT":
            rects.append(tuple(round(float(word) * 1000) for word in words[1:5]))
        else:
            assert key != "POLYGON", line
    return macro


def region(rects):
    return kdb.Region([kdb.Box(*rect) for rect in rects])


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged().moved(-top.bbox().left, -top.bbox().bottom)


@pytest.fixture(scope="module")
def tia(tmp_path_factory):
    assert GDS.is_file(), f"{GDS} is missing"
    lef = tmp_path_factory.mktemp("lef") / "tia.lef"
    write_lef(GDS, lef, power=["VDD"], ground=["VSS"], inputs=["IN", "FB"], outputs=["OUT"])
    return lef


def small_gds(path, pin=(0, 0, 500, 1000), label=(250, 500), tops=1):
    """A met2 bar with one pin A, written to path."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    for number in range(tops):
        top = layout.create_cell(f"small{number}")
        top.shapes(layout.layer(*tech.LAYERS["met2"])).insert(kdb.Box(0, 0, 2000, 1000))
        if pin:
            top.shapes(layout.layer(*tech.LAYERS["met2.pin"])).insert(kdb.Box(*pin))
        if label:
            top.shapes(layout.layer(*tech.LAYERS["met2.label"])).insert(kdb.Text("A", kdb.Trans(*label)))
    layout.write(str(path))
    return path


def test_tia_pins(tia):
    macro = parse(tia.read_text())
    assert macro["size"] == ("118.560", "262.930")
    assert list(macro["pins"]) == ["VDD", "VSS", "IN", "FB", "OUT"]
    uses = {name: (pin["direction"], pin["use"]) for name, pin in macro["pins"].items()}
    assert uses == {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IN": ("INPUT", "SIGNAL"),
                    "FB": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL")}
    assert all(list(pin["rects"]) == ["met3"] for pin in macro["pins"].values())
    assert macro["pins"]["IN"]["rects"]["met3"] == [(63760, 166890, 64260, 168890)]


def test_tia_abstract_covers_every_metal(tia):
    macro = parse(tia.read_text())
    layout = kdb.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    for metal, name in LEF_LAYERS.items():
        covered = region(macro["obs"].get(name, []))
        for pin in macro["pins"].values():
            covered += region(pin["rects"].get(name, []))
        assert (flat(layout, top, tech.LAYERS[metal]) - covered).is_empty(), metal
    capm = flat(layout, top, tech.LAYERS["capm"])
    assert not capm.is_empty()
    assert (capm - region(macro["obs"]["met5"])).is_empty()


def test_tia_input_column_is_free_on_met3(tia):
    macro = parse(tia.read_text())
    layout = kdb.Layout()
    layout.read(str(GDS))
    pin = region(macro["pins"]["IN"]["rects"]["met3"])
    own = flat(layout, layout.top_cell(), tech.LAYERS["met3"]).interacting(pin)
    column = kdb.Region(kdb.Box(pin.bbox().left, pin.bbox().top, pin.bbox().right, 262930))
    assert ((column & region(macro["obs"]["met3"])) - own).is_empty()


def test_tia_input_is_reached_from_the_right_edge_on_met3(tia):
    # the pin lies inside the outline, and its own wire above and below it is obstructed, so the way in is
    # the met3 corridor at the pin's height from the pin to the right edge
    macro = parse(tia.read_text())
    pin = region(macro["pins"]["IN"]["rects"]["met3"]).bbox()
    corridor = kdb.Region(kdb.Box(pin.right, pin.bottom, 118560, pin.top))
    assert (corridor & region(macro["obs"]["met3"])).is_empty()


def test_pins_on_met2_are_cut_out_with_their_spacing(tmp_path):
    cell = olaprimkit.mos(name="m")
    cell.write(str(tmp_path / "m.gds"))
    write_lef(tmp_path / "m.gds", tmp_path / "m.lef")
    macro = parse((tmp_path / "m.lef").read_text())
    bbox = cell.top.bbox()
    outline = kdb.Region(bbox.moved(-bbox.left, -bbox.bottom))
    obstructed = region(macro["obs"]["met2"])

    free = kdb.Region()
    for pin in [pin for pin in cell.pins if pin.layer == "met2"]:
        box = kdb.Box(*pin.box).moved(-bbox.left, -bbox.bottom)
        assert macro["pins"][pin.name]["rects"]["met2"] == [(box.left, box.bottom, box.right, box.top)]
        grown = kdb.Region(box).sized(tech.RULES["m2.2"])
        assert (obstructed & grown).is_empty(), pin.name
        free += grown
    assert free.count() == 3
    assert (outline - obstructed - free).is_empty()


def test_two_writes_are_identical(tmp_path):
    gds = small_gds(tmp_path / "small.gds")
    write_lef(gds, tmp_path / "first.lef", inputs=["A"])
    write_lef(gds, tmp_path / "second.lef", inputs=["A"])
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_pin_on_the_metal_edge_is_taken(tmp_path):
    gds = small_gds(tmp_path / "small.gds", pin=(1500, 0, 2000, 1000), label=(1750, 500))
    write_lef(gds, tmp_path / "small.lef")
    assert parse((tmp_path / "small.lef").read_text())["pins"]["A"]["rects"]["met2"] == [(1500, 0, 2000, 1000)]


def truncated(path):
    small_gds(path)
    path.write_bytes(path.read_bytes()[:100])


@pytest.mark.parametrize("case, setup, options, parameter", [
    ("missing", None, {}, "gds"),
    ("text", lambda path: path.write_text("not a layout\n"), {}, "gds"),
    ("truncated", truncated, {}, "gds"),
    ("two tops", lambda path: small_gds(path, tops=2), {}, "gds"),
    ("no label", lambda path: small_gds(path, label=None), {}, "gds"),
    ("no pin shape", lambda path: small_gds(path, pin=None), {}, "gds"),
    ("1 nm off", lambda path: small_gds(path, pin=(1501, 0, 2001, 1000), label=(1750, 500)), {}, "gds"),
    ("power", small_gds, {"power": ["VDD"]}, "power"),
    ("ground", small_gds, {"ground": ["VSS"]}, "ground"),
    ("inputs", small_gds, {"inputs": ["IN"]}, "inputs"),
    ("outputs", small_gds, {"outputs": ["OUT"]}, "outputs"),
    ("two roles", small_gds, {"inputs": ["A"], "outputs": ["A"]}, "outputs"),
    ("folder", small_gds, {"lef": "no/small.lef"}, "lef"),
])
def test_refusals(tmp_path, case, setup, options, parameter):
    gds = tmp_path / "small.gds"
    if setup:
        setup(gds)
    lef = tmp_path / options.pop("lef", "small.lef")
    with pytest.raises(ValueError) as refused:
        write_lef(gds, lef, **options)
    assert str(refused.value).startswith(parameter + ": "), str(refused.value)
    assert sorted(path.name for path in tmp_path.iterdir()) == (["small.gds"] if setup else [])


def command(*args, cwd):
    return subprocess.run([sys.executable, "-m", "olaprimkit.lef", *args], cwd=cwd, capture_output=True, text=True)


def test_command_writes_the_tia(tmp_path):
    lef = tmp_path / "tia.lef"
    done = command("build/tia.gds", "-o", str(lef), "--power", "VDD", "--ground", "VSS", "--input", "IN,FB",
                   "--output", "OUT", cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"{lef}: tia, 5 pins, 118.560 by 262.930 um\n"
    lines = lef.read_text().splitlines()
    assert lines[:2] == ["# LEF abstract of tia, written by olaprimkit.lef from build/tia.gds", "VERSION 5.7 ;"]
    assert lines[-1] == "END LIBRARY"


@pytest.mark.parametrize("args", [
    ["none.gds", "-o", "small.lef"],
    ["small.gds", "-o", "small.lef", "--input", "A,IN"],
    ["small.gds", "-o", "small.lef", "--power", "A", "--ground", "A"],
    ["small.gds", "-o", "no/small.lef"],
])
def test_command_refusals(tmp_path, args):
    small_gds(tmp_path / "small.gds")
    done = command(*args, cwd=tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("lef: "), done.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["small.gds"]
