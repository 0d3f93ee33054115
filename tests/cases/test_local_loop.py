import importlib.util
import math
import re
from pathlib import Path

import pytest

from olaprimkit.tempco import RunError, parse
from test_tia_benches import hand_margin

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "blocks" / "tia" / "tia.spice"
SPEC = importlib.util.spec_from_file_location("local_loop", ROOT / "blocks" / "tia" / "study" / "local_loop.py")
local_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(local_loop)

CORNERS = {corner["name"]: corner for corner in local_loop.read_corners()}


@pytest.fixture(scope="module")
def study(tmp_path_factory, extracted_tia):
    out = tmp_path_factory.mktemp("local_loop")
    return local_loop.study(out=out, jobs=4, parasitics=extracted_tia), out


# the design

def test_study_holds_at_every_corner(study):
    results, _ = study
    print("\n".join(local_loop.table(results)))
    assert [result.name for result in results] == list(CORNERS)
    assert "sf_m40_rchigh" in CORNERS
    for result in results:
        assert set(result.loops) == {"10p", "2p"}
        for c0, (pm, crossing) in result.loops.items():
            assert pm >= 45, f"{result.name} at {c0}: {pm:.1f} deg"
            assert crossing > 0
        assert set(result.margins) == {(device, point) for device in local_loop.DEVICES for point in ("zero", "full")}
        for (device, point), value in result.margins.items():
            assert value >= 50, f"{device} at {result.name}, {point}: {value:.0f} mV"


def test_study_carries_the_extracted_wiring(study, extracted_tia):
    _, out = study
    cell = (out / "tia_split.spice").read_text()
    split = cell[cell.index(".subckt tia_split"):]
    found = local_loop.extracted(extracted_tia, local_loop.subckt_nets(NETLIST.read_text()))
    assert found.kept and all(net.startswith("net_") for net in found.absent)
    added = [line for line in split.splitlines() if line.startswith("cw_")]
    assert added == [f"cw_{first.lower()}_{second.lower()} {first} {second} {farads:.6g}"
                     for first, second, farads in found.kept]
    # the Y to IN wiring stays on the driver side
    assert any(line.startswith("cw_in_y IN Y ") for line in added)
    assert not any("YL" in line.split()[1:3] for line in added)


def voltage(name):
    return {"VSS": "0", "VDD": "v(vdd)"}.get(name.upper(), f"v(xdut.{name.lower()})")


@pytest.mark.parametrize("device", ["XM2", "XMQ2"])
def test_headroom_against_the_operating_point(study, tmp_path, device):
    """The study's vds against the node voltages, and its vdsat against the overdrive, from a second run."""
    _, out = study
    figures = parse((out / "tt_27" / "margin" / "run.txt").read_text())
    label = f"zero_{device.lower()}"
    vds, vdsat = figures[f"vds_{label}"][0], figures[f"vdsat_{label}"][0]
    assert figures[label][0] == pytest.approx((vds - vdsat) * 1000, abs=0.01)

    text = NETLIST.read_text()
    drain, _, source, bulk = local_loop.instances(text)[device][1]
    assert bulk == source
    models = local_loop.device_models(text, [device])
    path = f"@m.xdut.{device.lower()}.m{models[device]}"
    deck = local_loop.margin_deck(NETLIST, CORNERS["tt_27"], models)
    control = [".control", "set num_threads=1", "op", f"let drain = {voltage(drain)}", f"let source = {voltage(source)}"]
    control += [f"let {name} = {path}[{name}]" for name in ("vgs", "vth", "vbs", "nrd", "nrs")]
    control += ["print drain source vgs vth vbs nrd nrs", ".endc", ".end"]
    check = local_loop.run_deck(deck[:deck.index(".control")] + "\n".join(control) + "\n", tmp_path, "check.sp")
    terminal = abs(check["drain"][0] - check["source"][0])
    vgs, vth, vbs = check["vgs"][0], check["vth"][0], check["vbs"][0]

    # the kit models rsh times nrs and nrd inside the device, so vds is taken past a drop of id Rs at each end.
    # With the bulk on the source and nrd equal to nrs, each drop reads as |vbs|, about 0.6 mV here.
    assert check["nrd"][0] == pytest.approx(check["nrs"][0])
    inner = terminal - 2 * abs(vbs)
    print(f"{device}: vds {vds:.5f}, |vd - vs| {terminal:.5f}, less the drops {inner:.5f}")
    # the kit reports a pfet's vds and vdsat as magnitudes
    assert vds > 0 and vdsat > 0
    assert vds == pytest.approx(inner, abs=1e-3)

    # BSIM4 carries 2kT/q in vdsat, a third of it at these overdrives of about 100 mV, so the hand figure adds it
    overdrive = abs(vgs) - abs(vth) + 2 * 1.380649e-23 * (CORNERS["tt_27"]["temp"] + 273.15) / 1.602177e-19
    print(f"{device}: vdsat {vdsat:.4f}, |vgs| - |vth| + 2kT/q {overdrive:.4f}")
    assert vdsat == pytest.approx(overdrive, rel=0.30)


# a stand-in with its two devices in triode, in a cell of 20 kOhm transimpedance
TRIODE_CELL = """.subckt tia VDD VSS IN OUT FB
rf FB IN 20k
eamp OUT VSS IN VSS -1000
vgate G VSS 1.2
vdrain D VSS 0.02
XM2 D G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
vgatep GP VSS 0
vdrainp DP VDD -0.02
XMQ2 DP GP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
.ends tia
"""


def test_a_device_in_triode_reads_a_negative_margin(tmp_path):
    cell = tmp_path / "triode.spice"
    cell.write_text(TRIODE_CELL)
    models = local_loop.device_models(TRIODE_CELL, ["XM2", "XMQ2"])
    deck = local_loop.margin_deck(cell, CORNERS["tt_27"], models)
    margins = local_loop.margin_figures(local_loop.run_deck(deck, tmp_path / "run", "margin.sp"), ["XM2", "XMQ2"])
    print(margins)
    assert all(value < 0 for value in margins.values())


# a stand-in for the split cell: an inverting gain of 1000 with a pole at 10 kHz driving Y through 5 kOhm,
# Cfb from YL to IN, an ideal follower from YL to OUT and R2 from FB to IN
SPLIT_CELL = """.subckt tia_split VDD VSS IN OUT FB Y YL
eamp A VSS IN VSS -1000
rpole A P 1k
cpole P VSS 15.9155n
ebuf B VSS P VSS 1
rout B Y 5k
cfb YL IN 10p
efollow OUT VSS YL VSS 1
r2 FB IN 20k
.ends tia_split
"""


def test_probe_deck_against_a_known_loop(tmp_path):
    cell = tmp_path / "split.spice"
    cell.write_text(SPLIT_CELL)
    deck = local_loop.probe_deck(cell, CORNERS["tt_27"])
    pm, crossing = local_loop.loop_figures(local_loop.run_deck(deck, tmp_path / "run", "loop.sp"))

    c0, cfb, r2, rout = 10e-12, 10e-12, 20e3, 5e3

    def gain(f):
        s = 2j * math.pi * f
        amplifier = -1000 / (1 + s * 1e3 * 15.9155e-9)
        # YL moves IN through Cfb and, by way of the follower, through R2; C0 holds it down
        share = (s * cfb + 1 / r2) / (s * cfb + 1 / r2 + s * c0)
        load = 1 / (s * cfb * (1 - share))
        return -amplifier * share * load / (load + rout)

    frequency, margin = hand_margin(gain, 1e5, 3e9)
    print(f"pm {pm:.2f}, hand {margin:.2f}, f_cross {crossing:.4g} MHz, hand {frequency / 1e6:.4g}")
    assert 30 < margin < 80
    assert crossing == pytest.approx(frequency / 1e6, rel=0.02)
    assert pm == pytest.approx(margin, abs=1.0)


# netlist handling

MADE_UP = """.subckt tia VDD VSS IN OUT FB
XAMP Y X1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4
+ nf=1 m=1
XC7 IN Y sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC8 Y X1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XBUF VDD Y
+ OUT VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XT TAIL IN TAIL VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 m=1
.ends
"""


def test_split_follows_connectivity():
    text, caps, gates = local_loop.split_cell(MADE_UP, local_loop.ESTIMATES)
    assert caps == ["XC7"] and gates == ["XBUF"]
    lines = text.splitlines()
    assert lines[0] == ".subckt tia_split VDD VSS IN OUT FB Y YL"
    assert any(line.startswith("XC7 IN YL ") for line in lines)
    assert any(line.startswith("XC8 Y X1 ") for line in lines)
    assert any(line.startswith("XAMP Y X1 VSS VSS ") for line in lines)
    assert any(line.startswith("XBUF VDD YL OUT VSS ") for line in lines)
    assert {"cw_y_vss Y VSS 1e-13", "cw_x1_vss X1 VSS 1e-13", "cw_fb_in FB IN 5e-14",
            "cw_tail_vss TAIL VSS 3e-13"} <= set(lines)


def test_split_of_the_tia_moves_every_cfb_unit_and_the_follower():
    _, caps, gates = local_loop.split_cell(NETLIST.read_text(), [])
    assert len(caps) == 6 and len(gates) == 1


@pytest.mark.parametrize("remove, reason", [("XC7", "cap_mim_m3_1"), ("XBUF", "MOS gate"), ("XT", "TAIL")])
def test_split_without_its_parts_fails(remove, reason):
    text = re.sub(rf"^{remove} .*\n(\+.*\n)*", "", MADE_UP, flags=re.M)
    with pytest.raises(RunError, match=reason):
        local_loop.split_cell(text, local_loop.ESTIMATES)


def test_a_missing_device_or_subckt_fails():
    with pytest.raises(RunError, match="XMS1"):
        local_loop.device_models(MADE_UP, ["XAMP", "XMS1"])
    with pytest.raises(RunError, match="not a MOS"):
        local_loop.device_models(MADE_UP, ["XC7"])
    with pytest.raises(RunError, match="no subckt"):
        local_loop.split_cell(MADE_UP.replace(".subckt tia ", ".subckt other "), [])


def test_an_unknown_kit_or_garbled_corners_fail(tmp_path):
    with pytest.raises(RunError, match="nokit"):
        local_loop.header({**CORNERS["tt_27"], "process": "nokit"})
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt_27\n")
    with pytest.raises(RunError):
        local_loop.read_corners(garbled)
    with pytest.raises(RunError):
        local_loop.read_corners(tmp_path / "none.toml")


# reading the extracted netlist

EXTRACTED_MADE_UP = """* tia, extracted by Magic
.subckt tia VDD VSS IN OUT FB
X0 y x1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.5
Cw0 y VSS 2e-14
Cw1 x1 y 1e-15
Cw2 FB IN 3e-15
Cw3 tail VSS 5e-14
Cw4 FB net_1_2_3_4 4e-16
Cw5 net_1_2_3_4 net_5_6_7_8 1.5e-16
.ends tia
"""


def test_extracted_capacitors_on_absent_nets_are_counted_not_added(tmp_path):
    path = tmp_path / "tia.spice"
    path.write_text(EXTRACTED_MADE_UP)
    found = local_loop.extracted(path, local_loop.subckt_nets(MADE_UP))
    assert found.kept == [("FB", "IN", 3e-15), ("TAIL", "VSS", 5e-14), ("VSS", "Y", 2e-14), ("X1", "Y", 1e-15)]
    assert len(found.left) == 2 and local_loop.femto(found.left) == pytest.approx(0.55)
    assert found.absent == ["net_1_2_3_4", "net_5_6_7_8"]

    text, _, _ = local_loop.split_cell(MADE_UP, found.kept)
    added = [line for line in text.splitlines() if line.startswith("cw_")]
    assert added == ["cw_fb_in FB IN 3e-15", "cw_tail_vss TAIL VSS 5e-14", "cw_vss_y VSS Y 2e-14",
                     "cw_x1_y X1 Y 1e-15"]
    assert "net_" not in text.lower()


def test_the_left_out_capacitors_are_printed_and_recorded(tmp_path, monkeypatch, capsys):
    path = tmp_path / "tia.spice"
    path.write_text(EXTRACTED_MADE_UP)
    monkeypatch.setattr(local_loop, "RECORD", tmp_path / "local_loop.md")
    monkeypatch.setattr(local_loop, "study", lambda *args, **kwargs: [result("tt_27", 51.0, 107.0)])
    assert local_loop.main(["--parasitics", str(path), "--record"]) == 0
    out = capsys.readouterr().out
    assert "parasitics: 4 capacitors" in out
    assert "left out: 2 capacitors on nets that the schematic does not have, 0.55 fF" in out
    text = (tmp_path / "local_loop.md").read_text()
    assert "build/tia.gds" in text and "(0.55 fF in all) are left out" in text


@pytest.mark.parametrize("content, reason", [
    (None, "no extracted netlist"),
    (EXTRACTED_MADE_UP.replace("Cw2 FB IN 3e-15", "Cw2 FB IN 3x-15"), "unreadable capacitor"),
    (EXTRACTED_MADE_UP.replace("Cw2 FB IN 3e-15", "Cw2 FB"), "unreadable capacitor"),
    (EXTRACTED_MADE_UP.replace("Cw2 FB IN 3e-15", "Cw2 FB IN -3e-15"), "capacitance of -3e-15"),
    ("\n".join(line for line in EXTRACTED_MADE_UP.splitlines() if not line.startswith("Cw")), "no capacitor"),
    (EXTRACTED_MADE_UP.replace("VSS", "net_9").replace(" y ", " net_8 ").replace("FB", "net_7"), "no capacitor of"),
])
def test_a_missing_or_garbled_extraction_fails(tmp_path, monkeypatch, capsys, content, reason):
    path = tmp_path / "tia.spice"
    if content is not None:
        path.write_text(content)
    with pytest.raises(RunError, match=reason):
        local_loop.extracted(path, local_loop.subckt_nets(MADE_UP))

    # the study must stop before any run, with no fall-back to the estimates
    def refused(*args, **kwargs):
        raise AssertionError("the study ran")
    monkeypatch.setattr(local_loop, "study", refused)
    assert local_loop.main(["--parasitics", str(path)]) == 1
    assert reason in capsys.readouterr().err


def test_the_estimates_are_chosen_only_explicitly(tmp_path, monkeypatch, capsys, extracted_tia):
    chosen = []

    def study(*args, parasitics, **kwargs):
        chosen.append(parasitics)
        return [result("tt_27", 51.0, 107.0)]
    monkeypatch.setattr(local_loop, "study", study)
    assert local_loop.main([]) == 0
    assert local_loop.main(["--estimates"]) == 0
    assert [found.source for found in chosen] == [str(local_loop.EXTRACTED), "estimates"]
    assert chosen[1].kept == list(local_loop.ESTIMATES)
    with pytest.raises(SystemExit):
        local_loop.main(["--estimates", "--parasitics", str(extracted_tia)])


def test_a_missing_netlist_or_simulator_fails(tmp_path, monkeypatch, capsys, extracted_tia):
    with pytest.raises(RunError):
        local_loop.study(netlist=tmp_path / "none.spice", out=tmp_path / "out")
    assert local_loop.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        local_loop.study(out=tmp_path / "out")
    assert local_loop.main(["--out", str(tmp_path / "out")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 2


def test_a_failed_run_fails_the_study(tmp_path, capsys, extracted_tia):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(NETLIST.read_text().replace("XRR REF VSS VSS sky130_fd_pr__res_xhigh_po",
                                                   "XRR REF VSS VSS nokit_res"))
    assert "nokit_res" in netlist.read_text()
    assert local_loop.main(["--netlist", str(netlist), "--out", str(tmp_path / "out"), "--jobs", "4"]) == 1
    settings = tmp_path / "corners.toml"
    settings.write_text('[[corner]]\nname = "nokit_27"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n'
                        'params = {c0 = "10p", cl = "2p", istep = "20u"}\n')
    assert local_loop.main(["--settings", str(settings), "--out", str(tmp_path / "out"), "--jobs", "4"]) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert len(errors) == 2 and "nokit" in errors[1]


# judging

def test_limits_are_held_just_past_each_side():
    assert not local_loop.pm_held(44.99) and local_loop.pm_held(45.0)
    assert not local_loop.margin_held(49.99) and local_loop.margin_held(50.0)
    assert not local_loop.pm_held(float("nan"))


@pytest.mark.parametrize("items", [[("a", 50.1), ("b", 49.0)], [("b", 49.0), ("a", 50.1)]])
def test_worst_in_either_order(items):
    assert local_loop.worst(items) == ("b", 49.0)


def test_worst_of_nothing_fails():
    with pytest.raises(RunError):
        local_loop.worst([])


def result(name, pm_small, margin):
    found = local_loop.CornerResult(name, {"10p": (60.0, 23.0), "2p": (pm_small, 64.0)})
    found.margins = {(device, point): 300.0 for device in local_loop.DEVICES for point in ("zero", "full")}
    found.margins[("XMS1", "zero")] = margin
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_judge_picks_the_worst_corner_in_either_order(order):
    results = [result("tt_27", 51.0, 107.0), result("ss_85_rclow", 47.0, 100.5)][::order]
    (pm_where, pm), (margin_where, margin), held = local_loop.judge(results)
    assert (pm_where, pm) == (("ss_85_rclow", "2p"), 47.0)
    assert (margin_where, margin) == (("XMS1", "ss_85_rclow", "zero"), 100.5)
    assert held


@pytest.mark.parametrize("pm_small, margin", [(44.99, 100.0), (51.0, 49.99)])
def test_a_miss_fails_the_study(pm_small, margin, monkeypatch, capsys, extracted_tia):
    results = [result("tt_27", 51.0, 107.0), result("ss_85_rclow", pm_small, margin)]
    assert not local_loop.judge(results)[2]
    lines, held = local_loop.summary(results)
    assert not held and lines[-1].startswith("LOCAL LOOP STUDY MISSED")
    monkeypatch.setattr(local_loop, "study", lambda *args, **kwargs: results)
    assert local_loop.main([]) == 1


def test_limits_exactly_met_pass(monkeypatch, capsys, extracted_tia):
    results = [result("tt_27", 45.0, 50.0)]
    monkeypatch.setattr(local_loop, "study", lambda *args, **kwargs: results)
    assert local_loop.main([]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "LOCAL LOOP STUDY MET"


def test_record_names_its_script_and_commit(tmp_path, monkeypatch):
    monkeypatch.setattr(local_loop, "RECORD", tmp_path / "local_loop.md")
    results = [result("tt_27", 51.0, 107.0)]
    lines, _ = local_loop.summary(results)
    local_loop.record(results, NETLIST, local_loop.estimated(), lines)
    first = (tmp_path / "local_loop.md").read_text().splitlines()[0]
    assert re.match(r"Generated by blocks/tia/study/local_loop\.py on commit [0-9a-f]{7,}", first)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(RunError, match="f_cross"):
        local_loop.loop_figures({"pm": [50.0]})
    with pytest.raises(RunError):
        local_loop.loop_figures(parse("pm = 4x.5\nf_cross = 23.5\n"))
    with pytest.raises(RunError):
        parse("pm = nan\nf_cross = 23.5\n")
    with pytest.raises(RunError):
        local_loop.loop_figures({"pm": [50.0, 51.0], "f_cross": [23.5]})
    with pytest.raises(RunError, match="zero_xms1"):
        local_loop.margin_figures({"zero_xms1": [], "full_xms1": [600.0]}, ["XMS1"])
    assert local_loop.loop_figures(parse("pm = 4.5e+01\nf_cross = 2.35e+01\n")) == (45.0, 23.5)
