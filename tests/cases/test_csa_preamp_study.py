import cmath
import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import pytest

from olaprimkit import units
from olaprimkit.tempco import RunError, parse

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("preamp", ROOT / "blocks" / "csa" / "study" / "preamp.py")
preamp = importlib.util.module_from_spec(SPEC)
# the process pool pickles the worker by its module's name
sys.modules["preamp"] = preamp
SPEC.loader.exec_module(preamp)

CORNER = next(c for c in preamp.read_corners() if c["name"] == "tt_27")
ILEAK = units.parse(CORNER["params"]["ileak"])
CDET = units.parse(preamp.CDET)
CDET_LOOP = units.parse(preamp.CDET_LOOP)

# stand-in: a transconductor into RO and CO at PRE, an ideal follower 0.6 V down through RFO onto PF, Cf and a
# resistor for Mf from PF to IN, and the pole-zero capacitor from PF to a fixed X
GM, RO, CO = 4e-3, 1e6, 5e-12
RFO, CPF, CPZ = 500.0, 1e-12, 4e-12
CF, RF = 0.6e-12, 20e6
REF, VPB, SHIFT = 0.8, 1.36, 0.6
D1, VCP, DSK, VNC = 1.62, 0.4, 0.5, 1.25

STAND_IN = f""".subckt csa VDD VSS IN PRE OUT
idraw VDD VSS 0.5m
vout OUT VSS 1.2
vref REF VSS {REF}
gamp PRE PB IN REF {GM:g}
ro PRE PB {RO:g}
vpb PB VSS {VPB}
co PRE VSS {CO:g}
vshift LEVEL VSS {-SHIFT}
efollow Q LEVEL PRE VSS 1
rfollow Q PF {RFO:g}
cpf PF VSS {CPF:g}
cf IN PF {CF:g}
rf IN PF {RF:g}
cpz PF X {CPZ:g}
vx X VSS 0.85
ecopy PC VSS PRE VSS 1
vd1 D1 VSS {D1}
vcp VCP VSS {VCP}
XMC PC VCP D1 VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 nrd=0 nrs=0 mult=1 m=1
vdsk DSK VSS {DSK}
vnc VNC VSS {VNC}
XMNC PC VNC DSK VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 nrd=0 nrs=0 mult=1 m=1
.ends
"""


# hand solutions

def forward(f):
    """A = v(PF)/v(IN), and v(PF)/v(PRE)."""
    s = 2j * math.pi * f
    feedback = s * CF + 1 / RF
    amplifier = -GM / (1 / RO + s * CO)
    gain = (amplifier / RFO + feedback) / (1 / RFO + s * (CPF + CPZ) + feedback)
    return gain, gain / amplifier


def loop_gain(f, cdet):
    # return ratio of the transconductor: a unit test voltage in place of v(IN), and the v(IN) that comes back
    s = 2j * math.pi * f
    feedback = s * CF + 1 / RF
    pre = -GM / (1 / RO + s * CO)
    held = s * cdet + feedback
    pf = (pre / RFO) / (1 / RFO + s * (CPF + CPZ) + feedback - feedback ** 2 / held)
    return -feedback * pf / held


def falling(function, level, low, high):
    """Frequency at which function falls through level, by bisection in log f."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > level else (low, middle)
    return math.sqrt(low * high)


def pre_rest():
    drop = SHIFT - ILEAK * (RFO + RF)
    return (VPB + GM * RO * (REF + drop)) / (1 + GM * RO)


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[r][size] / rows[r][r] for r in range(size)]


def product(a, b):
    return [[sum(a[i][k] * b[k][j] for k in range(len(b))) for j in range(len(b[0]))] for i in range(len(a))]


def exponential(matrix, t):
    size = len(matrix)
    scaled = [[value * t for value in row] for row in matrix]
    norm = max(sum(abs(value) for value in row) for row in scaled)
    squarings = max(0, math.ceil(math.log2(norm)) + 2) if norm > 0 else 0
    scaled = [[value / 2 ** squarings for value in row] for row in scaled]
    result = [[float(i == j) for j in range(size)] for i in range(size)]
    term = [row[:] for row in result]
    for k in range(1, 25):
        term = [[value / k for value in row] for row in product(term, scaled)]
        result = [[a + b for a, b in zip(x, y)] for x, y in zip(result, term)]
    for _ in range(squarings):
        result = product(result, result)
    return result


def pre_lowest(cdet, step=0.1e-9):
    """PRE's lowest level after the charge and its time, from the state equations of IN, PRE and PF."""
    capacitance = [[cdet + CF, 0, -CF], [0, CO, 0], [-CF, 0, CF + CPF + CPZ]]
    conductance = [[1 / RF, 0, -1 / RF], [GM, 1 / RO, 0], [-1 / RF, -1 / RFO, 1 / RFO + 1 / RF]]
    columns = [solve(capacitance, [-conductance[r][j] for r in range(3)]) for j in range(3)]
    system = [[columns[j][i] for j in range(3)] for i in range(3)]
    drive = solve(capacitance, [1, 0, 0])

    # the triangle's current and its slope ride along as two more states
    augmented = [system[i] + [drive[i], 0] for i in range(3)] + [[0, 0, 0, 0, 1], [0] * 5]
    peak = 2 * preamp.CHARGE / 2e-9
    side = exponential(augmented, 1e-9)
    state = [0, 0, 0, 0, peak / 1e-9]
    state = [sum(side[i][k] * state[k] for k in range(5)) for i in range(5)]
    state[4] = -peak / 1e-9
    state = [sum(side[i][k] * state[k] for k in range(5)) for i in range(5)][:3]

    advance = exponential(system, step)
    t, lowest = preamp.CHARGE_START + 2e-9, (state[1], preamp.CHARGE_START + 2e-9)
    while t < preamp.CHARGE_START + preamp.WINDOW:
        state = [sum(advance[i][k] * state[k] for k in range(3)) for i in range(3)]
        t += step
        lowest = min(lowest, (state[1], t))
    return pre_rest() + lowest[0], lowest[1]


# the study on the stand-in

def limits_file(path, *corners):
    lines = []
    for corner in corners:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f"vdd = {corner['vdd']}", f"temp = {corner['temp']}",
                  "params = {" + ", ".join(f'{k} = "{v}"' for k, v in corner["params"].items()) + "}", ""]
    path.write_text("\n".join(lines))
    return path


LEAKY = {**CORNER, "name": "tt_27_leaky", "params": {**CORNER["params"], "ileak": "1m"}}


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preamp")
    netlist = folder / "stand_in.spice"
    netlist.write_text(STAND_IN)
    # 1 mA of leakage pushes IN out of the operating-point window, so that corner cannot run
    limits = limits_file(folder / "limits.toml", CORNER, LEAKY)
    results, failures = preamp.study(netlist, limits, folder / "out", jobs=2)
    return results, failures, netlist, limits, folder


def test_gain_figures_of_the_stand_in(stand_in):
    results, _, _, _, _ = stand_in
    assert [result.name for result in results] == ["tt_27"]
    result = results[0]

    gain = lambda f: abs(forward(f)[0])
    hand = {label: gain(f) for label, f in preamp.GAIN_POINTS.items()}
    f_u = falling(gain, 1, 1e6, 1e10)
    reference = abs(forward(1)[1])
    pole = falling(lambda f: abs(forward(f)[1]) / reference, 1 / math.sqrt(2), 1e6, 1e10)
    print(f"deck {result}\nhand {hand}, f_u {f_u:.5g}, PF pole {pole:.5g}")
    for label, value in hand.items():
        assert result.gains[label] == pytest.approx(value, rel=1e-3), label
    assert result.a0_db == pytest.approx(20 * math.log10(hand["a_1"]), abs=0.01)
    assert result.f_u == pytest.approx(f_u, rel=2e-3)
    assert result.pf_pole == pytest.approx(pole, rel=2e-3)


def test_loop_figures_of_the_stand_in(stand_in):
    results, _, _, _, _ = stand_in
    result = results[0]

    crossover = falling(lambda f: abs(loop_gain(f, CDET_LOOP)), 1, 1e5, 1e10)
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossover, CDET_LOOP)))
    pole = falling(lambda f: abs(forward(f)[1]) / abs(forward(1)[1]), 1 / math.sqrt(2), 1e6, 1e10)
    print(f"f_cross {result.f_cross:.5g} against {crossover:.5g}, pm {result.pm:.2f} against {margin:.2f}")
    assert 20 < margin < 80
    assert result.f_cross == pytest.approx(crossover, rel=2e-3)
    assert result.pm == pytest.approx(margin, abs=0.3)
    assert result.pole_ratio == pytest.approx(pole / crossover, rel=4e-3)


def test_pre_and_cascodes_of_the_stand_in(stand_in):
    results, _, _, _, _ = stand_in
    result = results[0]

    rest = pre_rest()
    lowest, when = pre_lowest(CDET)
    print(f"PRE {result.pre_rest:.5f} to {result.pre_min:.5f} at {result.t_min:.4g}, "
          f"hand {rest:.5f} to {lowest:.5f} at {when:.4g}")
    assert result.pre_rest == pytest.approx(rest, abs=0.2e-3)
    assert rest - result.pre_min == pytest.approx(rest - lowest, rel=0.01)

    levels = {"rest": (rest, 0.2e-3), "min": (lowest, 0.01 * (rest - lowest))}
    for point, (level, within) in levels.items():
        assert result.cascodes[("XMC", point)].vds == pytest.approx(D1 - level, abs=within)
        assert result.cascodes[("XMNC", point)].vds == pytest.approx(level - DSK, abs=within)


def test_cascode_vdsat_against_the_devices_alone(stand_in, tmp_path):
    results, _, _, _, _ = stand_in
    result = results[0]

    lines = ["cascodes alone", *preamp.combined_header(CORNER), *preamp.parameters(CORNER),
             "vvdd VDD 0 {vdd}", f"vd1 D1 0 {D1}", f"vcp VCP 0 {VCP}", f"vdsk DSK 0 {DSK}", f"vnc VNC 0 {VNC}"]
    control = [".control", "set num_threads=1", "op"]
    for point in preamp.POINTS:
        level = result.pre_rest if point == "rest" else result.pre_min
        lines += [f"vpc_{point} PC_{point} 0 {level:.6f}",
                  f"XMC_{point} PC_{point} VCP D1 VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 nrd=0 nrs=0 mult=1 m=1",
                  f"XMNC_{point} PC_{point} VNC DSK 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 nrd=0 nrs=0 mult=1 m=1"]
        for name, model in (("XMC", "sky130_fd_pr__pfet_01v8"), ("XMNC", "sky130_fd_pr__nfet_01v8")):
            control += [f"let vdsat_{name.lower()}_{point} = abs(@m.{name.lower()}_{point}.m{model}[vdsat])",
                        f"print vdsat_{name.lower()}_{point}"]
    (tmp_path / ".spiceinit").write_text(preamp.SPICEINIT)
    deck = tmp_path / "alone.sp"
    deck.write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    alone = preamp.simulate(deck)

    ratios = []
    for (name, point), room in result.cascodes.items():
        vdsat = alone[f"vdsat_{name.lower()}_{point}"][0]
        print(f"{name} {point}: vds {room.vds:.4f}, vdsat {room.vdsat:.4f}, alone {vdsat:.4f}")
        assert room.vdsat == pytest.approx(vdsat, abs=1e-3)
        assert room.margin == pytest.approx(room.vds - vdsat, abs=1e-3)
        ratios.append(room.ratio)
    # XMC rests at 1.2 times its vdsat and reaches 2.4 at PRE's minimum
    assert min(ratios) < 2 < max(ratios)


def test_a_corner_without_an_operating_point_fails(stand_in):
    _, failures, _, _, _ = stand_in
    assert len(failures) == 1
    name, message = failures[0]
    assert name == "tt_27_leaky"
    assert "no operating point" in message


def test_command_lists_a_failed_corner_and_exits_1(stand_in, capsys):
    _, _, netlist, limits, folder = stand_in
    status = preamp.main(["--netlist", str(netlist), "--limits", str(limits), "--out", str(folder / "command")])
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    rows = [line for line in out.splitlines() if line.startswith("| tt_27")]
    assert len(rows) == 2
    assert rows[1].startswith("| tt_27_leaky | failed: ")
    assert "1 corners did not run, so no target is met" in out
    assert "held at 1 of 2 corners" in out
    assert "A0: worst " in out and "at tt_27," in out


def test_command_on_a_corner_that_runs_exits_0(stand_in, capsys):
    _, _, netlist, limits, folder = stand_in
    status = preamp.main(["--netlist", str(netlist), "--limits", str(limits), "--corners", "tt_27",
                          "--jobs", "1", "--models", "ngspice", "--out", str(folder / "ngspice")])
    out = capsys.readouterr().out
    assert status == 0
    assert "ngspice models" in out and "failed" not in out
    assert len([line for line in out.splitlines() if line.startswith("| tt_27 |")]) == 1


# output that cannot be read

GOOD = {label: [1000.0] for label in preamp.GAIN_POINTS} | {
    "f_u": [1e8], "pf_pole": [6e7], "f_cross": [1.5e7], "pm": [90.0], "pre_rest": [1.4], "pre_min": [1.1],
    "t_min": [3e-7], "vds_rest_xmc": [0.2], "vdsat_rest_xmc": [0.1], "vds_min_xmc": [0.4],
    "vdsat_min_xmc": [0.1], "vds_rest_xmnc": [0.6], "vdsat_rest_xmnc": [0.1], "vds_min_xmnc": [0.3],
    "vdsat_min_xmnc": [0.1]}


def test_complete_figures_read():
    result = preamp.corner_result("tt_27", GOOD)
    assert result.pole_ratio == pytest.approx(4)
    assert result.cascodes[("XMC", "rest")].ratio == pytest.approx(2)
    assert result.cascodes[("XMNC", "min")].margin == pytest.approx(0.2)


@pytest.mark.parametrize("name", ["f_cross", "vdsat_min_xmnc", "a_300k"])
def test_a_missing_figure_fails(name):
    figures = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(RunError, match=name):
        preamp.corner_result("tt_27", figures)


def test_a_figure_printed_twice_fails():
    with pytest.raises(RunError, match="f_u was printed 2 times"):
        preamp.corner_result("tt_27", GOOD | {"f_u": [1e8, 2e8]})


@pytest.mark.parametrize("name", ["vdsat_rest_xmc", "pf_pole"])
def test_a_zero_figure_fails(name):
    with pytest.raises(RunError, match=name):
        preamp.corner_result("tt_27", GOOD | {name: [0.0]})


@pytest.mark.parametrize("line", ["f_cross = 1.5e+07x", "pm = nan", "error: no operating point with the ports in range",
                                  "meas ac f_u when gain=1 fall=1 failed!"])
def test_garbled_output_fails(line):
    text = "\n".join(f"{key} = {values[0]:e}" for key, values in GOOD.items() if key != "f_cross")
    with pytest.raises(RunError):
        preamp.corner_result("tt_27", parse(text + "\n" + line + "\n"))


def test_ngspice_missing_fails(stand_in, monkeypatch):
    _, _, netlist, limits, folder = stand_in
    monkeypatch.setenv("PATH", str(folder / "empty"))
    with pytest.raises(RunError, match="ngspice"):
        preamp.study(netlist, limits, folder / "missing")


def test_ngspice_that_dies_fails_the_corner(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\n.control\nquit 3\n.endc\n.end\n")
    with pytest.raises(RunError, match="exited with 3"):
        preamp.simulate(deck)


# worst corner and targets

def made_up(name, a0_db=80.0, f_u=150e6, ratio=4.0, cascode=3.0):
    gains = {label: 10 ** (a0_db / 20) for label in preamp.GAIN_POINTS}
    result = preamp.Corner(name, gains, f_u, ratio * 10e6, 10e6, 90.0, 1.4, 1.1, 3e-7)
    for device_name in preamp.NAMES["cascodes"]:
        for point in preamp.POINTS:
            result.cascodes[(device_name, point)] = preamp.Headroom(cascode * 0.1, 0.1)
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_in_both_orders(order):
    items = [("ff_85", 61.0), ("tt_27", 76.0)][::order]
    assert preamp.worst(items) == ("ff_85", 61.0)


@pytest.mark.parametrize("order", [1, -1])
def test_each_target_names_its_worst_corner_in_both_orders(order):
    first = made_up("tt_27", a0_db=76, f_u=93e6, ratio=4.4, cascode=3.0)
    second = made_up("ff_85", a0_db=63, f_u=130e6, ratio=6.4, cascode=1.6)
    found = {target.label.split()[0]: target for target in preamp.targets([first, second][::order])}
    assert (found["A0"].key, found["A0"].value) == ("ff_85", pytest.approx(63))
    assert (found["f_u"].key, found["f_u"].value) == ("tt_27", pytest.approx(93))
    assert found["PF"].key == "tt_27"
    assert found["cascode"].key[0] == "ff_85" and found["cascode"].value == pytest.approx(1.6)
    assert [target.held for target in found.values()] == [1, 1, 2, 1]


def test_a_corner_that_did_not_run_holds_no_target():
    found = preamp.targets([made_up("tt_27")], failed=1)
    assert all(not target.met and target.held == 1 and target.count == 2 for target in found)
    assert preamp.targets([made_up("tt_27")])[0].met


def test_unequal_cascodes_in_one_corner():
    result = made_up("tt_27")
    result.cascodes[("XMNC", "min")] = preamp.Headroom(0.25, 0.1)
    result.cascodes[("XMC", "rest")] = preamp.Headroom(0.15, 0.1)
    cascode = preamp.targets([result])[3]
    assert cascode.key == ("tt_27", "XMC", "rest") and cascode.value == pytest.approx(1.5)


@pytest.mark.parametrize("field, held, missed", [
    ("a0_db", 72.001, 71.999), ("f_u", 120.001e6, 119.999e6), ("ratio", 3.0001, 2.9999),
    ("cascode", 2.0001, 1.9999)])
def test_each_target_just_past_its_limit(field, held, missed):
    index = {"a0_db": 0, "f_u": 1, "ratio": 2, "cascode": 3}[field]
    assert preamp.targets([made_up("tt_27", **{field: held})])[index].met
    target = preamp.targets([made_up("tt_27", **{field: missed})])[index]
    assert not target.met and target.held == 0
    assert "missed" in preamp.verdict_lines([target])[0]


def test_table_keeps_the_limits_order():
    lines = preamp.table([made_up("tt_27"), made_up("ff_85")], [("ss_m40", "error: no operating point")],
                         ["ss_m40", "tt_27", "ff_85"])
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| ss_m40", "| tt_27", "| ff_85"]
    assert lines[2].startswith("| ss_m40 | failed: error: no operating point |")
    assert all(line.count("|") == lines[0].count("|") for line in lines)


# netlist handling

MADE_UP = """.subckt csa VDD VSS IN PRE OUT
XMFO VDD PRE PF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1 m=1
XSINK PF NB
+ VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XCF IN PF sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
XMF IN VG PF VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
XCPZ1 PF X sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1
XMPZ1 X VG PF VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1
cload PF VSS 1p
XMC PRE VCP D1 VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 m=1
XMNC PRE VNC DSK VSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=1 m=1
XRX X VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends
"""


def test_probe_moves_the_feedback_side_of_pf():
    text, moved, kept = preamp.probe_cell(MADE_UP)
    assert moved == ["XCF", "XMF", "XCPZ1", "XMPZ1"]
    assert kept == ["XMFO", "XSINK", "cload"]
    lines = text.splitlines()
    assert lines[0] == ".subckt csa_probe VDD VSS IN PRE OUT"
    assert "XCF IN PFL sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1" in lines
    assert any(line.startswith("XMPZ1 X VG PFL VSS ") for line in lines)
    assert any(line.startswith("XSINK PF NB VSS VSS ") for line in lines)
    assert lines[-3:] == ["vprobe PF PFL dc 0 ac 0", "iprobe 0 PFL dc 0 ac 0", ".ends csa_probe"]


def test_probe_on_the_csa():
    _, moved, kept = preamp.probe_cell(preamp.NETLIST.read_text())
    assert {"XCF", "XMF"} <= set(moved) and "XMFO" in kept
    # XSW7 is the start-up switch from IN to PF
    assert all(name in ("XCF", "XMF", "XSW7") or name.startswith(("XCPZ", "XMPZ")) for name in moved)


@pytest.mark.parametrize("change, reason", [
    (("PF", "PG"), "no net PF"),
    (("XRX X VSS", "XRX PFL VSS"), "already has a net PFL"),
    (("cload PF VSS 1p", "vprobe PF VSS 0"), "vprobe"),
    (("VDD VSS IN PRE OUT", "VDD VSS IN OUT PRE"), "ports"),
])
def test_probe_refuses_a_netlist_it_cannot_split(change, reason):
    text = MADE_UP.replace(*change)
    with pytest.raises(RunError, match=reason):
        preamp.probe_cell(text)


def test_probe_refuses_pf_without_its_feedback():
    text = "\n".join(line for line in MADE_UP.splitlines() if not line.startswith(("XCF", "XMF", "XCPZ", "XMPZ")))
    with pytest.raises(RunError, match="no device on PF reaches IN or X"):
        preamp.probe_cell(text)


def test_cascodes_come_from_the_table():
    assert preamp.cascode_models(MADE_UP) == {"XMC": "sky130_fd_pr__pfet_01v8", "XMNC": "sky130_fd_pr__nfet_01v8"}
    with pytest.raises(RunError, match="no device XMC2"):
        preamp.cascode_models(MADE_UP, ["XMC", "XMC2"])
    with pytest.raises(RunError, match="XCF is not a sky130 MOS"):
        preamp.cascode_models(MADE_UP, ["XCF"])
    with pytest.raises(RunError, match="no cascode"):
        preamp.cascode_models(MADE_UP, [])


def test_an_unknown_device_line_fails():
    with pytest.raises(RunError, match="unparsed device line"):
        preamp.probe_cell(MADE_UP.replace("cload PF VSS 1p", "kcouple PF VSS 1p"))


# bad input

def test_bad_command_input_exits_2(tmp_path, capsys):
    assert preamp.main(["--jobs", "0"]) == 2
    assert preamp.main(["--netlist", str(tmp_path / "none.spice")]) == 2
    assert preamp.main(["--corners", "tt_99", "--out", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 3 and all(line.startswith("preamp: ") for line in err)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("argument, value", [("jobs", 0), ("models", "nokit"), ("corners", ["tt_99"]), ("corners", []),
                                             ("netlist", "none.spice"), ("limits", "none.toml")])
def test_bad_api_input_raises(tmp_path, argument, value):
    if argument in ("netlist", "limits"):
        value = tmp_path / value
    with pytest.raises(ValueError, match=argument):
        preamp.study(out=tmp_path / "out", **{argument: value})
    assert not (tmp_path / "out").exists()


def test_corners_come_from_the_limits():
    limits = tomllib.loads(preamp.LIMITS.read_text())
    assert [corner["name"] for corner in preamp.read_corners()] == [c["name"] for c in limits["corner"]]
    assert len(limits["corner"]) == 13


@pytest.mark.parametrize("printed, margin", [(449.6, 89.6), (88.4, 88.4), (-271.0, 89.0), (180.0, 180.0),
                                             (181.0, -179.0)])
def test_phase_margin_drops_whole_turns(printed, margin):
    assert preamp.wrapped(printed) == pytest.approx(margin)
