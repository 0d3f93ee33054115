import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from olaprimkit import sizing, tempco
from test_tempco import hand_kohm

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "blocks" / "tia" / "benches"
CORNERS = {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())["corner"]}

# a stand-in cell: a plain resistor from IN to VSS, its voltage copied to OUT by a noiseless source
PLAIN_CELL = """.subckt tia VDD VSS IN OUT FB
rplain IN VSS 19.35k
ecopy OUT VSS IN VSS 1
.ends tia
"""


@pytest.mark.parametrize("corner", ["tt_27", "ss_85"])
def test_added_noise_term_matches_a_plain_resistor(tmp_path, corner):
    """The noise deck's added 4kT/R2 against ngspice's own noise of a plain resistor of that value."""
    cell = tmp_path / "cell.spice"
    cell.write_text(PLAIN_CELL)
    deck = tempco.prepare(BENCHES / "noise.sp", CORNERS[corner], cell, tempco.kit_models(), tmp_path / "run", ROOT)
    figures = tempco.simulate(deck)
    simulated, added = figures["in_amplifier"][0], figures["in_r2"][0]
    kelvin = CORNERS[corner]["temp"] + 273.15
    hand = math.sqrt(4 * 1.380649e-23 * kelvin / 19.35e3) * 1e12
    assert simulated == pytest.approx(hand, rel=0.005)
    # the added term takes R2 from |Zt| at 100 kHz, where C0 lowers it by 0.7%
    assert added == pytest.approx(simulated, rel=0.01)
    assert figures["in_1meg"][0] == pytest.approx(math.sqrt(2) * simulated, rel=0.01)


def signoff_figures(bench):
    done = subprocess.run(["signoff", "sim", "signoff/tia.toml", bench, "--corner", "tt_27", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    line = next(l for l in done.stdout.splitlines() if l.startswith(f"{bench} tt_27:"))
    figures = {}
    for name, value in re.findall(r"(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)", line):
        figures[name] = [float(v) for v in value.split("..")]
    return figures


def test_two_pole_model_agrees_with_the_transient():
    """w_co and k1 from the loop bench, settling by Eq. (1), against the tran bench at tt_27.

    The tolerance is 20%: a factor of 2 in w_co or the wrong edge would fall outside it.
    """
    loop = signoff_figures("loop")
    tran = signoff_figures("tran")
    w_cross = 2 * math.pi * loop["f_cross"][0] * 1e6
    margin = math.radians(loop["pm"][0])
    # T(s) = w_co w_p / (s (s + w_p)): PM = 90 deg - atan(w_c / w_p), and |T(j w_c)| = 1
    w_p = w_cross / math.tan(math.pi / 2 - margin)
    w_co = w_cross * math.hypot(w_cross, w_p) / w_p
    k1 = w_p / w_co
    model_ns = sizing.settling_time(w_co, k1, 1e-3) * 1e9
    settled_ns = max(tran["settle_0p1"])
    print(f"w_co = {w_co:.4g} rad/s, k1 = {k1:.3g}, model {model_ns:.1f} ns, tran {settled_ns:.1f} ns")
    assert model_ns == pytest.approx(settled_ns, rel=0.20)


def test_schematic_is_typed_out_by_its_script(tmp_path):
    out = tmp_path / "tia.sch"
    done = subprocess.run([sys.executable, str(ROOT / "blocks" / "tia" / "draw_schematic.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == (ROOT / "blocks" / "tia" / "tia.sch").read_bytes()


def hand_margin(gain, low, high):
    """Unity-gain frequency and phase margin of a loop gain given as a function of frequency, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(math.atan2(gain(low).imag, gain(low).real))


# a stand-in loop: R2 from FB to IN with C0, an inverting gain of 100 with one pole at 10 kHz, 100 Ohm out
LOOP_CELL = """.subckt tia VDD VSS IN OUT FB
r2 FB IN 20k
egain A VSS IN VSS -100
rpole A P 1k
cpole P VSS 15.9155n
eout B VSS P VSS 1
rout B OUT 100
.ends tia
"""


def test_loop_bench_against_a_known_loop(tmp_path):
    """The Tian probe's phase margin against the loop gain of the stand-in, solved by hand."""
    cell = tmp_path / "cell.spice"
    cell.write_text(LOOP_CELL)
    deck = tempco.prepare(BENCHES / "loop.sp", CORNERS["tt_27"], cell, tempco.kit_models(), tmp_path / "run", ROOT)
    figures = tempco.simulate(deck)

    c0, cl, r2, rout = 10e-12, 2e-12, 20e3, 100.0

    def gain(f):
        s = 2j * math.pi * f
        amplifier = -100 / (1 + s * 1e3 * 15.9155e-9)
        # OUT drives CL and R2 into C0; IN sees R2 from OUT
        z_load = 1 / (s * cl + 1 / (r2 + 1 / (s * c0)))
        v_out = amplifier * z_load / (z_load + rout)
        return -v_out * (1 / (s * c0)) / (r2 + 1 / (s * c0))

    crossing, margin = hand_margin(gain, 1e3, 1e9)
    print(f"pm = {figures['pm'][0]:.2f}, hand {margin:.2f}, f_cross {figures['f_cross'][0]:.4g} MHz, hand {crossing / 1e6:.4g}")
    assert figures["f_cross"][0] == pytest.approx(crossing / 1e6, rel=0.02)
    assert figures["pm"][0] == pytest.approx(margin, abs=1.0)


def test_own_run_swing_is_istep_times_r2(tmp_path):
    """The dc bench's swing against istep times the ac bench's transimpedance, in the own libs.tech/ngspice run."""
    rows, results = tempco.run(ROOT / "blocks" / "tia" / "tia.spice", ROOT / "signoff" / "tia.limits.toml",
                               BENCHES, ["ac", "dc"], tmp_path, corners=["tt_m40"])
    figures = {bench: found for _, bench, found, error in results if not error}
    assert set(figures) == {"ac", "dc"}
    r2_kohm = figures["ac"]["zt_100k"][0]
    # the kit's resistor at tt and -40 C with its temperature coefficient: two strings of four 1.41/6.52 um segments
    assert r2_kohm == pytest.approx(2 * hand_kohm(-40, 1.41, 6.52), rel=0.01)
    assert figures["dc"]["swing"][0] == pytest.approx(20e-6 * r2_kohm * 1e3 * 1e3, rel=0.01)
