import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("parasitics", ROOT / "blocks" / "tia" / "study" / "parasitics.py")
parasitics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(parasitics)

RULES = parasitics.read_rules(parasitics.default_tech())


def two_wires(tmp_path, gap_um):
    """Two met3 wires 10 um long and 0.5 um wide, gap_um apart, with their trunk list."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    met3 = layout.layer(70, 20)
    gap = round(gap_um * 1000)
    top.shapes(met3).insert(kdb.Box(0, 0, 10000, 500))
    top.shapes(met3).insert(kdb.Box(0, 500 + gap, 10000, 1000 + gap))
    gds = tmp_path / "wires.gds"
    layout.write(str(gds))
    trunks = tmp_path / "wires.trunks"
    trunks.write_text(f"A 0 0 10 0.5\nB 0 {0.5 + gap_um:g} 10 {1 + gap_um:g}\n")
    return parasitics.Geometry(gds), parasitics.read_trunks(trunks)


def test_two_wires_against_the_hand_formula(tmp_path):
    geometry, trunks = two_wires(tmp_path, 0.5)
    side, offset = RULES["sidewall"]["met3"]
    coupling = side * 10 / (0.5 + offset) / 1000
    to_substrate = (5 * RULES["area"]["met3"] + 21 * RULES["perimeter"]["met3"]) / 1000
    assert parasitics.estimate_ff(geometry, RULES, trunks, "A", "B") == pytest.approx(coupling, rel=1e-3)
    assert parasitics.estimate_ff(geometry, RULES, trunks, "A") == pytest.approx(coupling + to_substrate, rel=1e-3)


def test_wires_beyond_the_halo_do_not_couple(tmp_path):
    geometry, trunks = two_wires(tmp_path, parasitics.SIDE_HALO_UM + 0.1)
    assert parasitics.estimate_ff(geometry, RULES, trunks, "A", "B") == 0


def test_a_plate_over_a_wire_couples_by_area_and_fringe(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")
    top.shapes(layout.layer(70, 20)).insert(kdb.Box(0, 0, 10000, 500))
    top.shapes(layout.layer(71, 20)).insert(kdb.Box(2000, -2000, 4000, 3000))
    top.shapes(layout.layer(71, 20)).insert(kdb.Box(4000, 2500, 21000, 3000))
    top.shapes(layout.layer(70, 44)).insert(kdb.Box(20400, 2600, 20600, 2800))
    top.shapes(layout.layer(70, 20)).insert(kdb.Box(20000, 2000, 21000, 3000))
    gds = tmp_path / "plate.gds"
    layout.write(str(gds))
    trunks = tmp_path / "plate.trunks"
    trunks.write_text("WIRE 0 0 10 0.5\nPLATE 20 2 21 3\n")
    geometry = parasitics.Geometry(gds)
    found = parasitics.estimate_ff(geometry, RULES, parasitics.read_trunks(trunks), "WIRE", "PLATE")
    # 2 x 0.5 um of met4 over the wire, two met4 edges of 0.5 um over it, two wire edges of 2 um under the plate
    hand = (1.0 * RULES["overlap"][("met4", "met3")] + 1.0 * RULES["sideoverlap"][("met4", "met3")]
            + 4.0 * RULES["sideoverlap"][("met3", "met4")]) / 1000
    assert found == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("ratio, agrees", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_bound(ratio, agrees):
    rows, all_agree = parasitics.compare({"x": 10.0}, {"x": 10.0 * ratio})
    assert rows[0][4] is agrees and all_agree is agrees


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_row_past_the_bound_fails_in_either_order(order):
    values = {"good": 10.0, "bad": 25.0}
    estimates = {name: 10.0 for name in order}
    extracted = {name: values[name] for name in order}
    rows, all_agree = parasitics.compare(estimates, extracted)
    assert not all_agree
    assert [row[0] for row in rows if not row[4]] == ["bad"]


def test_a_zero_figure_does_not_agree():
    _, all_agree = parasitics.compare({"x": 0.0}, {"x": 1.0})
    assert not all_agree


def test_extracted_totals_and_coupling(tmp_path):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(".subckt tia VDD VSS IN OUT FB\nCw0 FB IN 4e-15\nCw1 y IN 2e-14\nCw2 y VSS 1e-14\n.ends\n")
    pairs = parasitics.read_extracted(netlist)
    assert parasitics.extracted_ff(pairs, "IN") == pytest.approx(24)
    assert parasitics.extracted_ff(pairs, "Y") == pytest.approx(30)
    assert parasitics.extracted_ff(pairs, "IN", "FB") == pytest.approx(4)


@pytest.mark.parametrize("text", [".subckt tia A\nCw0 A B four\n.ends\n", ".subckt tia A\nCw0 A\n.ends\n",
                                  ".subckt tia A\n.ends\n"])
def test_garbled_extracted_netlist_fails(tmp_path, text):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(text)
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_extracted(netlist)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_extracted(tmp_path / "none.spice")
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_trunks(tmp_path / "none.trunks")
    with pytest.raises(parasitics.EstimateError):
        parasitics.Geometry(tmp_path / "none.gds")
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_rules(tmp_path / "none.tech")


def test_a_net_missing_from_the_extraction_fails(tmp_path):
    netlist = tmp_path / "tia.spice"
    netlist.write_text("Cw0 FB IN 4e-15\n")
    with pytest.raises(parasitics.EstimateError):
        parasitics.extracted_ff(parasitics.read_extracted(netlist), "Y")


def test_garbled_trunk_list_fails(tmp_path):
    trunks = tmp_path / "tia.trunks"
    trunks.write_text("Y 1 2 3\n")
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_trunks(trunks)


def test_rules_without_a_metal_fail(tmp_path):
    text = parasitics.default_tech().read_text()
    tech = tmp_path / "cut.tech"
    tech.write_text("\n".join(line for line in text.splitlines() if "defaultareacap     allm1" not in line))
    with pytest.raises(parasitics.EstimateError):
        parasitics.read_rules(tech)


def test_tia_capacitances_agree_with_the_drawn_geometry(extracted_tia, capsys):
    status = parasitics.main([str(ROOT / "build" / "tia.gds"), str(ROOT / "build" / "tia.trunks"),
                              str(extracted_tia)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    pairs = parasitics.read_extracted(extracted_tia)
    assert parasitics.extracted_ff(pairs, "IN", "FB") < parasitics.COUPLING_LIMIT_FF
