import cmath
import math
import re
import tomllib
from pathlib import Path

import pytest

from olaprimkit import tempco, units

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "blocks" / "csa" / "benches"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
CORNER = next(c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == "tt_27")
KELVIN = CORNER["temp"] + 273.15
ILEAK = units.parse(CORNER["params"]["ileak"])
PERIOD = 1 / units.parse(CORNER["params"]["frate"])
BOLTZMANN, ELECTRON = 1.380649e-23, 1.602177e-19

FIGURES = {
    "pulse": ["gain", "t_peak", "inl", "undershoot", "t_recover", "pre_min"],
    "rate": ["rate_shift"],
    "enc": ["enc", "noise_out", "enc_leakage", "enc_from", "enc_decade"],
    "step": ["pre_overshoot", "gain_dev"],
    "dc": ["idd", "vout", "pre_rest", "in_rest", "leak_shift"],
    "overload": ["t_overload"],
    "startup": ["t_start", "t_ready"],
}


def run_bench(folder, bench, cell_text, vdd=None, edit=None, **params):
    corner = {**CORNER, "params": {**CORNER["params"], **params}}
    if vdd is not None:
        corner["vdd"] = vdd
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(cell_text)
    deck = tempco.prepare(BENCHES / f"{bench}.sp", corner, cell, tempco.kit_models(), folder / "run", ROOT)
    if edit:
        text = deck.read_text()
        edited = edit(text)
        assert edited != text
        deck.write_text(edited)
    return tempco.simulate(deck)


# stand-in
TAU, R1 = 500e-9, 5e6
C1 = TAU / R1
SCALE, BASE, HOLD, DRAW = 1.5, 1.3, 0.8, 0.5e-3
REST, RF, CF = 1.38, 10e6, 200e-15
RRING, LRING, CRING = 1.2e3, 100e-6, 100e-12
# OUT's peak in volts per coulomb into IN
PEAK = SCALE / (C1 * math.e)

SUPPLY = CORNER["vdd"]
LAG_C = 1e-12
FLICKER_R, FLICKER_C = 1e6, 50e-9

# the divided front end holds IN with a finite gain, so a charge splits between cdet and the Miller capacitance
AMPLIFIER_GAIN, CFEEDBACK, GFEEDBACK = 99.0, 1e-12, 1e-9


def csa_cell(hold=HOLD, rest=REST, base=BASE, draw=DRAW, square=0.0, tail=0.0, tail_tau=20e-6, divided=False, tau=TAU,
             marks=(), flicker=0.0, high_pass=True, lag=0.0, drift=0.0, unsolvable=False):
    if divided:
        front = f"""vsense IN X dc 0
vreference REF VSS {hold}
eamplifier O VSS REF IN {AMPLIFIER_GAIN:g}
cfeedback X O {CFEEDBACK:g}
gfeedback X O X O {GFEEDBACK:g}"""
    else:
        front = f"""vsense IN H dc 0
vhold H VSS {hold}"""
    supply = f"idraw VDD VSS {draw:g}"
    # the tail starts at tail times OUT's peak and pulls OUT the other way
    back, after = "", ""
    if tail:
        back += f"""ftail VSS S vsense 1
rtail S VSS {tail_tau / C1:g} noisy=0
ctail S VSS {C1:g}
"""
        after += f" + {tail * SCALE / math.e:.9g} * v(S)"
    # a copy of VDD through a first-order lag, which OUT follows and the supply current scales with
    if lag:
        supply = f"""ecopy Y VSS VDD VSS 1
rlag Y W {lag / LAG_C:g} noisy=0
clag W VSS {LAG_C:g}
bdraw VDD VSS i = {draw:g} * v(W) / {SUPPLY}"""
        after += " - (v(Y) - v(W))"
    if drift:
        after += f" + {drift:g} * time"
    shaper = "r2 B L 1k noisy=0"
    # a diode at zero bias has no shot noise, and with af=0 its flicker noise is kf/f whatever its current
    if flicker:
        coupling = f"""ehigh G VSS P VSS 1
chigh G Q {FLICKER_C:g}
rhigh Q VSS {FLICKER_R:g} noisy=0""" if high_pass else "ehigh Q VSS P VSS 1"
        shaper = f"""vflicker D VSS 0
dflicker D VSS flicker
.model flicker d kf={flicker:g} af=0
fflicker VSS P vflicker 1
rflicker P VSS {FLICKER_R:g} noisy=0
{coupling}
einject BN B Q VSS 1
r2 BN L 1k noisy=0"""
    if marks:
        points = " ".join(f"{t:.9g} 0 {t + 1e-9:.9g} 1 {t + 2e-9:.9g} 0" for t in marks)
        back += f"""vmark K VSS pwl(0 0 {points})
rmark K VSS 1k noisy=0
"""
    # 1 mA + 1 mA/V^2 * V^2 = 0 has no real root
    if unsolvable:
        back += "bstuck U VSS i = 1m + 1m * v(U) * v(U)\n"
    shaped = f"({SCALE} * v(L))"
    return f""".subckt csa VDD VSS IN PRE OUT
{supply}
{front}
fshape VSS A vsense 1
r1 A VSS {tau / C1:g}
c1 A VSS {C1:g}
ebuffer B VSS A VSS 1
{shaper}
c2 L VSS {tau / 1e3:g}
fpre VSS F vsense 1
rf F VSS {RF:g} noisy=0
cf F VSS {CF:g}
ering R VSS F VSS 1
rring R M {RRING:g} noisy=0
lring M N {LRING:g}
cring N VSS {CRING:g}
bpre PRE VSS v = {rest} - v(N)
{back}bout OUT VSS v = {base} - {shaped} - {square} * {shaped} * {shaped}{after}
.ends csa
"""


# hand solutions
def centroids(*pairs):
    # a 2 ns triangle acts as an impulse at its middle; the error is of order (1 ns / TAU)^2
    return [(start + 1e-9, charge) for start, charge in pairs]


def out_depth(t, charges, tail=0.0, tail_tau=20e-6, tau=TAU):
    total = 0.0
    for centre, charge in charges:
        x = (t - centre) / tau
        if x > 0:
            total += charge * (x * math.exp(1 - x) - tail * math.exp(-(t - centre) / tail_tau))
    return PEAK * total


def ringing_poles():
    natural = 1 / math.sqrt(LRING * CRING)
    damping = RRING / 2 * math.sqrt(CRING / LRING)
    poles = [complex(-1 / (RF * CF), 0), complex(-damping * natural, natural * math.sqrt(1 - damping ** 2))]
    poles.append(poles[1].conjugate())
    residues = []
    for pole in poles:
        product = 1
        for other in poles:
            if other != pole:
                product *= pole - other
        residues.append(natural ** 2 / product)
    return damping, poles, residues


def pre_depth(t, charges):
    _, poles, residues = ringing_poles()
    total = 0.0
    for centre, charge in charges:
        if t > centre:
            total += charge / CF * sum(r * cmath.exp(p * (t - centre)) for p, r in zip(poles, residues)).real
    return total


def highest(function, low, high, step=10e-9):
    # coarse scan, then a golden-section search around the best point
    count = int(round((high - low) / step))
    best = max((low + k * step for k in range(count + 1)), key=function)
    a, b = max(low, best - step), min(high, best + step)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        a, b = (a, d) if function(c) > function(d) else (c, b)
    return (a + b) / 2, function((a + b) / 2)


def average(function, low, high, count=200):
    return sum(function(low + (high - low) * (k + 0.5) / count) for k in range(count)) / count


def crossing(function, low, high):
    rising = function(low) < 0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if (function(middle) < 0) == rising else (low, middle)
    return (low + high) / 2


def last_exit(function, low, high, step=10e-9):
    t = high
    while t > low and function(t) <= 0:
        t -= step
    return crossing(function, t, t + step)


# pulse.sp
PULSE_STARTS = [2e-6, 12e-6, 22e-6, 32e-6, 42e-6]
PULSE_FEMTOCOULOMBS = [1, 10, 50, 100, 150]
PULSE_CHARGES = centroids(*[(start, q * 1e-15) for start, q in zip(PULSE_STARTS, PULSE_FEMTOCOULOMBS)])


def pulse_hand(square=0.0, tail=0.0, tail_tau=20e-6):
    offset = SCALE * ILEAK * R1

    def depth(t):
        linear = out_depth(t, PULSE_CHARGES, tail, tail_tau)
        return linear + square * ((offset + linear) ** 2 - offset ** 2)

    amplitude = {}
    for start, q in zip(PULSE_STARTS, PULSE_FEMTOCOULOMBS):
        amplitude[q] = highest(depth, start, start + 3e-6)[1] - average(depth, start - 1e-6, start)
    slope = (amplitude[150] - amplitude[1]) / 149
    worst = max(abs(amplitude[q] - amplitude[1] - (q - 1) * slope) for q in (10, 50, 100))

    base = average(depth, 41e-6, 42e-6)
    above = highest(lambda t: base - depth(t), 44e-6, 72e-6)[1]
    when = highest(depth, 42e-6, 45e-6)[0]
    left = last_exit(lambda t: abs(depth(t) - base) - 0.01 * amplitude[150], when, 71.9e-6)
    pre_low = highest(lambda t: pre_depth(t, PULSE_CHARGES), 42e-6, 45e-6)[1]
    return {
        "gain": amplitude[10] / 10 * 1000,
        "t_peak": (highest(depth, 12e-6, 15e-6)[0] - 12e-6) * 1e9,
        "inl": 100 * worst / amplitude[150],
        "undershoot": max(0.0, 100 * above / amplitude[150]),
        "t_recover": (left - when) * 1e6,
        "pre_min": REST - ILEAK * RF - pre_low,
    }


def test_pulse_figures_of_a_linear_cr_rc(tmp_path):
    figures = run_bench(tmp_path, "pulse", csa_cell())

    # x exp(1 - x) = 0.01 past the peak
    x = crossing(lambda x: x * math.exp(1 - x) - 0.01, 1, 20)
    hand = {"gain": PEAK * 1e-15 * 1000, "t_peak": (TAU + 1e-9) * 1e9, "t_recover": (x - 1) * TAU * 1e6}
    pre_rest = REST - ILEAK * RF
    pre_drop = pre_rest - pulse_hand()["pre_min"]
    print(f"deck {figures}\nhand {hand}, PRE's drop {pre_drop:.5f} V")
    # ngspice restarts with a first-order step at each corner of a triangle, which adds about 0.4% to every charge
    assert figures["gain"][0] == pytest.approx(hand["gain"], rel=0.01)
    assert figures["t_peak"][0] == pytest.approx(hand["t_peak"], abs=0.5)
    assert figures["inl"][0] == pytest.approx(0, abs=0.01)
    assert figures["undershoot"] == [0.0]
    assert figures["t_recover"][0] == pytest.approx(hand["t_recover"], rel=0.005)
    assert pre_rest - figures["pre_min"][0] == pytest.approx(pre_drop, rel=0.01)


SQUARE = 0.1
PULSE_TAIL, PULSE_TAIL_TAU = 0.2, 2e-6


def test_pulse_figures_of_a_square_law_output(tmp_path):
    figures = run_bench(tmp_path, "pulse", csa_cell(square=SQUARE))

    hand = pulse_hand(square=SQUARE)
    print(f"deck {figures}\nhand {hand}")
    assert hand["inl"] > 1
    assert figures["gain"][0] == pytest.approx(hand["gain"], rel=0.01)
    assert figures["inl"][0] == pytest.approx(hand["inl"], abs=0.02)
    assert figures["undershoot"] == [0.0]


def test_pulse_figures_of_a_bipolar_tail(tmp_path):
    figures = run_bench(tmp_path, "pulse", csa_cell(tail=PULSE_TAIL, tail_tau=PULSE_TAIL_TAU))

    hand = pulse_hand(tail=PULSE_TAIL, tail_tau=PULSE_TAIL_TAU)
    print(f"deck {figures}\nhand {hand}")
    assert hand["undershoot"] > 1
    assert figures["gain"][0] == pytest.approx(hand["gain"], rel=0.01)
    assert figures["t_peak"][0] == pytest.approx(hand["t_peak"], abs=0.5)
    assert figures["undershoot"][0] == pytest.approx(hand["undershoot"], abs=0.05)
    assert figures["t_recover"][0] == pytest.approx(hand["t_recover"], rel=0.005)


# rate.sp and overload.sp
SLOW_TAIL, SLOW_TAIL_TAU = 0.02, 20e-6
OVERLOAD_TAIL, OVERLOAD_TAIL_TAU = 0.05, 5e-6


def test_rate_shift_of_a_slow_tail(tmp_path):
    linear = run_bench(tmp_path / "linear", "rate", csa_cell())
    tailed = run_bench(tmp_path / "tail", "rate", csa_cell(tail=SLOW_TAIL, tail_tau=SLOW_TAIL_TAU))

    # the tails of the nine earlier charges are still under the tenth peak
    ratio = math.exp(-PERIOD / SLOW_TAIL_TAU)
    own = SLOW_TAIL * math.exp(-TAU / SLOW_TAIL_TAU)
    piled = own * ratio * (1 - ratio ** 9) / (1 - ratio)
    hand = 100 * piled / (1 - own)
    print(f"rate_shift linear {linear['rate_shift']}, tail {tailed['rate_shift']} hand {hand:.4f}")
    assert linear["rate_shift"][0] == pytest.approx(0, abs=0.01)
    assert tailed["rate_shift"][0] == pytest.approx(hand, rel=0.01)


# after the 2 ns pulse of a mark, ngspice doubles its step up to the 20 ns maximum, which puts a sample 34.7 ns
# after the start of the mark and every 20 ns from there
GRID_OFFSET = 34.7e-9
RATE_TAU = 200e-9


def test_rate_shift_between_samples(tmp_path):
    peaks = [5e-6 + 1e-9 + RATE_TAU + k * 9 * PERIOD for k in range(2)]
    marks = (peaks[0] - 10e-9 - GRID_OFFSET, peaks[1] - GRID_OFFSET)
    cell = csa_cell(tau=RATE_TAU, tail=SLOW_TAIL, tail_tau=SLOW_TAIL_TAU, marks=marks)
    figures = run_bench(tmp_path, "rate", cell,
                        edit=lambda text: text.replace("0 20n\n", "0 20n\nwrdata samples.txt v(out)\n", 1))

    charges = centroids(*[(5e-6 + k * PERIOD, 50e-15) for k in range(10)])

    def depth(t):
        return out_depth(t, charges, SLOW_TAIL, SLOW_TAIL_TAU, RATE_TAU)

    amplitudes = [highest(depth, peak - 1e-6, peak + 2e-6, step=1e-9)[1] for peak in peaks]
    hand = 100 * (amplitudes[0] - amplitudes[1]) / amplitudes[0]

    lines = (tmp_path / "run" / "samples.txt").read_text().splitlines()
    samples = [[float(word) for word in line.split()] for line in lines]
    base = [value for t, value in samples if 3e-6 <= t <= 5e-6]
    base = sum(base) / len(base)
    sampled = [base - min(value for t, value in samples if peak - 1e-6 <= t <= peak + 2e-6) for peak in peaks]
    plain = 100 * (sampled[0] - sampled[1]) / sampled[0]
    print(f"rate_shift {figures['rate_shift']}, sampled minimum {plain:.4f}, hand {hand:.4f}")
    # the first peak falls midway between two samples and the tenth on one
    assert abs(plain - hand) > 0.05
    assert figures["rate_shift"][0] == pytest.approx(hand, abs=0.02)


def overload_hand(tail=0.0, tail_tau=20e-6):
    starts = [15e-6 + 5e-6 * k for k in range(20)]
    charges = centroids((2e-6, 10e-15), (10e-6, 1e-12), *[(start, 10e-15) for start in starts])

    def depth(t):
        return out_depth(t, charges, tail, tail_tau)

    reference = highest(depth, 2e-6, 5e-6)[1] - average(depth, 1e-6, 2e-6)
    recovered, errors = 100.0, []
    for start in starts:
        error = abs((highest(depth, start, start + 3e-6)[1] - depth(start - 10e-9)) / reference - 1)
        errors.append(error)
        if error > 0.02:
            recovered = 100.0
        elif recovered == 100.0:
            recovered = (start - 10e-6) * 1e6
    return recovered, errors


@pytest.mark.parametrize("tail", [0.0, OVERLOAD_TAIL], ids=["linear", "tail"])
def test_overload_recovery(tmp_path, tail):
    figures = run_bench(tmp_path, "overload", csa_cell(tail=tail, tail_tau=OVERLOAD_TAIL_TAU))

    hand, errors = overload_hand(tail, OVERLOAD_TAIL_TAU)
    print(f"t_overload {figures['t_overload']} hand {hand}; probe errors {[round(e, 4) for e in errors[:6]]}")
    assert figures["t_overload"] == pytest.approx([hand])


# enc.sp
FLICKER_KF = 4e-21


def enc_hand(start, flicker=0.0, high_pass=True):
    """ENC from start to 1 GHz, and the share of it in percent that the lowest decade adds."""
    # R1's noise current enters node A one to one with the current into IN, so it is already referred to IN
    white = 4 * BOLTZMANN * KELVIN / R1 + 2 * ELECTRON * ILEAK
    pole = 1 / (2 * math.pi * TAU)
    corner = 1 / (2 * math.pi * FLICKER_R * FLICKER_C)
    power = (SCALE * FLICKER_R) ** 2 * flicker

    def white_part(f):
        u = f / pole
        return (SCALE * R1) ** 2 * white * pole / 2 * (u / (1 + u * u) + math.atan(u))

    def flicker_part(f):
        if high_pass:
            ratio = (corner ** 2 + f * f) / (pole ** 2 + f * f)
            return power * pole ** 2 / (pole ** 2 - corner ** 2) / 2 * math.log(ratio)
        return power / 2 * math.log(f * f / (pole ** 2 + f * f))

    def band(a, b):
        return white_part(b) - white_part(a) + flicker_part(b) - flicker_part(a)

    total = band(start, 1e9)
    share = 100 * (1 - math.sqrt(1 - band(start, 10 * start) / total))
    return math.sqrt(total) / (PEAK * ELECTRON), share


def test_enc_of_a_resistor_and_the_leakage(tmp_path):
    figures = run_bench(tmp_path, "enc", csa_cell())

    thermal, shot = 4 * BOLTZMANN * KELVIN / R1, 2 * ELECTRON * ILEAK

    def enc(density):
        return math.sqrt(math.e ** 2 / 8 * density * TAU) / ELECTRON

    noise_out = SCALE * R1 * math.sqrt((thermal + shot) / (8 * TAU)) * 1e6
    _, share = enc_hand(1)
    print(f"deck {figures}; enc {enc(thermal + shot):.2f}, of the leakage {enc(shot):.2f}, "
          f"of R1 alone {enc(thermal):.2f}, noise_out {noise_out:.3f}, lowest decade {share:.5f}%")
    assert figures["enc"][0] == pytest.approx(enc(thermal + shot), rel=0.01)
    assert figures["enc_leakage"][0] == pytest.approx(enc(shot), rel=0.01)
    assert figures["noise_out"][0] == pytest.approx(noise_out, rel=0.01)
    assert figures["enc_from"] == [1.0]
    assert figures["enc_decade"][0] == pytest.approx(share, rel=0.02)


def test_enc_starts_below_a_flicker_corner(tmp_path):
    figures = run_bench(tmp_path, "enc", csa_cell(flicker=FLICKER_KF))

    hands = {start: enc_hand(start, FLICKER_KF) for start in (1, 0.1)}
    print(f"deck {figures}; hand {hands}")
    assert hands[1][1] > 1 > hands[0.1][1]
    assert figures["enc_from"] == [0.1]
    assert figures["enc"][0] == pytest.approx(hands[0.1][0], rel=0.01)
    assert figures["enc_decade"][0] == pytest.approx(hands[0.1][1], rel=0.02)


def test_enc_without_a_flicker_corner_fails(tmp_path):
    share = enc_hand(1e-3, FLICKER_KF, high_pass=False)[1]
    assert share > 1
    with pytest.raises(tempco.RunError, match="exited with 1"):
        run_bench(tmp_path, "enc", csa_cell(flicker=FLICKER_KF, high_pass=False))
    output = (tmp_path / "run" / "run.txt").read_text()
    assert "error: the lowest decade still adds 1% or more of ENC from 1 mHz" in output
    assert "enc = " not in output


def test_enc_lowest_decade_of_the_circuit(tmp_path):
    netlist = tempco.generic_resistors((ROOT / "blocks" / "csa" / "csa.spice").read_text())
    figures = run_bench(tmp_path, "enc", netlist)

    print(f"deck {figures}")
    assert len(figures["enc_decade"]) == 1
    assert 0 <= figures["enc_decade"][0] < 1


# step.sp
def division(cdet):
    miller = (1 + AMPLIFIER_GAIN) * CFEEDBACK
    return miller / (cdet + miller)


def pre_overshoot_hand():
    damping, poles, residues = ringing_poles()

    def response(t):
        return sum(r * cmath.exp(p * t) for p, r in zip(poles, residues)).real

    # the ringing has died out 2 us after the charge, so the deck's fit recovers the slow exponential exactly
    assert abs(sum(r * cmath.exp(p * 2e-6) for p, r in zip(poles[1:], residues[1:]))) < 1e-4
    when, extreme = highest(response, 0, 2e-6, step=1e-9)
    settled = (residues[0] * cmath.exp(poles[0] * when)).real
    textbook = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    return 100 * (extreme / settled - 1), textbook


@pytest.mark.parametrize("cdet", ["5p", "20p"])
def test_step_figures_of_a_charge_divider(tmp_path, cdet):
    figures = run_bench(tmp_path, "step", csa_cell(divided=True), cdet=cdet)

    gain_dev = 100 * (division(units.parse(cdet)) / division(10e-12) - 1)
    overshoot, textbook = pre_overshoot_hand()
    print(f"gain_dev {figures['gain_dev']} hand {gain_dev:.4f}; pre_overshoot {figures['pre_overshoot']} "
          f"hand {overshoot:.4f}, second order alone {textbook:.4f}")
    assert figures["gain_dev"][0] == pytest.approx(gain_dev, abs=0.02)
    assert figures["pre_overshoot"][0] == pytest.approx(overshoot, abs=0.2)


# dc.sp
def test_dc_figures(tmp_path):
    figures = run_bench(tmp_path, "dc", csa_cell())

    shift = SCALE * ILEAK * R1
    hand = {"idd": DRAW * 1e3, "vout": (BASE - shift) * 1e3, "pre_rest": REST - ILEAK * RF, "in_rest": HOLD,
            "leak_shift": shift * 1e3}
    print(f"deck {figures}, hand {hand}")
    for name, value in hand.items():
        assert figures[name][0] == pytest.approx(value, rel=1e-4)


# startup.sp
LAG = 20e-6
RAMPS = [1e-6, 1e-3]
WINDOW = 150


def startup_hand(ramp, lag=LAG):
    """t_start and t_ready in us after a linear ramp of ramp seconds, for a first-order lag of the supply."""
    behind = SUPPLY / ramp * lag * (1 - math.exp(-ramp / lag))

    def after(level):
        return max(0.0, lag * math.log(behind / level)) * 1e6

    return after(0.1 * SUPPLY), after(5e-3)


def test_startup_of_a_lagging_supply(tmp_path):
    figures = run_bench(tmp_path, "startup", csa_cell(lag=LAG))

    hand = [startup_hand(ramp) for ramp in RAMPS]
    print(f"deck {figures}, hand {hand}")
    assert hand[0][1] > 100
    assert figures["t_start"] == pytest.approx([start for start, _ in hand], rel=1e-3)
    assert figures["t_ready"] == pytest.approx([ready for _, ready in hand], rel=1e-3)


def test_startup_that_never_settles(tmp_path):
    # OUT drifts by 1 mV/us from time 0, so it is far outside the band at the end of either window
    figures = run_bench(tmp_path, "startup", csa_cell(lag=LAG, drift=1e3))

    print(f"deck {figures}")
    assert figures["t_start"] == pytest.approx([startup_hand(ramp)[0] for ramp in RAMPS], rel=1e-3)
    assert figures["t_ready"] == [WINDOW, WINDOW]


# failures
@pytest.mark.parametrize("bench", FIGURES)
def test_garbled_output_fails(bench):
    for name in FIGURES[bench]:
        for line in (f"{name} = 5.5.1", f"{name} = nan", f"{name} = -inf", f"Error: no such vector {name}"):
            with pytest.raises(tempco.RunError):
                tempco.parse(f"No. of Data Rows : 7290\n{line}\n")
        assert name not in tempco.parse(f"{name} =\n")


@pytest.mark.parametrize("bench", FIGURES)
def test_missing_print_line_fails(tmp_path, bench):
    benches = tmp_path / "benches"
    benches.mkdir()
    text = (BENCHES / f"{bench}.sp").read_text()
    stripped = "\n".join(line for line in text.splitlines() if not re.match(r"\s*print\b", line))
    assert stripped != text
    (benches / f"{bench}.sp").write_text(stripped + "\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(csa_cell(lag=LAG) if bench == "startup" else csa_cell())

    rows, results = tempco.run(cell, LIMITS, benches, [bench], tmp_path / "out", corners=["tt_27"], root=ROOT)

    (_, _, figures, error), = results
    assert error is None and figures == {}
    assert {row.figure for row in rows} <= set(FIGURES[bench])
    for row in rows:
        assert not row.met
        assert row.failures == [f"tt_27: {row.figure} was not printed"]


VIOLATIONS = [
    ("pulse", "in_low", {"hold": 0.3, "rest": 0.9}),
    ("rate", "pre_high", {"rest": 1.7}),
    ("enc", "out_high", {"base": 1.8}),
    ("step", "out_low", {"base": 0.4}),
    ("dc", "idd_high", {"draw": 2.5e-3}),
    ("overload", "idd_reversed", {"draw": -0.1e-3}),
    ("startup", "out_low", {"base": 0.4, "lag": LAG}),
]


@pytest.mark.parametrize("bench, violation", [(bench, cell) for bench, _, cell in VIOLATIONS],
                         ids=[f"{bench}-{name}" for bench, name, _ in VIOLATIONS])
def test_operating_point_out_of_range_fails(tmp_path, bench, violation):
    with pytest.raises(tempco.RunError, match="exited with 1"):
        run_bench(tmp_path, bench, csa_cell(**violation))
    assert "no operating point with the ports in range" in (tmp_path / "run" / "run.txt").read_text()


# the port window at 1.8 V: IN 0.36 to 1.26 V, PRE - IN 0.27 to 0.81 V, OUT 0.45 to 1.71 V, 0 to 2 mA
def port_cell(v_in=0.8, pre_in=0.6, out=1.3, idd=0.5e-3, **options):
    return csa_cell(hold=v_in, rest=v_in + pre_in, base=out, draw=idd, **options)


# with no leakage PRE and OUT rest at the cell's own levels in both of the dc bench's operating points
def run_dc(folder, cell, vdd=None):
    return run_bench(folder, "dc", cell, vdd=vdd, ileak="0")


PAST_EDGES = [
    ("in_low", {"v_in": 0.358}, None),
    ("in_high", {"v_in": 1.262}, None),
    ("pre_in_low", {"pre_in": 0.268}, None),
    ("pre_in_high", {"pre_in": 0.812}, None),
    ("out_low", {"out": 0.448}, None),
    ("out_high", {"out": 1.712}, None),
    ("idd_low", {"idd": -2e-6}, None),
    ("idd_high", {"idd": 2.002e-3}, None),
    ("out_high_at_1.98", {"out": 1.883}, 1.98),
]


@pytest.mark.parametrize("ports, vdd", [(ports, vdd) for _, ports, vdd in PAST_EDGES],
                         ids=[name for name, _, _ in PAST_EDGES])
def test_just_past_the_port_window_fails(tmp_path, ports, vdd):
    with pytest.raises(tempco.RunError, match="exited with 1"):
        run_dc(tmp_path, port_cell(**ports), vdd)
    assert "no operating point with the ports in range" in (tmp_path / "run" / "run.txt").read_text()


@pytest.mark.parametrize("ports", [{"v_in": 0.362, "pre_in": 0.272, "out": 0.452, "idd": 2e-6},
                                   {"v_in": 1.258, "pre_in": 0.808, "out": 1.708, "idd": 1.998e-3}],
                         ids=["low", "high"])
def test_just_inside_the_port_window_runs(tmp_path, ports):
    figures = run_dc(tmp_path, port_cell(**ports))

    assert figures["in_rest"][0] == pytest.approx(ports["v_in"], abs=1e-6)
    assert figures["pre_rest"][0] - figures["in_rest"][0] == pytest.approx(ports["pre_in"], abs=1e-6)
    assert figures["vout"][0] == pytest.approx(ports["out"] * 1e3, abs=1e-3)
    assert figures["idd"][0] == pytest.approx(ports["idd"] * 1e3, abs=1e-6)


# each port between the window's edges at 1.8 and at 1.98 V (IN 0.396 to 1.386 V, PRE - IN 0.297 to 0.891 V,
# OUT 0.495 to 1.881 V, 0 to 2.2 mA), so exactly one of the two supplies accepts it
BETWEEN = [
    ("in_high", {"v_in": 1.3}, 1.98),
    ("pre_in_high", {"pre_in": 0.85}, 1.98),
    ("out_high", {"out": 1.8}, 1.98),
    ("idd_high", {"idd": 2.1e-3}, 1.98),
    ("in_low", {"v_in": 0.38}, 1.8),
    ("pre_in_low", {"pre_in": 0.285}, 1.8),
    ("out_low", {"out": 0.47}, 1.8),
]


@pytest.mark.parametrize("ports, accepted", [(ports, vdd) for _, ports, vdd in BETWEEN],
                         ids=[name for name, _, _ in BETWEEN])
def test_port_window_follows_vdd(tmp_path, ports, accepted):
    refused = 1.8 if accepted == 1.98 else 1.98
    figures = run_dc(tmp_path / "accepted", port_cell(**ports), accepted)
    with pytest.raises(tempco.RunError, match="exited with 1"):
        run_dc(tmp_path / "refused", port_cell(**ports), refused)

    assert figures["idd"][0] == pytest.approx(ports.get("idd", 0.5e-3) * 1e3, abs=1e-6)
    assert "no operating point with the ports in range" in (tmp_path / "refused" / "run" / "run.txt").read_text()


@pytest.mark.parametrize("bench", ["dc", "startup"])
def test_failed_operating_point_fails(tmp_path, bench):
    with pytest.raises(tempco.RunError, match="exited with 1"):
        run_bench(tmp_path, bench, port_cell(lag=LAG, unsolvable=True))
    output = (tmp_path / "run" / "run.txt").read_text()
    assert "op simulation(s) aborted" in output
    assert "no operating point with the ports in range" in output
