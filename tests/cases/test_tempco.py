import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from olaprimkit import tempco
from olaprimkit.tempco import Row, RunError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
CORNERS = {c["name"]: c for c in LIMITS["corner"]}


def resistor_deck(folder, corner, w=1.41, l=7.05):
    models = tempco.kit_models()
    library = tempco.corner_library(corner, models, folder)
    shutil.copy(models / "spinit", folder / ".spiceinit")
    deck = folder / "resistor.sp"
    deck.write_text("\n".join([
        "res_xhigh_po alone", f".include {library.resolve()}", f".temp {corner['temp']}",
        f"xr a 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}", "va a 0 dc 0.01",
        ".control", "set num_threads=1", "op", "let kohm = -0.01 / i(va) / 1000", "print kohm", ".endc", ".end"]) + "\n")
    return tempco.simulate(deck)["kohm"][0]


def hand_kohm(celsius, w=1.41, l=7.05):
    # libs.tech/ngspice model of res_xhigh_po at tt: body tc1 -1.47e-3, tc2 2.7e-6, heads tc1 -4.3e-4, tc2 -1.3e-5,
    # about the simulator's tnom of 27 C, since the model's tnom line is commented out
    weff, leff = w - 0.056, l - 0.0592
    body = 2000 * leff / weff
    head = 188.2 / (weff + 1.41)
    dt = celsius - 27
    return (body * (1 - 1.47e-3 * dt + 2.7e-6 * dt * dt) + 2 * head * (1 - 4.3e-4 * dt - 1.3e-5 * dt * dt)) / 1000


@pytest.mark.parametrize("corner", ["tt_m40", "tt_85"])
def test_kit_resistor_against_hand_value(tmp_path, corner):
    measured = resistor_deck(tmp_path, CORNERS[corner])
    assert measured == pytest.approx(hand_kohm(CORNERS[corner]["temp"]), rel=0.005)


def test_resistor_falls_with_temperature(tmp_path):
    (tmp_path / "cold").mkdir()
    (tmp_path / "hot").mkdir()
    cold = resistor_deck(tmp_path / "cold", CORNERS["ss_m40_rchigh"])
    hot = resistor_deck(tmp_path / "hot", CORNERS["ss_85_rclow"])
    # two segments of this size read 26.69 kOhm at high sheet and -40 C, and 16.43 kOhm at low sheet and 85 C
    assert 2 * cold == pytest.approx(26.69, rel=0.01)
    assert 2 * hot == pytest.approx(16.43, rel=0.01)


def test_corner_library_matches_the_kit_library(tmp_path):
    """The reduced corner library gives the kit's whole tt library's operating point."""
    netlist = ROOT / "blocks" / "tia" / "tia.spice"
    models = tempco.kit_models()
    bench = "\n".join(["operating point", "xdut vdd 0 in out out tia", "vvdd vdd 0 1.8", "cin in 0 10p",
                       ".control", "set num_threads=1", "op", "let vq = v(out) * 1000", "print vq", ".endc", ".end"])
    values = []
    for name, library in (("reduced", None), ("kit", models / "sky130.lib.spice")):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(models / "spinit", folder / ".spiceinit")
        if library is None:
            include = f".include {tempco.corner_library(CORNERS['tt_27'], models, folder).resolve()}"
        else:
            include = f".lib {library} tt"
        title, _, body = bench.partition("\n")
        (folder / "op.sp").write_text(f"{title}\n{include}\n.include {netlist}\n.temp 27\n{body}\n")
        values.append(tempco.simulate(folder / "op.sp")["vq"][0])
    assert values[0] == pytest.approx(values[1], abs=0.01)


@pytest.mark.parametrize("process", sorted({c["process"] for c in LIMITS["corner"]}))
def test_corner_library_holds_the_corner_and_nothing_else(tmp_path, process):
    corner = next(c for c in LIMITS["corner"] if c["process"] == process)
    models = tempco.kit_models()
    lines = tempco.corner_library(corner, models, tmp_path).read_text().splitlines()
    assert lines[:2] == [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    included = []
    for line in lines[2:]:
        assert line.startswith('.include "') and line.endswith('"'), line
        included.append(Path(line[len('.include "'):-1]))
    assert all(path.is_absolute() and path.is_file() for path in included)
    names = [path.name for path in included]
    families = {name.split("__")[1] for name in names if name.startswith("sky130_fd_pr__")}
    assert families == {"nfet_01v8", "pfet_01v8"}
    assert f"sky130_fd_pr__pfet_01v8__{process}.corner.spice" in names
    assert any(name.startswith(f"sky130_fd_pr__nfet_01v8__{process}.") for name in names)
    assert included.count(models / "corners" / process / "nonfet.spice") == 1
    assert not any(name.endswith("rf.spice") for name in names)
    passives = tempco.PASSIVES[corner.get("res")]
    assert names[-2:] == [f"{passives}.spice", f"{passives}__lin.spice"]


@pytest.mark.parametrize("failure", [RunError("ngspice exited with 1"), FileNotFoundError("no ngspice")])
def test_a_failing_worker_reports_its_corner(tmp_path, monkeypatch, failure):
    def simulate(path):
        if "tt_27" in path.parts:
            raise failure
        return {"zt_100k": [19.3], "bw_3db": [10.0]}
    monkeypatch.setattr(tempco, "simulate", simulate)
    rows, results = tempco.run(ROOT / "blocks" / "tia" / "tia.spice", ROOT / "signoff" / "tia.limits.toml",
                               ROOT / "blocks" / "tia" / "benches", ["ac"], tmp_path / "out",
                               corners=["tt_27", "ss_85"], root=ROOT)
    assert rows
    for row in rows:
        assert row.failures == [f"tt_27: {failure}"] and not row.met
        assert [corner for corner, _ in row.values] == ["ss_85"]
    assert "failed run" in tempco.report(rows) and str(failure) in tempco.report(rows)


def test_a_missing_included_file_fails_the_run(tmp_path):
    bench = tmp_path / "ac.sp"
    bench.write_text("tia ac\n.include $ROOT/none/nodeset.spice\n.end\n")
    with pytest.raises(RunError, match="nodeset.spice"):
        tempco.prepare(bench, CORNERS["tt_27"], ROOT / "blocks" / "tia" / "tia.spice", tempco.kit_models(),
                       tmp_path / "run", ROOT)


def test_root_is_written_into_the_deck(tmp_path):
    deck = tempco.prepare(ROOT / "blocks" / "tia" / "benches" / "ac.sp", CORNERS["tt_27"],
                          ROOT / "blocks" / "tia" / "tia.spice", tempco.kit_models(), tmp_path / "run", ROOT)
    assert f".include {ROOT}/blocks/tia/benches/nodeset.spice" in deck.read_text().splitlines()


def test_plain_netlist_replaces_every_resistor(tmp_path):
    netlist = ROOT / "blocks" / "tia" / "tia.spice"
    text = netlist.read_text()
    count = sum(1 for line in text.splitlines() if "sky130_fd_pr__res_xhigh_po" in line and line.startswith("X"))
    plain = tempco.plain_netlist(netlist, CORNERS["tt_27"], tempco.kit_models(), tmp_path).read_text()
    assert "res_xhigh_po" not in plain
    resistors = [line.split() for line in plain.splitlines() if line.startswith("r")]
    assert len(resistors) == count
    r2 = [float(words[3]) for words in resistors if words[0] in ("rR1", "rR5")]
    # one R2 segment of 1.41/6.52 um at tt and 27 C
    assert r2 and all(value == pytest.approx(9675, rel=0.01) for value in r2)


def test_extracted_resistors_are_read_by_their_width_name(tmp_path):
    netlist = tmp_path / "tia.spice"
    netlist.write_text(".subckt tia A B VSS\nX0 A n1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=6.52\n"
                       "X1 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13\n"
                       "XR2 n2 B VSS sky130_fd_pr__res_xhigh_po W=0.35 L=13 mult=1 m=1\n.ends\n")
    assert tempco.resistor_sizes(netlist.read_text()) == [("0.35", "13"), ("1.41", "6.52")]
    plain = tempco.plain_netlist(netlist, CORNERS["tt_27"], tempco.kit_models(), tmp_path).read_text()
    values = {line.split()[0]: float(line.split()[3]) for line in plain.splitlines() if line.startswith("r")}
    # one R2 segment of 1.41/6.52 um at tt and 27 C, and the width-named resistor at the schematic's value
    assert values["r0"] == pytest.approx(9675, rel=0.01)
    assert values["r1"] == values["rR2"]


def test_width_named_resistors_become_the_generic_device():
    text = tempco.generic_resistors("X3 n1 n2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=6.52\n"
                                    "XR2 n2 B VSS sky130_fd_pr__res_xhigh_po W=0.35 L=13 mult=1 m=1\n")
    assert text.splitlines() == ["X3 n1 n2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.52",
                                 "XR2 n2 B VSS sky130_fd_pr__res_xhigh_po W=0.35 L=13 mult=1 m=1"]


@pytest.mark.parametrize("line", ["X0 A B VSS sky130_fd_pr__res_xhigh_po_wide l=3",
                                  "X0 A B VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85",
                                  "X0 A B VSS sky130_fd_pr__res_xhigh_po l=3"])
def test_a_resistor_without_both_sizes_fails(line):
    with pytest.raises(RunError):
        tempco.resistor_sizes(line)


def row(low=None, high=None):
    return Row("r", "ac", "x", low, high)


def test_limits_are_held_just_past_each_side():
    both = row(15, 25)
    assert both.misses(14.999) and both.misses(25.001)
    assert not both.misses(15) and not both.misses(25)
    assert row(low=5).misses(4.999) and not row(low=5).misses(5)
    assert row(high=300).misses(300.001) and not row(high=300).misses(300)


@pytest.mark.parametrize("values", [[("a", 16.0), ("b", 24.5)], [("b", 24.5), ("a", 16.0)]])
def test_worst_is_nearest_a_limit_in_either_order(values):
    target = row(15, 25)
    target.values = list(values)
    assert target.worst() == ("b", 24.5)


@pytest.mark.parametrize("values", [[("a", 7.0), ("b", 5.5)], [("b", 5.5), ("a", 7.0)]])
def test_worst_of_a_lower_limit_in_either_order(values):
    target = row(low=5)
    target.values = list(values)
    assert target.worst() == ("b", 5.5)


def test_a_row_without_values_or_with_a_failure_is_not_met():
    empty = row(high=1)
    assert not empty.met
    failed = row(high=1)
    failed.values = [("a", 0.5)]
    failed.failures = ["a: ngspice exited with 1"]
    assert not failed.met


def test_error_lines_and_non_finite_figures_fail():
    with pytest.raises(RunError):
        tempco.parse("Error: no such vector istep\nzt_100k = 19.3\n")
    with pytest.raises(RunError):
        tempco.parse("zt_100k = nan\n")
    assert tempco.parse("zt_100k = 1.93e+01\nzt_100k = 2\n") == {"zt_100k": [19.3, 2.0]}


def test_a_failed_stepping_strategy_is_not_a_failed_run():
    text = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nenc = 320\n"
    assert tempco.parse(text) == {"enc": [320.0]}
    with pytest.raises(RunError):
        tempco.parse("Warning: Dynamic gmin stepping failed\nDC solution failed -\nenc = 320\n")


def test_missing_bench_or_netlist_fails(tmp_path):
    netlist = ROOT / "blocks" / "tia" / "tia.spice"
    with pytest.raises(RunError):
        tempco.run(netlist, ROOT / "signoff" / "tia.limits.toml", tmp_path, ["ac"], tmp_path / "out")
    assert tempco.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1


def test_a_missed_figure_fails_the_row(tmp_path):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "ac.sp").write_text("tia ac without figures\nxdut vdd 0 in out out tia\nvvdd vdd 0 {vdd}\n"
                                 ".control\nop\n.endc\n.end\n")
    rows, _ = tempco.run(ROOT / "blocks" / "tia" / "tia.spice", ROOT / "signoff" / "tia.limits.toml", bench,
                         ["ac"], tmp_path / "out", corners=["tt_27"])
    assert rows and all(not r.met and r.failures for r in rows)


CANNED = Path(__file__).resolve().parent / "tempco" / "dc"
# prints the canned output of the corner whose folder it is started in, as ngspice -b would print the run
STAND_IN = """#!/bin/sh
corner=$(basename "$(dirname "$(pwd)")")
exec cat "$CANNED/$corner.txt"
"""
DC_TABLE = [
    "| Corner | idd | vout | swing | a1_out |",
    "|---|---|---|---|---|",
    "| tt_27 | 0.8477 / 0.8487 | 219.7 | 387.2 | 1321 |",
]
SS_85 = "| ss_85 | 1.077 / 1.076 | 255.9 | 357.7 | 1328 |"


def run_with_canned_results(tmp_path, canned):
    """python -m olaprimkit.tempco --table dc over tt_27 and ss_85, with ngspice replaced by the canned output."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(STAND_IN)
    (bin_folder / "ngspice").chmod(0o755)
    env = {**os.environ, "PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}", "CANNED": str(canned)}
    out = tmp_path / "out"
    done = subprocess.run(
        [sys.executable, "-m", "olaprimkit.tempco", "--netlist", str(ROOT / "blocks" / "tia" / "tia.spice"),
         "--limits", str(ROOT / "signoff" / "tia.limits.toml"), "--benches", str(ROOT / "blocks" / "tia" / "benches"),
         "--decks", "dc", "--corners", "tt_27,ss_85", "--jobs", "2", "--table", "dc", "--out", str(out)],
        cwd=ROOT, env=env, capture_output=True, text=True)
    table = (out / "dc_table.md").read_text().splitlines() if (out / "dc_table.md").is_file() else None
    return done, table


def test_dc_table_from_canned_results(tmp_path):
    done, table = run_with_canned_results(tmp_path, CANNED)
    assert done.returncode == 0, done.stdout + done.stderr
    assert table == DC_TABLE + [SS_85]
    assert "| supply_current | at most 1.5 | 1.077 | ss_85 | yes |" in done.stdout.splitlines()
    assert done.stdout.splitlines()[-1] == "TEMPCO RUN MET"


@pytest.mark.parametrize("damage, line", [
    ("missing", "| ss_85 | failed: ngspice exited with 1 |"),
    ("garbled", "| ss_85 | failed: unparsed figure: idd = 1.0771O2e+00 |"),
    ("empty", "| ss_85 | none | none | none | none |"),
], ids=["missing", "garbled", "empty"])
def test_damaged_canned_result_fails_the_run(tmp_path, damage, line):
    canned = tmp_path / "canned"
    shutil.copytree(CANNED, canned)
    if damage == "missing":
        (canned / "ss_85.txt").unlink()
    elif damage == "garbled":
        text = (canned / "ss_85.txt").read_text()
        (canned / "ss_85.txt").write_text(text.replace("idd = 1.077152e+00", "idd = 1.0771O2e+00"))
    else:
        (canned / "ss_85.txt").write_text("")
    done, table = run_with_canned_results(tmp_path, canned)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr, done.stderr
    assert done.stdout.splitlines()[-1] == "TEMPCO RUN MISSED"
    assert "| supply_current | at most 1.5 | 0.8487 | tt_27 | no |" in done.stdout.splitlines()
    assert table == DC_TABLE + [line]


def test_corner_table_of_one_bench():
    results = [("tt_27", "dc", {"idd": [0.85, 0.849], "vout": [219.7]}, None),
               ("tt_27", "ac", {"zt_100k": [19.3]}, None),
               ("ss_85", "dc", {}, "ngspice exited with 1"),
               ("ff_m40", "dc", {"idd": [0.9], "swing": [380.0]}, None)]
    assert tempco.corner_table(results, "dc").splitlines() == [
        "| Corner | idd | vout | swing |",
        "|---|---|---|---|",
        "| tt_27 | 0.85 / 0.849 | 219.7 | none |",
        "| ss_85 | failed: ngspice exited with 1 |",
        "| ff_m40 | 0.9 | none | 380 |",
    ]
