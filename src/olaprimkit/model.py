"""Parameters of the TIA's Verilog-A model, fitted to the figures of one signoff run at tt_27.

The model is the paper's structure in small signal: an integrating amplifier A1 of DC gain a0 and unity-gain
frequency f1 on IN, the local capacitor Cfb from its output Y to IN, a follower of output resistance rout from Y
to OUT, and R2 from FB to IN.  With FB tied to OUT and the bench's C0 and CL outside, R2, f1, Cfb, a0 and rout
are solved so that the model prints the run's transimpedance at 100 kHz, loop crossover, phase margin and 1 kHz
loop gain, and closed-loop output impedance at 1 MHz.
"""

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNER = "tt_27"
C0 = 10e-12
CL = 2e-12
BOLTZMANN = 1.380649e-23

# bench, printed name, and the name the fit uses; the first value printed is taken
FIGURES = [
    ("ac", "zt_100k", "zt_100k"),
    ("ac", "zout_1meg", "zout_1meg"),
    ("loop", "f_cross", "f_cross"),
    ("loop", "pm", "pm"),
    ("loop", "dc_gain", "dc_gain"),
    ("noise", "in_amplifier", "in_amplifier"),
    ("dc", "idd", "idd"),
    ("dc", "vout", "vout"),
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    r2: float
    f1: float
    cfb: float
    a0: float
    rout: float
    vq: float = 0.0
    in_amp: float = 0.0
    idd: float = 0.0

    FITTED = ("r2", "f1", "cfb", "a0", "rout")


def read_run(run, corner=CORNER):
    """The fit's figures from the run logs of RUN/spec/BENCH/CORNER/run.log."""
    figures = {}
    for bench, printed, name in FIGURES:
        log = Path(run) / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise ModelError(f"run: {log} is missing")
        match = re.search(rf"^{printed}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
        if not match:
            raise ModelError(f"run: {log} prints no {printed}")
        if not re.fullmatch(NUMBER, match.group(1)):
            raise ModelError(f"run: {printed} in {log} is no number ({match.group(1)})")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise ModelError(f"run: {printed} in {log} is not finite")
        figures[name] = value
    return figures


def gain(p, f):
    """A1's gain, a0 with its pole at f1 / a0."""
    return p.a0 / (1 + 1j * f * p.a0 / p.f1)


def nodes(p, f, c0=C0, cl=CL, probe_volts=0, probe_amps=0, drawn=0, into_out=0):
    """OUT, FB, IN and the probe's current, with the loop bench's probe between OUT and FB.

    The probe is a voltage source from OUT to FB and a current injected into FB; with both at zero FB is
    tied to OUT, as in every other bench.  drawn is the current drawn out of IN, into_out a current into OUT.
    """
    s = 2j * math.pi * f
    a = gain(p, f)
    g, big_g, yl, yf, y0 = 1 / p.rout, 1 / p.r2, s * cl, s * p.cfb, s * c0
    matrix = [
        [g + yl, 0, g * a, 1],
        [0, big_g, -big_g, -1],
        [0, -big_g, big_g + yf * (1 + a) + y0, 0],
        [1, -1, 0, 0],
    ]
    return solve(matrix, [into_out, probe_amps, -drawn, probe_volts])


def loop_gain(p, f, c0=C0, cl=CL):
    """The R2 loop's gain by the loop bench's double injection, with the local Cfb loop closed."""
    out, fb, _, _ = nodes(p, f, c0, cl, probe_volts=1)
    tv = -out / fb
    _, _, _, current = nodes(p, f, c0, cl, probe_amps=1)
    ti = -current / (current + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def closed_loop(p, f, c0=C0, cl=CL):
    """(Zt, Zout): OUT for a current drawn out of IN, and for a current into OUT, FB tied to OUT."""
    return nodes(p, f, c0, cl, drawn=1)[0], nodes(p, f, c0, cl, into_out=1)[0]


def crossover(p, c0=C0, cl=CL):
    """The first frequency from 1 kHz up where |T| falls through 1."""
    step = 10 ** (1 / 50)
    low = 1e3
    if abs(loop_gain(p, low, c0, cl)) <= 1:
        raise ModelError("the loop gain is below 1 at 1 kHz")
    while abs(loop_gain(p, low * step, c0, cl)) > 1:
        low *= step
        if low > 1e10:
            raise ModelError("the loop gain never falls through 1 below 10 GHz")
    high = low * step
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(p, middle, c0, cl)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures_of(p, c0=C0, cl=CL):
    """What the ac and loop benches would print for the model, in their units."""
    f_cross = crossover(p, c0, cl)
    zt, _ = closed_loop(p, 100e3, c0, cl)
    _, zout = closed_loop(p, 1e6, c0, cl)
    return {
        "zt_100k": abs(zt) / 1e3,
        "f_cross": f_cross / 1e6,
        "pm": 180 + math.degrees(cmath.phase(loop_gain(p, f_cross, c0, cl))),
        "dc_gain": 20 * math.log10(abs(loop_gain(p, 1e3, c0, cl))),
        "zout_1meg": abs(zout),
    }


def residuals(p, target, c0, cl):
    got = figures_of(p, c0, cl)
    return [
        math.log(got["zt_100k"] / target["zt_100k"]),
        math.log(got["f_cross"] / target["f_cross"]),
        math.radians(got["pm"] - target["pm"]),
        (got["dc_gain"] - target["dc_gain"]) * math.log(10) / 20,
        math.log(got["zout_1meg"] / target["zout_1meg"]),
    ]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, real or complex."""
    n = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(n)]
    for column in range(n):
        pivot = max(range(column, n), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("the fit's Jacobian is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, n):
            factor = rows[r][column] / rows[column][column]
            for k in range(column, n + 1):
                rows[r][k] -= factor * rows[column][k]
    x = [0.0] * n
    for r in reversed(range(n)):
        x[r] = (rows[r][n] - sum(rows[r][k] * x[k] for k in range(r + 1, n))) / rows[r][r]
    return x


def first_guess(target, c0):
    """The ideal two-pole loop of the paper: crossover and phase margin give w_co and w_p, then w1 and Cfb."""
    r2 = target["zt_100k"] * 1e3
    w_cross = 2 * math.pi * target["f_cross"] * 1e6
    w_p = w_cross * math.tan(math.radians(target["pm"]))
    w_co = w_cross * math.sqrt(1 + (w_cross / w_p) ** 2)
    b = w_p * (1 + w_co * r2 * c0)
    w1 = (b + math.sqrt(b * b - 4 * w_co * w_p)) / 2
    cfb = (1 / w_co - 1 / w1) / r2
    rout = target["zout_1meg"] * max(1.0, w_co / (2 * math.pi * 1e6))
    return Parameters(r2, w1 / (2 * math.pi), cfb, 10 ** (target["dc_gain"] / 20), rout)


def fit(target, c0=C0, cl=CL, iterations=60, tolerance=1e-10):
    """Newton's method on the logarithms of the five fitted parameters."""
    for name in ("zt_100k", "f_cross", "pm", "dc_gain", "zout_1meg"):
        if name not in target:
            raise ModelError(f"target: {name} is missing")
    if not 0 < target["pm"] < 90:
        raise ModelError(f"target: a phase margin of {target['pm']} deg has no two-pole fit")
    p = first_guess(target, c0)
    x = [math.log(getattr(p, name)) for name in Parameters.FITTED]

    def at(values):
        return Parameters(*[math.exp(v) for v in values])

    error = residuals(at(x), target, c0, cl)
    for _ in range(iterations):
        if max(abs(e) for e in error) < tolerance:
            break
        jacobian = [[0.0] * 5 for _ in range(5)]
        for k in range(5):
            moved = list(x)
            moved[k] += 1e-6
            shifted = residuals(at(moved), target, c0, cl)
            for i in range(5):
                jacobian[i][k] = (shifted[i] - error[i]) / 1e-6
        step = solve(jacobian, [-e for e in error])
        scale = 1.0
        for _ in range(30):
            trial = [v + scale * d for v, d in zip(x, step)]
            try:
                trial_error = residuals(at(trial), target, c0, cl)
            except ModelError:
                trial_error = None
            if trial_error and max(map(abs, trial_error)) < max(map(abs, error)):
                x, error = trial, trial_error
                break
            scale /= 2
        else:
            raise ModelError("the fit stalled")
    else:
        if max(abs(e) for e in error) >= tolerance:
            raise ModelError(f"the fit did not converge in {iterations} iterations")
    p = at(x)
    p.vq = target.get("vout", 0.0) / 1e3
    p.in_amp = target.get("in_amplifier", 0.0) * 1e-12
    p.idd = target.get("idd", 0.0) / 1e3
    return p


def noise_at_input(p, kelvin=300.15):
    """The model's input-referred noise floor with R2's own, A/rtHz."""
    return math.sqrt(p.in_amp ** 2 + 4 * BOLTZMANN * kelvin / p.r2)


def parameter_lines(p):
    return [
        f"    parameter real r2 = {p.r2:.6g} from (0:inf);",
        f"    parameter real f1 = {p.f1:.6g} from (0:inf);",
        f"    parameter real cfb = {p.cfb:.6g} from (0:inf);",
        f"    parameter real a0 = {p.a0:.6g} from (1:inf);",
        f"    parameter real rout = {p.rout:.6g} from (0:inf);",
        f"    parameter real vq = {p.vq:.6g};",
        f"    parameter real in_amp = {p.in_amp:.6g} from [0:inf);",
        f"    parameter real idd = {p.idd:.6g} from [0:inf);",
    ]


PARAMETER = re.compile(rf"^\s*parameter\s+real\s+(\w+)\s*=\s*({NUMBER})", re.M)
# the figures the file names, written as a comment line: // fitted to: name = value, ...
FITTED_TO = re.compile(r"^//\s*fitted to:\s*(.*)$", re.M)


def read_va(path):
    """(parameter defaults, figures named in the 'fitted to' line) of a Verilog-A file."""
    text = Path(path).read_text()
    defaults = {name: float(value) for name, value in PARAMETER.findall(text)}
    found = FITTED_TO.findall(text)
    if len(found) != 1:
        raise ModelError(f"va: {path} needs exactly one '// fitted to:' line")
    figures = {}
    for item in found[0].split(","):
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", item)
        if not match:
            raise ModelError(f"va: unreadable figure '{item.strip()}' in {path}")
        figures[match.group(1)] = float(match.group(2))
    return defaults, figures


WRAPPER = """.subckt tia VDD VSS IN OUT FB
nmodel VDD VSS IN OUT FB tia_model
.ends tia
.model tia_model tia
"""
NODESET = re.compile(r"^\.include\s+\S*nodeset\.spice\s*$", re.M | re.I)


def model_deck(bench, osdi, folder, params, temp=27):
    """A bench deck with the compiled model as the cell tia, written into folder.

    The deck's nodeset names nets inside the transistor-level cell, which the model does not have, so it is left
    out; the model has one operating point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise ModelError(f"osdi: {osdi} is missing")
    (folder / ".spiceinit").write_text(f"osdi {Path(osdi).resolve()}\n")
    (folder / "cell.spice").write_text(WRAPPER)
    title, _, body = Path(bench).read_text().partition("\n")
    header = [f".temp {temp}", ".include cell.spice"] + [f".param {name}={value}" for name, value in params.items()]
    path = folder / Path(bench).name
    path.write_text(title + "\n" + "\n".join(header) + "\n" + NODESET.sub("", body))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olaprimkit.model")
    parser.add_argument("--run", default="build/signoff/tia", help="a signoff run folder")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        target = read_run(args.run, args.corner)
        p = fit(target)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2 if str(error).startswith("run:") else 1
    print("// fitted to: " + ", ".join(f"{name} = {target[name]:.8g}" for _, _, name in FIGURES))
    print("\n".join(parameter_lines(p)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
