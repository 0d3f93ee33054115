"""The TIA's operating range over sensor capacitance, input current and supply, run once outside CI.

The runs take the extracted netlist with the kit's libs.tech/ngspice models of the own run (olaprimkit.tempco)
and decks of their own, so that a change to the signoff benches does not move them.
"""

import argparse
import hashlib
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from olaprimkit import tempco

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "extracted" / "tia.spice"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
SETTINGS = ROOT / "signoff" / "tia.toml"
NODESET = ROOT / "blocks" / "tia" / "benches" / "nodeset.spice"
RECORD = Path(__file__).with_name("operating_range.md")

C0 = ("1p", "2p", "5p", "10p", "20p", "25p", "30p", "47p")
DESIGN_C0 = "10p"
# tt_27 and the worst corners of the settling, settling_c0_range and overshoot_c0_range rows in signoff's whole
# run of commit 6bb3ef6
STEP_CORNERS = ("tt_27", "ff_m40_rchigh", "sf_m40_rchigh", "ss_85_rclow")
WINDOW = 4.0
SUPPLIES = (1.62, 1.8, 1.98)
FULL_SCALE = 0.5
LINEARITY = 0.01
SLOPE_SPAN = 1e-6
SWEEP_STEP = 0.1e-6
DRAWN_TOP = 80e-6
PUSHED_TOP = 20e-6

STEP_DECK = """tia step: 0.1% settling and overshoot of each edge of an istep pulse, {window:g} us after each edge
xdut vdd 0 in out out tia
vvdd vdd 0 {{vdd}}
cin in 0 {{c0}}
cl out 0 {{cl}}
* sensor current drawn out of IN
iin in 0 dc 0 pwl(0 0 100n 0 101n {{istep}} {fall:g}u {{istep}} {fall_end:g}u 0)
.option seed=1
.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
tran 0.5n {stop:g}u 0 0.5n

* settled levels from the last 100 ns of each window
meas tran low avg v(out) from=0 to=99n
meas tran high avg v(out) from={high_from:g}u to={fall:g}u
meas tran rest avg v(out) from={rest_from:g}u to={stop:g}u
let step = abs(high - low)
let band = 1e-3 * step

* a loop that never enters the band prints the window length
let error_rise = abs(v(out) - high) - band
let error_fall = abs(v(out) - rest) - band
meas tran end_rise find error_rise at={rise_last:g}u
meas tran end_fall find error_fall at={fall_last:g}u
if end_rise > 0
  let settle_rise = {window_ns:g}
else
  meas tran last_rise when error_rise=0 cross=last from=101n to={rise_last:g}u
  let settle_rise = (last_rise - 100n) * 1e9
end
if end_fall > 0
  let settle_fall = {window_ns:g}
else
  meas tran last_fall when error_fall=0 cross=last from={fall_end:g}u to={fall_last:g}u
  let settle_fall = (last_fall - {fall:g}u) * 1e9
end

meas tran peak max v(out) from=101n to={fall:g}u
meas tran dip min v(out) from={fall_end:g}u to={stop:g}u
let overshoot_rise = 100 * (peak - high) / step
let overshoot_fall = 100 * (rest - dip) / step
print settle_rise settle_fall overshoot_rise overshoot_fall
.endc
.end
"""

TRANSFER_DECK = """tia transfer: OUT against a DC current drawn out of IN and pushed into it
xdut vdd 0 in out out tia
vvdd vdd 0 {{vdd}}
cin in 0 {{c0}}
cl out 0 {{cl}}
iin in 0 dc 0
.option seed=1
.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iin 0 {drawn:g}u {step:g}u
wrdata drawn.txt v(out)
dc iin 0 -{pushed:g}u -{step:g}u
wrdata pushed.txt v(out)
.endc
.end
"""

SUPPLY_DECK = """tia supply: supply current, and the drop of the loop gain at full scale with A1's headroom there
xdut vdd 0 in out fb tia
vvdd vdd 0 {{vdd}}
cin in 0 {{c0}}
cl out 0 {{cl}}
* sensor current drawn out of IN
iin in 0 dc 0 ac 0
* probe: voltage source from OUT to FB and current injection into FB
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
* carries istep into the control block
vfull full 0 dc {{istep}}
rfull full 0 1
.option seed=1
.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1

* transimpedance at 100 kHz
alter iin ac=1
ac lin 1 100k 100k
let zt = vm(out)
alter iin ac=0

* double injection at zero input: T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vprobe ac=1
ac dec 10 1k 10k
alter vprobe ac=0
alter iprobe ac=1
ac dec 10 1k 10k
alter iprobe ac=0
let tv = -ac2.v(out) / ac2.v(fb)
let ti = -ac3.i(vprobe) / (ac3.i(vprobe) + 1)
let gain_db = db((tv * ti - 1) / (tv + ti + 2))
meas ac dc_gain find gain_db at=1k
print dc_gain

* the same at {full_scale:g} V over the transimpedance drawn out of IN
let full_current = {full_scale:g} / ac1.zt
alter iin dc = $&full_current
alter vprobe ac=1
ac dec 10 1k 10k
alter vprobe ac=0
alter iprobe ac=1
ac dec 10 1k 10k
alter iprobe ac=0
let tv_full = -ac4.v(out) / ac4.v(fb)
let ti_full = -ac5.i(vprobe) / (ac5.i(vprobe) + 1)
let gain_full = db((tv_full * ti_full - 1) / (tv_full + ti_full + 2))
meas ac full_gain find gain_full at=1k
let gain_drop = ac3.dc_gain - full_gain
print full_gain gain_drop

* A1's output and the second-stage load's Vds less Vdsat at the same point
op
let y_full = v(xdut.y) * 1000
let load_vds = abs(@m.xdut.{load}.msky130_fd_pr__pfet_01v8[vds])
let load_vdsat = abs(@m.xdut.{load}.msky130_fd_pr__pfet_01v8[vdsat])
let load_margin = (load_vds - load_vdsat) * 1000
print y_full load_margin

* supply current at zero and istep
alter iin dc = 0
op
let idd_zero = -i(vvdd) * 1000
print idd_zero
let step = v(full)
alter iin dc = $&step
op
let idd_full = -i(vvdd) * 1000
print idd_full
.endc
.end
"""


class Failed:
    def __init__(self, message):
        self.message = message

    def __repr__(self):
        return f"Failed({self.message!r})"


def farads(text):
    return float(text.removesuffix("p")) * 1e-12


def micro(value):
    return round(value * 1e6, 6)


def step_deck():
    fall = 0.1 + WINDOW
    stop = fall + WINDOW
    return STEP_DECK.format(window=WINDOW, fall=fall, fall_end=fall + 0.001, stop=stop, high_from=fall - 0.1,
                            rest_from=stop - 0.1, rise_last=fall - 0.001, fall_last=stop - 0.001,
                            window_ns=WINDOW * 1000)


def transfer_deck():
    return TRANSFER_DECK.format(drawn=micro(DRAWN_TOP), pushed=micro(PUSHED_TOP), step=micro(SWEEP_STEP))


def supply_deck(load):
    return SUPPLY_DECK.format(full_scale=FULL_SCALE, load=load)


def second_stage_load(text):
    """Instance name of one pfet of the second-stage load (gate on PB2, one side on Y) in the extracted netlist."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5] == "sky130_fd_pr__pfet_01v8":
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate == "pb2" and "y" in (drain, source):
                return words[0].lower()
    raise tempco.RunError("the netlist has no pfet with its gate on pb2 and a side on y")


def corners():
    found = tomllib.loads(LIMITS.read_text())["corner"] + tomllib.loads(SETTINGS.read_text()).get("corner", [])
    return {corner["name"]: corner for corner in found}


def bounds():
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"settling": specs["settling"]["max"], "overshoot": specs["overshoot_c0_20p"]["max"],
            "gain_drop": specs["gain_drop_supply"]["max"], "idd": specs["supply_current_high"]["max"]}


def variant(corner, vdd=None, c0=None):
    params = dict(corner.get("params", {}))
    if c0:
        params["c0"] = c0
    return {**corner, "vdd": vdd or corner["vdd"], "params": params}


# linearity

def along(currents, volts, current):
    """OUT at a current, on a straight line between the points of a sweep whose currents rise."""
    for k in range(1, len(currents)):
        if currents[k - 1] <= current <= currents[k]:
            share = (current - currents[k - 1]) / (currents[k] - currents[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    raise ValueError(f"{current:g} A lies outside the sweep")


def linear_point(sweep, quiescent, slope, share):
    """(|current|, OUT) where OUT first lies share of the line's swing off the line, or None."""
    last = (0.0, 0.0, quiescent)
    for current, volt in zip(*sweep):
        if current == 0:
            continue
        line = slope * current
        error = abs(volt - quiescent - line) / abs(line)
        if error >= share:
            part = (share - last[1]) / (error - last[1])
            return abs(last[0] + part * (current - last[0])), last[2] + part * (volt - last[2])
        last = (current, error, volt)
    return None


def transfer_figures(drawn, pushed, span=SLOPE_SPAN, share=LINEARITY):
    """V_Q, slope and the 1% points of a DC transfer, from its two sweeps outwards from zero.

    The current drawn out of IN counts positive. The slope is the central difference over +-span, which leaves
    out the even-order bend, and the line runs through V_Q.
    """
    quiescent = drawn[1][0]
    above = along(drawn[0], drawn[1], span)
    below = along(pushed[0][::-1], pushed[1][::-1], -span)
    slope = (above - below) / (2 * span)
    return {"quiescent": quiescent, "slope": slope, "drawn": linear_point(drawn, quiescent, slope, share),
            "pushed": linear_point(pushed, quiescent, slope, share)}


def read_sweep(path):
    if not Path(path).is_file():
        raise tempco.RunError(f"{path} was not written")
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise tempco.RunError(f"{path} holds no sweep")
    currents, volts = zip(*((float(a), float(b)) for a, b in rows))
    return list(currents), list(volts)


# sensor capacitance

def holds(result, limits):
    return (not isinstance(result, Failed) and max(result["settling"]) <= limits["settling"]
            and max(result["overshoot"]) <= limits["overshoot"])


def c0_span(steps, names, limits, values=C0):
    """The widest run of C0 values around the design's at which every named corner holds, as (low, high)."""
    good = [all(holds(steps[(name, c0)], limits) for name in names) for c0 in values]
    low = high = values.index(DESIGN_C0)
    if not good[low]:
        return None
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(values) - 1 and good[high + 1]:
        high += 1
    return values[low], values[high]


def crossing(steps, name, figure, limit, upward=True, values=C0):
    """C0 in F where a corner's figure first passes its limit, outwards from the design's C0, or None."""
    design = values.index(DESIGN_C0)
    order = values[design:] if upward else values[:design + 1][::-1]
    last = None
    for c0 in order:
        result = steps.get((name, c0))
        if result is None or isinstance(result, Failed):
            return None
        worst = max(result[figure])
        if worst > limit:
            return None if last is None else interpolate(farads(last[0]), last[1], farads(c0), worst, limit)
        last = (c0, worst)
    return None


def interpolate(x0, y0, x1, y1, y):
    return x0 + (x1 - x0) * (y - y0) / (y1 - y0)


# runs

class Study:
    def __init__(self, netlist, out, jobs):
        self.netlist = netlist
        self.out = Path(out)
        self.jobs = jobs
        self.models = tempco.kit_models()
        self.corners = corners()
        decks = self.out / "decks"
        decks.mkdir(parents=True, exist_ok=True)
        self.decks = {}
        texts = {"step": step_deck(), "transfer": transfer_deck(),
                 "supply": supply_deck(second_stage_load(Path(netlist).read_text()))}
        for name, text in texts.items():
            self.decks[name] = decks / f"{name}.sp"
            self.decks[name].write_text(text)

    def simulate(self, deck, corner, folder):
        path = tempco.prepare(self.decks[deck], corner, self.netlist, self.models, folder, ROOT)
        return tempco.simulate(path)

    def sweep(self, corner, folder):
        """Run the transfer deck, which may print a failed gmin step that a later step recovers from.

        The sweeps count as run when ngspice exits cleanly, prints no error and writes every point.
        """
        path = tempco.prepare(self.decks["transfer"], corner, self.netlist, self.models, folder, ROOT)
        for old in ("drawn.txt", "pushed.txt"):
            (folder / old).unlink(missing_ok=True)
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise tempco.RunError(f"ngspice cannot be started: {error}")
        output = done.stdout + done.stderr
        (folder / "run.txt").write_text(output)
        errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
        if done.returncode != 0 or errors:
            raise tempco.RunError(errors[0] if errors else f"ngspice exited with {done.returncode}")
        sweeps = []
        for name, top in (("drawn.txt", DRAWN_TOP), ("pushed.txt", PUSHED_TOP)):
            currents, volts = read_sweep(folder / name)
            points = round(top / SWEEP_STEP) + 1
            if len(currents) != points:
                raise tempco.RunError(f"{folder / name} holds {len(currents)} points, not {points}")
            sweeps.append((currents, volts))
        return sweeps

    def many(self, job, tasks):
        def guarded(task):
            try:
                return job(task)
            except (tempco.RunError, OSError, ValueError, KeyError) as error:
                return Failed(str(error))

        with ThreadPoolExecutor(self.jobs) as pool:
            return dict(zip(tasks, pool.map(guarded, tasks)))

    def step(self, task):
        name, c0 = task
        figures = self.simulate("step", variant(self.corners[name], c0=c0), self.out / "step" / f"{name}_c0_{c0}")
        return {"settling": figures["settle_rise"] + figures["settle_fall"],
                "overshoot": figures["overshoot_rise"] + figures["overshoot_fall"]}

    def transfer(self, name):
        return transfer_figures(*self.sweep(self.corners[name], self.out / "transfer" / name))

    def supply(self, task):
        name, vdd = task
        figures = self.simulate("supply", variant(self.corners[name], vdd=vdd),
                                self.out / "supply" / f"{name}_vdd_{vdd:g}")
        return {key: figures[key][0] for key in ("idd_zero", "idd_full", "dc_gain", "full_gain", "gain_drop", "y_full",
                                                 "load_margin")}

    def c0_range(self, steps, limits):
        """The range of the step corners, with its ends held at every corner and drawn in where one misses."""
        span = c0_span(steps, STEP_CORNERS, limits)
        names = list(self.corners)
        while span:
            ends = sorted(set(span), key=C0.index)
            steps.update(self.many(self.step, [(name, c0) for name in names for c0 in ends
                                               if (name, c0) not in steps]))
            missing = [c0 for c0 in ends if not all(holds(steps[(name, c0)], limits) for name in names)]
            if not missing:
                return span
            low, high = C0.index(span[0]), C0.index(span[1])
            low += span[0] in missing
            high -= span[1] in missing
            if not low <= C0.index(DESIGN_C0) <= high:
                return None
            span = (C0[low], C0[high])
        return None


# record

def run_order(name, names):
    return (STEP_CORNERS.index(name) if name in STEP_CORNERS else len(STEP_CORNERS), names.index(name))


def picofarads(c0):
    return f"{c0.removesuffix('p')} pF"


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def settling_text(value):
    return f"> {value:.0f}" if value >= WINDOW * 1000 else f"{value:.1f}"


def step_lines(steps, names, limits, span):
    lines = []
    if span:
        low, high = span
        inside = {key: result for key, result in steps.items()
                  if farads(low) <= farads(key[1]) <= farads(high) and not isinstance(result, Failed)}
        settle = max(inside, key=lambda key: max(inside[key]["settling"]))
        over = max(inside, key=lambda key: max(inside[key]["overshoot"]))
        lines.append(f"Settling within {limits['settling']:g} ns and overshoot within {limits['overshoot']:g}% hold "
                     f"from C0 = {low.removesuffix('p')} to {picofarads(high)} at {listed(STEP_CORNERS)} at every "
                     f"C0 tried in between, and at all {len(names)} corners at {picofarads(low)} and "
                     f"{picofarads(high)}. Within that range the longest settling is "
                     f"{max(inside[settle]['settling']):.1f} ns at {settle[0]} with C0 = {picofarads(settle[1])}, and "
                     f"the greatest overshoot is {max(inside[over]['overshoot']):.2f}% at {over[0]} with C0 = "
                     f"{picofarads(over[1])}.")
    else:
        lines.append(f"Settling or overshoot misses at the design's C0 of {picofarads(DESIGN_C0)} at a corner tried.")
    lines += ["", "The C0 at which each corner's figure first passes its limit, above and below the design's "
              f"{picofarads(DESIGN_C0)}, is read by straight lines between the values tried:", "",
              "| Corner | Overshoot, above / below (pF) | Settling, above / below (pF) |", "|---|---|---|"]
    for name in STEP_CORNERS:
        cells = []
        for figure in ("overshoot", "settling"):
            found = [crossing(steps, name, figure, limits[figure], upward) for upward in (True, False)]
            edges = (f"beyond {picofarads(C0[-1])}", f"below {picofarads(C0[0])}")
            cells.append(" / ".join(f"{value * 1e12:.1f}" if value else edge for value, edge in zip(found, edges)))
        lines.append(f"| {name} | {cells[0]} | {cells[1]} |")
    lines += ["", "| C0 (pF) | Corner | Settling, rising / falling (ns) | Overshoot, rising / falling (%) | Held |",
              "|---|---|---|---|---|"]
    for name, c0 in sorted(steps, key=lambda key: (farads(key[1]), run_order(key[0], names))):
        result = steps[(name, c0)]
        size = c0.removesuffix("p")
        if isinstance(result, Failed):
            lines.append(f"| {size} | {name} | failed: {result.message} | | no |")
            continue
        settling = " / ".join(settling_text(value) for value in result["settling"])
        overshoot = " / ".join(f"{value:.2f}" for value in result["overshoot"])
        lines.append(f"| {size} | {name} | {settling} | {overshoot} | {'yes' if holds(result, limits) else 'no'} |")
    return lines


def point_text(point, top):
    return (f"beyond {top * 1e6:g}", "") if point is None else (f"{point[0] * 1e6:.1f}", f"{point[1] * 1000:.0f}")


def transfer_lines(transfers, names):
    good = {name: result for name, result in transfers.items() if not isinstance(result, Failed)}
    lines = []
    found = {name: result["drawn"] for name, result in good.items() if result["drawn"]}
    if found:
        least = min(found, key=lambda name: found[name][0])
        lowest = min(found, key=lambda name: found[name][1])
        text = (f"OUT stays within {LINEARITY:.0%} of the line up to {found[least][0] * 1e6:.1f} uA drawn out of IN "
                f"at {least}, the least of the {len(good)} corners run")
        if "tt_27" in found:
            text += f", and up to {found['tt_27'][0] * 1e6:.1f} uA at tt_27"
        text += (f". At the 1% point OUT is at least {found[lowest][1] * 1000:.0f} mV, at {lowest}. "
                 if len(found) == len(good) else ". ")
        pushed = {name: result["pushed"] for name, result in good.items() if result["pushed"]}
        if pushed:
            least = min(pushed, key=lambda name: pushed[name][0])
            text += (f"Current pushed into IN stays within 1% up to {pushed[least][0] * 1e6:.1f} uA at {least}, "
                     f"where OUT is {pushed[least][1] * 1000:.0f} mV.")
        lines.append(text.strip())
    lines += ["", "| Corner | V_Q (mV) | Slope (kOhm) | Drawn out of IN at 1% (uA) | OUT there (mV) | "
              "Pushed into IN at 1% (uA) | OUT there (mV) |", "|---|---|---|---|---|---|---|"]
    for name in names:
        result = transfers[name]
        if isinstance(result, Failed):
            lines.append(f"| {name} | failed: {result.message} | | | | | |")
            continue
        drawn, pushed = point_text(result["drawn"], DRAWN_TOP), point_text(result["pushed"], PUSHED_TOP)
        lines.append(f"| {name} | {result['quiescent'] * 1000:.1f} | {result['slope'] / 1000:.3f} | {drawn[0]} | "
                     f"{drawn[1]} | {pushed[0]} | {pushed[1]} |")
    return lines


def supply_lines(supplies, names, limits):
    good = {key: result for key, result in supplies.items() if not isinstance(result, Failed)}
    lines = []
    for vdd in SUPPLIES:
        at = {name: good[(name, vdd)] for name in names if (name, vdd) in good}
        if not at:
            continue
        worst = max(at, key=lambda name: at[name]["gain_drop"])
        missed = sorted((name for name in at if at[name]["gain_drop"] > limits["gain_drop"]),
                        key=lambda name: -at[name]["gain_drop"])
        text = f"At VDD = {vdd:g} V the greatest gain_drop is {at[worst]['gain_drop']:.2f} dB at {worst}"
        if missed:
            text += (f", and {len(missed)} of {len(at)} corners exceed {limits['gain_drop']:g} dB: "
                     + ", ".join(f"{name} by {at[name]['gain_drop'] - limits['gain_drop']:.2f} dB" for name in missed))
        else:
            text += f", and no corner exceeds {limits['gain_drop']:g} dB"
        lines.append(text + ".")
    misses = [result["load_margin"] for result in good.values() if result["gain_drop"] > limits["gain_drop"]]
    meets = [result["load_margin"] for result in good.values() if result["gain_drop"] <= limits["gain_drop"]]
    if misses and meets:
        lines.append(f"At full scale the second-stage load's Vds less Vdsat is {min(misses):.0f} to "
                     f"{max(misses):.0f} mV where gain_drop exceeds its limit and {min(meets):.0f} to "
                     f"{max(meets):.0f} mV where it does not.")
    high = {name: good[(name, max(SUPPLIES))] for name in names if (name, max(SUPPLIES)) in good}
    if high:
        top = max(high, key=lambda name: max(high[name]["idd_zero"], high[name]["idd_full"]))
        current = max(high[top]["idd_zero"], high[top]["idd_full"])
        lines.append(f"At VDD = {max(SUPPLIES):g} V the greatest supply current is {current:.3f} mA at {top}, "
                     f"against {limits['idd']:g} mA.")
    lines = [" ".join(lines)]
    lines += ["", "| Corner | VDD (V) | Idd, zero / 20 uA (mA) | Loop gain at 1 kHz, zero / full scale (dB) | "
              "gain_drop (dB) | Y at full scale (mV) | Load Vds - Vdsat at full scale (mV) |",
              "|---|---|---|---|---|---|---|"]
    for name in names:
        for vdd in SUPPLIES:
            result = supplies[(name, vdd)]
            if isinstance(result, Failed):
                lines.append(f"| {name} | {vdd:g} | failed: {result.message} | | | | |")
                continue
            # rounded first, so that a drop of -0.001 dB prints as 0.00
            drop = round(result["gain_drop"], 2) + 0.0
            lines.append(f"| {name} | {vdd:g} | {result['idd_zero']:.3f} / {result['idd_full']:.3f} | "
                         f"{result['dc_gain']:.2f} / {result['full_gain']:.2f} | {drop:.2f} | "
                         f"{result['y_full']:.0f} | {result['load_margin']:.0f} |")
    return lines


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise tempco.RunError(f"no commit to record: {error}") from None


def provenance(netlist, digest, started, seconds, jobs):
    """The commit, how the files that the study reads differ from it, and the run's time and netlist."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    notes = []
    for path in (LIMITS, SETTINGS, NODESET, Path(__file__).resolve()):
        name = path.relative_to(ROOT).as_posix()
        if not git("status", "--porcelain", "--", name).strip():
            continue
        if path == SETTINGS and name in git("ls-files", "--", name):
            then = tomllib.loads(git("show", f"HEAD:{name}")).get("corner", [])
            if then == tomllib.loads(path.read_text()).get("corner", []):
                notes.append(f"{name} changed in the work tree outside its corners")
                continue
        notes.append(f"{name} {'changed' if name in git('ls-files', '--', name) else 'new'} in the work tree")
    try:
        shown = Path(netlist).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(netlist).resolve()
    note = f", with {listed(notes)}" if notes else ""
    return (f"Generated by blocks/tia/study/operating_range.py on commit {commit}{note}. The run started on "
            f"{started:%Y-%m-%d} at {started:%H:%M} UTC and took {seconds / 60:.1f} min with {jobs} jobs, on "
            f"`{shown}` (sha256 {digest}).")


METHOD = (
    "Every run takes the netlist extracted from build/tia.gds with the kit's libs.tech/ngspice models of the own "
    "run, in which res_xhigh_po keeps its temperature coefficient and follows the passive corners, at CL = 2 pF, "
    "C0 = 10 pF and VDD = 1.8 V unless stated. The corners are those of `signoff/tia.limits.toml` and "
    "`signoff/tia.toml`. The study's decks are its own and start from the benches' nodeset.")

STEP_METHOD = (
    "A 20 uA step is drawn out of IN at 0.1 us, held for {window:g} us and released for {window:g} us. Settling "
    "is the time after each edge until OUT last leaves a band of 0.1% of the step around the level of the last "
    "100 ns of the window, and overshoot is the peak past that level as a share of the step, as the tran bench "
    "reads them. The C0 values are run at tt_27 and at the corners where signoff's whole run of commit 6bb3ef6 "
    "found the settling, settling_c0_range and overshoot_c0_range rows worst, and the ends of the range found "
    "there are run at every corner. A settling time of more than {window_ns:g} ns means that OUT never entered "
    "the band.")

TRANSFER_METHOD = (
    "A DC current is swept in {step:g} uA steps from zero to {drawn:g} uA drawn out of IN and to {pushed:g} uA "
    "pushed into it. The slope is the central difference over +-{span:g} uA, and the line runs through V_Q with "
    "that slope. The 1% point is the current at which OUT first lies 1% of the line's swing short of the line.")

SUPPLY_METHOD = (
    "The loop is probed as in the loop bench, and gain_drop is the 1 kHz loop gain at zero input less that at "
    "{full:g} V over the 100 kHz transimpedance drawn out of IN. The supply current is read at zero and 20 uA. Y "
    "and the headroom of one device of the second-stage load (`{load}` of the extracted netlist) are read at the "
    "{full:g} V point. The 1.62 and 1.98 V points are the supplies of the stretch rows gain_drop_supply and "
    "supply_current_high, not the specification's supply range, which is 1.8 V. Every point starts from the "
    "benches' nodeset, which finds the live state. At -40 C the block does not start from a supply ramp to 1.62 V, "
    "so the 1.62 V points at -40 C are operating points that a supply ramp does not reach.")


def record_text(head, steps, transfers, supplies, names, limits, span, load):
    return "\n".join([
        head, "", "# Operating range of the TIA", "", METHOD, "", "## Sensor capacitance", "",
        STEP_METHOD.format(window=WINDOW, window_ns=WINDOW * 1000), "",
        *step_lines(steps, names, limits, span), "", "## Linear input range", "",
        TRANSFER_METHOD.format(step=micro(SWEEP_STEP), drawn=micro(DRAWN_TOP), pushed=micro(PUSHED_TOP),
                               span=micro(SLOPE_SPAN)), "",
        *transfer_lines(transfers, names), "", "## Supply", "", SUPPLY_METHOD.format(full=FULL_SCALE, load=load), "",
        *supply_lines(supplies, names, limits)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="operating_range.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "study_range"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", action="store_true", help=f"write the results to {RECORD.name}")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"operating_range: netlist {netlist} is missing", file=sys.stderr)
        return 1
    started = datetime.now(timezone.utc)
    clock = time.monotonic()

    # run on a copy, because signoff extract rewrites the netlist while it works
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    copy = out / "netlist.spice"
    copy.write_text(tempco.generic_resistors(text))

    try:
        study = Study(copy, out, args.jobs)
        limits = bounds()
        names = list(study.corners)
        load = second_stage_load(text)
        print(f"netlist {netlist.resolve()} (sha256 {digest}), {len(names)} corners, {args.jobs} jobs")

        steps = study.many(study.step, [(name, c0) for name in STEP_CORNERS for c0 in C0])
        span = study.c0_range(steps, limits)
        transfers = study.many(study.transfer, names)
        supplies = study.many(study.supply, [(name, vdd) for name in names for vdd in SUPPLIES])
        head = provenance(netlist, digest, started, time.monotonic() - clock, args.jobs)
    except tempco.RunError as error:
        print(f"operating_range: {error}", file=sys.stderr)
        return 1

    report = record_text(head, steps, transfers, supplies, names, limits, span, load)
    (out / "operating_range.md").write_text(report)
    print(report)
    if args.record:
        RECORD.write_text(report)
    failed = [result for group in (steps, transfers, supplies) for result in group.values()
              if isinstance(result, Failed)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
