import klayout.db as kdb
import pytest

import olaprimkit
from olaprimkit import tech
from olaprimkit.primitives.mos import row_layout
from test_outputs import devices_of, layer_region

CONDUCTORS = ["sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2"]
CONTACTS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


@pytest.mark.parametrize("dev, w, l, fingers, total", [
    ("nfet_01v8", "2", "0.5", "4", 8.0),
    ("pfet_01v8", "0.84", "0.15", "5", 4.2),
])
def test_netlist_carries_sizes(run, tmp_path, dev, w, l, fingers, total):
    status, _, _ = run("mos", "--dev", dev, "--w", w, "--l", l, "--fingers", fingers, "-o", "m.gds")
    assert status == 0
    spice = (tmp_path / "m.spice").read_text()
    assert spice.splitlines()[1] == ".subckt m D G S B"
    assert devices_of(spice)["XM"] == {"nets": ["D", "G", "S", "B"], "model": "sky130_fd_pr__" + dev,
                                       "W": total, "L": float(l), "nf": int(fingers)}


@pytest.mark.parametrize("fingers, ends", [(1, ("S", "D")), (2, ("S", "S")), (3, ("S", "D")), (6, ("S", "S"))])
def test_row_ends_on_source_or_drain(fingers, ends):
    regions, gates = row_layout(fingers)
    assert len(gates) == fingers
    assert (regions[0][0], regions[-1][0]) == ends
    assert [net for net, side in regions] == ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]


@pytest.mark.parametrize("fingers, dummies, expected", [
    (1, 1, {"XDUMS": (["S", "S", "S", "B"], 1), "XDUMD": (["D", "D", "D", "B"], 1)}),
    (2, 1, {"XDUMS": (["S", "S", "S", "B"], 2)}),
    (3, 2, {"XDUMS": (["S", "S", "S", "B"], 2), "XDUMD": (["D", "D", "D", "B"], 2)}),
    (4, 3, {"XDUMS": (["S", "S", "S", "B"], 6)}),
    (5, 0, {}),
])
def test_dummies_are_tied_to_their_end(fingers, dummies, expected):
    devices = devices_of(olaprimkit.mos(fingers=fingers, dummies=dummies).spice)
    assert devices["XM"]["nf"] == fingers
    assert {name: (d["nets"], d["nf"]) for name, d in devices.items() if name != "XM"} == expected


def extract(cell):
    """Nets of the drawn cell, named by the pin labels; source and drain are the diffusion outside the gates."""
    layout = cell.layout
    extracted = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell.top, []))
    layers = {name: extracted.make_polygon_layer(layout.find_layer(*tech.LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
    layers["sd"] = layers["diff"] - layers["poly"]
    extracted.register(layers["sd"], "sd")

    for name in CONDUCTORS:
        extracted.connect(layers[name])
    for lower, upper in CONTACTS:
        extracted.connect(layers[lower], layers[upper])
    for metal in ("met1", "met2"):
        text = extracted.make_text_layer(layout.find_layer(*tech.LAYERS[metal + ".label"]), metal + ".label")
        extracted.connect(layers[metal], text)

    extracted.extract_netlist()
    return extracted, layers


def nets_left_to_right(extracted, layer, region):
    names = []
    for polygon in sorted(region.each(), key=lambda p: p.bbox().left):
        net = extracted.probe_net(layer, polygon.bbox().center())
        names.append(net.expanded_name() if net else None)
    return names


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("fingers, dummies", [(1, 0), (1, 1), (2, 0), (2, 1), (3, 2)])
def test_gate_poly_reaches_the_g_bus(dev, fingers, dummies):
    cell = olaprimkit.mos(dev=dev, fingers=fingers, dummies=dummies)
    extracted, layers = extract(cell)

    circuit = extracted.netlist().circuit_by_name(cell.name)
    assert sorted(net.expanded_name() for net in circuit.each_net()) == ["B", "D", "G", "S"]
    for pin in cell.pins:
        net = extracted.probe_net(layers[pin.layer], kdb.Box(*pin.box).center())
        assert net.expanded_name() == pin.name

    right = "S" if fingers % 2 == 0 else "D"
    gates = layers["poly"] & layers["diff"]
    assert nets_left_to_right(extracted, layers["poly"], gates) == ["S"] * dummies + ["G"] * fingers + [right] * dummies
    regions = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    assert nets_left_to_right(extracted, layers["sd"], layers["sd"]) == ["S"] * dummies + regions + [right] * dummies


@pytest.mark.parametrize("fingers, dummies", [(1, 0), (4, 2)])
def test_pfet_cells_sit_in_one_nwell(fingers, dummies):
    cell = olaprimkit.mos(dev="pfet_01v8", fingers=fingers, dummies=dummies)
    assert len(list(layer_region(cell, "nwell").each())) == 1
    assert (layer_region(cell, "tap") - layer_region(cell, "nwell")).is_empty()
    assert (layer_region(cell, "diff") - layer_region(cell, "nwell")).is_empty()


def test_nfet_cells_have_no_nwell():
    cell = olaprimkit.mos(dev="nfet_01v8")
    assert cell.layout.find_layer(*tech.LAYERS["nwell"]) is None


# licon.1, licon.11 and licon.5c of the rule manual, in nm
LICON_SIZE = 170
LICON_TO_GATE = 55
DIFF_ENCLOSURE_OF_LICON = 60


@pytest.mark.parametrize("builder, kwargs", [
    (olaprimkit.mos, {"l": 0.5, "fingers": 6, "dummies": 1}),
    (olaprimkit.mos, {"l": 0.15, "fingers": 5, "dummies": 2}),
    (olaprimkit.mos, {"dev": "pfet_01v8", "l": 1.0, "fingers": 4, "dummies": 1}),
    (olaprimkit.mirror, {"l": 0.5, "ratio": (1, 2)}),
    (olaprimkit.mirror, {"l": 0.37, "ratio": (1, 1), "fingers": 4}),
], ids=["mos_l0p5", "mos_l0p15", "mos_l1_p", "mirror_l0p5", "mirror_l0p37"])
def test_gate_pitch_is_set_by_the_licon_rules(builder, kwargs):
    cell = builder(**kwargs)
    l = round(kwargs["l"] * 1000)
    diff = layer_region(cell, "diff")
    gates = sorted((p.bbox() for p in (layer_region(cell, "poly") & diff).each()), key=lambda box: box.left)
    assert len(gates) >= 4
    assert {gate.width() for gate in gates} == {l}
    assert {right.left - left.left for left, right in zip(gates, gates[1:])} == {l + 2 * LICON_TO_GATE + LICON_SIZE}
    assert gates[0].left - diff.bbox().left == DIFF_ENCLOSURE_OF_LICON + LICON_SIZE + LICON_TO_GATE
    assert diff.bbox().right - gates[-1].right == DIFF_ENCLOSURE_OF_LICON + LICON_SIZE + LICON_TO_GATE

    # every licon column between two gates sits exactly licon.11 from both
    licons = [p.bbox() for p in (layer_region(cell, "licon") & diff).each()]
    for left, right in zip(gates, gates[1:]):
        between = {(licon.left, licon.right) for licon in licons if left.right < licon.left < right.left}
        assert between == {(left.right + LICON_TO_GATE, right.left - LICON_TO_GATE)}
