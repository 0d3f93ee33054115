import re

import klayout.db as kdb
import pytest

import olaprimkit
from olaprimkit import tech
from olaprimkit.primitives.mirror import unit_order
from olaprimkit.primitives.pair import groups_for, row_layout

CALLS = [
    ["mirror", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--ratio", "1:4", "--dummies", "1"],
    ["mirror", "--dev", "pfet_01v8", "--w", "0.84", "--l", "0.5", "--ratio", "1:2:4", "--dummies", "2", "--fingers", "4"],
    ["pair", "--dev", "pfet_01v8", "--style", "common-centroid", "--fingers", "8", "--guard", "ntap"],
    ["pair", "--dev", "nfet_01v8", "--style", "interdigitated", "--w", "1.5", "--l", "0.15", "--fingers", "5"],
    ["mos", "--dev", "nfet_01v8", "--w", "2", "--l", "0.5", "--fingers", "3", "--dummies", "2"],
    ["mos", "--dev", "pfet_01v8", "--w", "0.84", "--l", "0.15", "--fingers", "1", "--dummies", "0"],
]


@pytest.mark.parametrize("call", CALLS, ids=["mirror_1x4", "mirror_1x2x4_p", "inpair", "pair_id_n", "mos_3f_n",
                                             "mos_1f_p"])
def test_two_runs_are_byte_identical(run, tmp_path, call):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    assert run(*call, "-o", "first/cell.gds")[0] == 0
    assert run(*call, "-o", "second/cell.gds")[0] == 0
    for ext in ("gds", "spice", "pins"):
        first = (tmp_path / "first" / f"cell.{ext}").read_bytes()
        second = (tmp_path / "second" / f"cell.{ext}").read_bytes()
        if ext == "spice":
            first = first.replace(b"first/", b"")
            second = second.replace(b"second/", b"")
        assert first == second, ext


def devices_of(spice):
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = {"nets": words[1:5], "model": words[5],
                               "W": float(params["W"]), "L": float(params["L"]), "nf": int(params["nf"])}
    return found


def test_mirror_netlist_carries_sizes(run, tmp_path):
    status, _, _ = run("mirror", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--ratio", "1:4",
                       "--dummies", "1", "-o", "m.gds")
    assert status == 0
    spice = (tmp_path / "m.spice").read_text()
    assert re.search(r"^\.subckt m IN OUT S B$", spice, re.M)
    devices = devices_of(spice)
    assert set(d["model"] for d in devices.values()) == {"sky130_fd_pr__nfet_01v8"}
    assert devices["XREF"] == {"nets": ["IN", "IN", "S", "B"], "model": "sky130_fd_pr__nfet_01v8", "W": 4.0, "L": 1.0, "nf": 2}
    assert devices["XOUT"]["nets"] == ["OUT", "IN", "S", "B"]
    assert (devices["XOUT"]["W"], devices["XOUT"]["L"], devices["XOUT"]["nf"]) == (16.0, 1.0, 8)
    assert devices["XDUM"]["nets"] == ["S", "S", "S", "B"] and devices["XDUM"]["nf"] == 2


def test_pair_netlist_carries_sizes(run, tmp_path):
    status, _, _ = run("pair", "--dev", "pfet_01v8", "--style", "common-centroid", "--w", "50", "--l", "0.5",
                       "--fingers", "8", "--guard", "ntap", "-o", "p.gds")
    assert status == 0
    devices = devices_of((tmp_path / "p.spice").read_text())
    for name, nets in (("XA", ["DA", "GA", "S", "B"]), ("XB", ["DB", "GB", "S", "B"])):
        assert devices[name]["nets"] == nets
        assert devices[name]["model"] == "sky130_fd_pr__pfet_01v8"
        assert (devices[name]["W"], devices[name]["L"], devices[name]["nf"]) == (400.0, 0.5, 8)


def layer_region(cell, name):
    index = cell.layout.find_layer(*tech.LAYERS[name])
    return kdb.Region(cell.top.begin_shapes_rec(index)).merged()


def fingers_by_gate_net(cell):
    """Gate count per gate net, read back from the layout: poly over diff, joined by poly straps."""
    gates = layer_region(cell, "poly") & layer_region(cell, "diff")
    return len(list(gates.each()))


@pytest.mark.parametrize("builder, kwargs, expected", [
    (olaprimkit.mirror, {"ratio": (1, 4), "dummies": 1}, 2 + 8 + 2),
    (olaprimkit.mirror, {"ratio": (1, 2, 4), "dummies": 2, "fingers": 4}, 28 + 4),
    (olaprimkit.pair, {"fingers": 8, "dummies": 1}, 16 + 2),
    (olaprimkit.pair, {"fingers": 5, "style": "interdigitated", "dummies": 0}, 10),
    (olaprimkit.mos, {}, 2 + 2),
    (olaprimkit.mos, {"fingers": 3, "dummies": 2}, 3 + 4),
    (olaprimkit.mos, {"dev": "pfet_01v8", "fingers": 1, "dummies": 0}, 1),
])
def test_layout_gate_count_matches_netlist(builder, kwargs, expected):
    cell = builder(**kwargs)
    assert fingers_by_gate_net(cell) == expected
    netlist_fingers = sum(d["nf"] for d in devices_of(cell.spice).values())
    assert netlist_fingers == expected


@pytest.mark.parametrize("builder, kwargs, ring", [
    (olaprimkit.mirror, {}, "psdm"),
    (olaprimkit.pair, {}, "nsdm"),
    (olaprimkit.pair, {"dev": "nfet_01v8"}, "psdm"),
    (olaprimkit.mos, {}, "psdm"),
    (olaprimkit.mos, {"dev": "pfet_01v8", "fingers": 1}, "nsdm"),
])
def test_guard_ring_is_closed(builder, kwargs, ring):
    cell = builder(**kwargs)
    for layer in ("tap", "li", "met1"):
        polygons = [p for p in layer_region(cell, layer).each() if p.holes() == 1]
        assert len(polygons) == 1, layer
    tap = list(layer_region(cell, "tap").each())
    assert len(tap) == 1 and tap[0].holes() == 1
    implant = layer_region(cell, ring) & layer_region(cell, "tap")
    assert implant.area() == layer_region(cell, "tap").area()
    diff = layer_region(cell, "diff")
    hole = layer_region(cell, "tap").holes()
    assert (diff - hole).is_empty()


def test_pfet_cells_sit_in_one_nwell():
    cell = olaprimkit.pair()
    nwell = list(layer_region(cell, "nwell").each())
    assert len(nwell) == 1
    assert (layer_region(cell, "tap") - layer_region(cell, "nwell")).is_empty()
    assert (layer_region(cell, "diff") - layer_region(cell, "nwell")).is_empty()


@pytest.mark.parametrize("builder, names", [
    (olaprimkit.pair, ["GA", "GB", "DA", "DB", "S", "B"]),
    (olaprimkit.mos, ["D", "G", "S", "B"]),
])
def test_pins_are_labelled_on_metal_in_the_top_cell(builder, names):
    cell = builder()
    assert cell.pin_names == names
    texts = {}
    for layer in ("met1", "met2"):
        index = cell.layout.find_layer(*tech.LAYERS[layer + ".label"])
        for shape in cell.top.shapes(index).each():
            texts[shape.text.string] = layer
    assert texts == {pin.name: pin.layer for pin in cell.pins}
    for pin in cell.pins:
        metal = layer_region(cell, pin.layer)
        assert (kdb.Region(kdb.Box(*pin.box)) - metal).is_empty(), pin.name


def centroid(sizes, devices, name):
    position, weighted, count = 0, 0, 0
    for size, device in zip(sizes, devices):
        for _ in range(size):
            if device == name:
                weighted += position
                count += 1
            position += 1
    return weighted / count, count


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12, 16])
def test_common_centroid_shares_the_centre(fingers):
    sizes, devices = groups_for("common-centroid", fingers)
    a, count_a = centroid(sizes, devices, "A")
    b, count_b = centroid(sizes, devices, "B")
    assert count_a == count_b == fingers
    assert a == b == (2 * fingers - 1) / 2


@pytest.mark.parametrize("fingers", [1, 2, 3, 5, 8])
def test_interdigitated_alternates_with_equal_counts(fingers):
    sizes, devices = groups_for("interdigitated", fingers)
    assert all(x != y for x, y in zip(devices, devices[1:]))
    assert centroid(sizes, devices, "A")[1] == centroid(sizes, devices, "B")[1] == fingers


def test_shared_drains_belong_to_one_device():
    for style, fingers in (("common-centroid", 6), ("common-centroid", 8), ("interdigitated", 3)):
        regions, gates = row_layout(style, fingers)
        for k, (net, side) in enumerate(regions):
            if side == "up" and 0 < k < len(gates):
                assert gates[k - 1][0][1] == gates[k][0][1] == net[1]


@pytest.mark.parametrize("ratio, expected", [
    ((1, 4), [1, 1, 0, 1, 1]),
    ((4, 1), [0, 0, 1, 0, 0]),
    ((1, 2, 4), [2, 1, 2, 0, 2, 1, 2]),
    ((1, 4, 2), [1, 2, 1, 0, 1, 2, 1]),
])
def test_mirror_units_are_symmetric(ratio, expected):
    order = unit_order(list(ratio))
    assert order == expected
    assert order == order[::-1]


@pytest.mark.parametrize("command", ["mirror", "pair", "resarray", "caparray", "mos"])
def test_command_defaults_are_the_generators(run, tmp_path, command):
    assert run(command, "-o", "cli.gds")[0] == 0
    getattr(olaprimkit, command)(name="cli").write(str(tmp_path / "api.gds"))
    for ext in ("gds", "pins"):
        assert (tmp_path / f"cli.{ext}").read_bytes() == (tmp_path / f"api.{ext}").read_bytes(), ext
    cli_spice = (tmp_path / "cli.spice").read_text().split("\n", 1)
    api_spice = (tmp_path / "api.spice").read_text().split("\n", 1)
    assert cli_spice[0] == f"* olaprim {command} -o cli.gds" and cli_spice[1] == api_spice[1]
