import cmath
import math
import tomllib
from pathlib import Path

import pytest

from olaprimkit import tempco, units

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "blocks" / "tia" / "benches"
CORNER = next(c for c in tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())["corner"]
              if c["name"] == "tt_27")
VDD = CORNER["vdd"]
C0 = units.parse(CORNER["params"]["c0"])
CL = units.parse(CORNER["params"]["cl"])


def run_bench(folder, bench, cell_text):
    cell = folder / "cell.spice"
    cell.write_text(cell_text)
    deck = tempco.prepare(BENCHES / f"{bench}.sp", CORNER, cell, tempco.kit_models(), folder / "run", ROOT)
    return tempco.simulate(deck)


def decibels(value):
    return 20 * math.log10(abs(value))


# loop stand-in
R2, ROUT, GAIN, REST, POLE_TAU = 20e3, 100.0, 100.0, 0.22, 1e3 * 15.9155e-9


def loop_cell(center, swing):
    # the amplifier's slope falls as its output leaves center, so the loop gain follows the DC level
    return f""".subckt tia VDD VSS IN OUT FB
r2 FB IN {R2:g}
bgain A VSS v = {center} + {swing} * tanh(-{GAIN:g} * (v(IN, VSS) - {REST}) / {swing})
rpole A P 1k
cpole P VSS 15.9155n
eout B VSS P VSS 1
rout B OUT {ROUT:g}
.ends tia
"""


def amplifier(v_in, center, swing):
    level = math.tanh(-GAIN * (v_in - REST) / swing)
    return center + swing * level, GAIN * (1 - level * level)


def input_level(drawn, center, swing):
    # the drawn current leaves the amplifier through ROUT and R2 into IN
    low, high = -1.0, VDD + 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if amplifier(middle, center, swing)[0] - middle - drawn * (R2 + ROUT) > 0:
            low = middle
        else:
            high = middle
    return low


def loop_gain(frequency, slope):
    s = 2j * math.pi * frequency
    z_load = 1 / (s * CL + 1 / (R2 + 1 / (s * C0)))
    v_out = slope / (1 + s * POLE_TAU) * z_load / (z_load + ROUT)
    return v_out / (1 + s * R2 * C0)


def transimpedance(frequency, slope):
    # nodes IN and OUT with 1 A drawn out of IN
    s = 2j * math.pi * frequency
    drive = slope / (1 + s * POLE_TAU) / ROUT
    determinant = (1 / R2 + s * C0) * (1 / ROUT + s * CL + 1 / R2) + (drive - 1 / R2) / R2
    return abs((drive - 1 / R2) / determinant)


def phase_margin(slope):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, slope)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop_gain(low, slope)))


@pytest.mark.parametrize("center, swing, sign", [(0.22, 1.0, 1), (0.55, 0.6, -1)], ids=["falls", "rises"])
def test_gain_drop_against_a_level_dependent_loop(tmp_path, center, swing, sign):
    figures = run_bench(tmp_path, "loop", loop_cell(center, swing))

    quiet_slope = amplifier(input_level(0, center, swing), center, swing)[1]
    full_scale = 0.5 / transimpedance(100e3, quiet_slope)
    loaded_slope = amplifier(input_level(full_scale, center, swing), center, swing)[1]
    dc_gain = decibels(loop_gain(1e3, quiet_slope))
    drop = dc_gain - decibels(loop_gain(1e3, loaded_slope))
    margin = phase_margin(quiet_slope)
    print(f"slopes {quiet_slope:.2f} / {loaded_slope:.2f}, full scale {full_scale * 1e6:.3f} uA; "
          f"dc_gain {figures['dc_gain'][0]:.3f} hand {dc_gain:.3f}, gain_drop {figures['gain_drop'][0]:.3f} "
          f"hand {drop:.3f}, pm {figures['pm'][0]:.2f} hand {margin:.2f}")
    assert sign * drop > 1.5
    assert figures["dc_gain"][0] == pytest.approx(dc_gain, abs=0.05)
    assert figures["pm"][0] == pytest.approx(margin, abs=1.0)
    assert figures["gain_drop"][0] == pytest.approx(drop, abs=0.3)
    assert sign * figures["gain_drop"][0] > 0


# startup stand-ins
DRAW, DELAY_CAPACITANCE = 1e-3, 1e-9
RAMPS = [1e-6, 1e-3]
WINDOW = 20e-6

DELAY_CELL = """.subckt tia VDD VSS IN OUT FB
efollow A VSS VDD VSS 1
rdelay A N {resistance}
cdelay N VSS {capacitance}
gdraw VDD VSS N VSS {draw}
rin IN VSS 10k
rout OUT VSS 10k
.ends tia
"""

# a bistable bias: dead at 0 V, live once L passes 0.45 V, where the drive outgrows the 1k load
LATCH_CELL = """.subckt tia VDD VSS IN OUT FB
blatch VDD L i = min(max(3m * (v(L, VSS) - 0.3), 0), {draw} * v(VDD, VSS))
rlatch L VSS 1k
clatch L VSS 1p
rin IN VSS 10k
rout OUT VSS 10k
.ends tia
.nodeset v(xdut.l)=1.8
"""


def delayed_start(ramp, tau):
    # N lags the ramp by tau (1 - exp(-ramp / tau)) at its end and then decays onto VDD
    lag = VDD / ramp * tau * (1 - math.exp(-ramp / tau))
    threshold = 0.1 * VDD
    if lag <= threshold:
        return 0.0
    late = tau * math.log(lag / threshold)
    return late * 1e6 if late < WINDOW - 0.5e-6 else WINDOW * 1e6


@pytest.mark.parametrize("tau", [3e-6, 110e-6], ids=["fast", "slow"])
def test_start_time_of_a_delayed_supply_current(tmp_path, tau):
    cell = DELAY_CELL.format(resistance=f"{tau / DELAY_CAPACITANCE:g}", capacitance=DELAY_CAPACITANCE, draw=DRAW)
    figures = run_bench(tmp_path, "startup", cell)

    hand = [delayed_start(ramp, tau) for ramp in RAMPS]
    print(f"idd_live {figures['idd_live']}, t_start {figures['t_start']} us, hand {hand}")
    assert figures["idd_live"][0] == pytest.approx(DRAW * VDD * 1e3, rel=1e-3)
    assert len(figures["t_start"]) == len(RAMPS)
    for simulated, expected in zip(figures["t_start"], hand):
        if expected in (0.0, WINDOW * 1e6):
            assert simulated == expected
        else:
            assert simulated == pytest.approx(expected, rel=0.05)


def test_start_time_of_a_latch_that_stays_dead(tmp_path):
    # op starts from the nodeset and stays live; tran uic skips op, so the latch starts dead and stays so
    figures = run_bench(tmp_path, "startup", LATCH_CELL.format(draw=DRAW))

    print(f"idd_live {figures['idd_live']}, t_start {figures['t_start']} us")
    assert figures["idd_live"][0] == pytest.approx(DRAW * VDD * 1e3, rel=1e-3)
    assert figures["t_start"] == [WINDOW * 1e6] * len(RAMPS)


# tran stand-in
SENSE, INDUCTANCE, CAPACITANCE = 10e3, 100e-6, 10e-12

# the damping resistor follows the input level, so the two edges ring differently and a swap shows.
# both values keep the last band exit on a ringing peak well above the band; near 3.0k and 3.7k that peak
# barely clears it and the hand value would jump by half a period
RISE_DAMP, FALL_DAMP = 3.2e3, 3.8e3
EDGE = 1e-9

SECOND_ORDER_CELL = f""".subckt tia VDD VSS IN OUT FB
vsense VSS IN dc 0
hsense S VSS vsense {SENSE:g}
bdamp S M i = v(S, M) / ({FALL_DAMP:g} + {RISE_DAMP - FALL_DAMP:g} * v(S, VSS) / 0.2)
ldamp M P {INDUCTANCE:g}
cdamp P VSS {CAPACITANCE:g}
bout OUT VSS v = 0.2 + v(P, VSS)
.ends tia
"""


def second_order(damp):
    natural = 1 / math.sqrt(INDUCTANCE * CAPACITANCE)
    damping = damp / 2 * math.sqrt(CAPACITANCE / INDUCTANCE)
    return natural, damping


def settling_time(damp, band=1e-3):
    # the deck's 1 ns edge averages the step response over 1 ns, which scales the ringing by (1 - exp(-pT)) / pT
    natural, damping = second_order(damp)
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping * damping)
    pole = complex(-decay, ringing)
    weight = complex(1, -decay / ringing) * (1 - cmath.exp(-pole * EDGE)) / (pole * EDGE)

    def error(t):
        return abs((weight * cmath.exp(pole * t)).real)

    last = math.log(abs(weight) / band) / decay
    step = math.pi / ringing / 1000
    while error(last) < band:
        last -= step
    low, high = last, last + step
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > band else (low, middle)
    return low


def test_overshoot_and_settling_of_a_second_order_response(tmp_path):
    figures = run_bench(tmp_path, "tran", SECOND_ORDER_CELL)

    overshoot, settle_ns = [], []
    for damp in (RISE_DAMP, FALL_DAMP):
        damping = second_order(damp)[1]
        overshoot.append(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping * damping)))
        settle_ns.append(settling_time(damp) * 1e9)
    print(f"overshoot {figures['overshoot']} hand {overshoot}; settle_0p1 {figures['settle_0p1']} hand {settle_ns}")
    assert all(9 < value < 20 for value in overshoot)
    assert figures["overshoot"] == pytest.approx(overshoot, abs=0.5)
    assert figures["settle_0p1"] == pytest.approx(settle_ns, rel=0.03)
