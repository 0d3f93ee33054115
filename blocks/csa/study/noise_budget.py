"""The CSA's ENC split by source and grouped by part of the circuit, at one corner.

Every res_xhigh_po is simulated as a plain resistor of the kit's value, because ngspice gives the kit's resistor
body no thermal noise.
"""

import argparse
import fnmatch
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from olaprimkit import tempco, units
from olaprimkit.tempco import RunError

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "blocks" / "csa" / "csa.spice"
BENCHES = ROOT / "blocks" / "csa" / "benches"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
OUT = ROOT / "build" / "csa_noise_budget"

# (group, after the differentiator, instance names of the cell; * and [0-3] as in a shell). the MIM units are
# listed too, because the libs.tech/ngspice models give them noisy series resistors
GROUPS = (
    ("input device M1", False, ("XM1",)),
    ("load", False, ("XMNC", "XMSK", "XMSKR", "XRDG*", "XRDGR*", "XRNF*", "XCNF*", "XMNCB", "XRNC", "XMCB",
                     "XRCP*", "XCVCP*", "XMC")),
    ("PRE compensation", False, ("XRPRE", "XCPRE*")),
    ("Rf", False, ("XMF", "XMR", "XMPI*", "XMN9", "XMPR", "XCF", "XCG")),
    ("pole-zero copies", False, ("XMPZ*", "XCPZ*")),
    ("follower", False, ("XMFO", "XMN4")),
    ("differentiator", True, ("XA1*", "XCC1*", "XRZ1", "XRS*", "XCS*", "XMN[56]")),
    ("integrator", True, ("XA2*", "XCC2*", "XRZ2", "XRA*", "XRI*", "XRO*", "XCB*", "XMN[78]", "XRF")),
    ("shaper reference", True, ("XMRD", "XRVR*", "XCVR*")),
    ("bias core", True, ("XMN0", "XMN1", "XMK", "XRB", "XMP[0-3]", "XSP", "XST", "XRNB*", "XCNB*", "XMN2")),
    ("start-up", True, ("XMT", "XCT*", "XMI[12][NP]", "XSW*", "XRGD*")),
)

START, STOP = 1.0, 1e9
LOW = 100.0
AGREEMENT = 0.01
ELECTRON = 1.602177e-19
PASSIVES = {None: ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
            "low": ("low", "res_low__cap_low")}
MODELS = ("combined", "ngspice")

DECK = """csa noise budget: the enc bench's conditions, noise from {start:g} Hz with every source listed
{header}
.include {netlist}
xdut vdd 0 in pre out csa
vvdd vdd 0 {{vdd}}
cdet in 0 {{cdet}}
cl out 0 {{cl}}
ileak 0 in {{ileak}}
iq 0 in dc 0 ac 1 pwl(0 0 2u 0 2.001u 10u 2.002u 0)

.include {benches}/nodeset.spice

.control
set num_threads=1
.include {benches}/operating_point.spice
tran 2n 4u 0 10n
meas tran base avg v(out) from=1u to=2u
meas tran low min v(out) from=2u to=4u
let electron = (base - low) / 10e-15 * {electron}
print electron

noise v(out) iq dec {points} {start:g} {stop:g} 1
echo band {start:g} {stop:g} $curplot
print all
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum inoise_spectrum
{low_bands}
.endc
.end
"""

LOW_BAND = """noise v(out) iq dec {points} {start:g} {edge:g} 1
echo band {start:g} {edge:g} $curplot
print all"""

BAND = re.compile(r"^band (\S+) (\S+) (\S+)$")
VALUE = re.compile(r"^(onoise_total\S*) = (\S+)$")
BENCH_NOISE = re.compile(r"^\s*noise\s+v\(out\)\s+iq\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", re.I | re.M)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}


@dataclass
class Group:
    name: str
    after: bool
    power: float = 0.0
    below: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


@dataclass
class Budget:
    corner: str
    models: str
    points: int
    electron: float
    groups: list
    leakage: Group
    bench_enc: float
    bench_start: float
    seconds: dict
    start: float = START

    @property
    def rows(self):
        return [*self.groups, self.leakage]

    def power(self, edge=None):
        return sum(row.power if edge is None else row.below[edge] for row in self.rows)

    def enc(self, power):
        return math.sqrt(power) / self.electron

    @property
    def total(self):
        return self.enc(self.power())

    def over_bench_band(self):
        if self.bench_start == self.start:
            return self.total
        return self.enc(self.power() - self.power(self.bench_start))

    @property
    def deviation(self):
        return self.over_bench_band() / self.bench_enc - 1

    @property
    def agrees(self):
        return abs(self.deviation) <= AGREEMENT


# inputs

def read_corner(name, limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{limits} is unreadable: {error}") from None
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise ValueError(f"corner: {name} is not a corner of {limits}")


def check_groups(groups):
    if not groups:
        raise ValueError("groups: no group given")
    names = [group[0] for group in groups]
    if len(set(names)) != len(names):
        raise ValueError("groups: a group name is given twice")
    for name, _, patterns in groups:
        if not patterns or isinstance(patterns, str):
            raise ValueError(f"groups: {name} needs a tuple of instance names")


def group_of(instance, groups):
    """The one group whose patterns match the instance; none or two fail the budget."""
    found = [name for name, _, patterns in groups
             if any(fnmatch.fnmatchcase(instance.upper(), pattern.upper()) for pattern in patterns)]
    if not found:
        raise RunError(f"{instance} is a noise source in no group")
    if len(found) > 1:
        raise RunError(f"{instance} is in more than one group: {', '.join(found)}")
    return found[0]


# models and netlist

def kit_root(models):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / models


def library(corner, models, folder):
    """The corner's model library for ngspice, written into the folder with its .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    root = kit_root(models)
    if not (root / "spinit").is_file():
        raise RunError(f"the kit's {models} library is missing under {root}")
    (folder / ".spiceinit").write_text((root / "spinit").read_text())
    if models == "ngspice":
        return tempco.corner_library(corner, root, folder)

    process = corner["process"]
    if corner.get("res") != corner.get("cap") or corner.get("res") not in PASSIVES:
        raise RunError(f"corner {corner['name']}: res and cap must move together")
    sheet, rescap = PASSIVES[corner.get("res")]
    continuous = root / "continuous"
    files = [continuous / f"parameters_fet_{process}.spice", continuous / f"parameters_res_{sheet}.spice",
             continuous / f"parameters_cap_{sheet}.spice"]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [root / "corners" / f"{process}.spice", root / "corners" / process / "specialized_cells.spice",
              root / "rescap" / f"{rescap}.spice", root / "rescap" / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise RunError(f"no kit file {path}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    path = folder / "corner.lib.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header(corner, models, folder):
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    lines = [f".include {library(corner, models, folder).resolve()}", f".temp {corner['temp']}"]
    return "\n".join(lines + [f".param {name}={value}" for name, value in params.items()])


def resistor_values(sizes, corner, models, folder):
    """Ohms of each res_xhigh_po size at the corner, from the kit's own device."""
    lines = ["res_xhigh_po values", header(corner, models, folder)]
    for k, (w, l) in enumerate(sizes):
        lines += [f"xr{k} a{k} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}", f"v{k} a{k} 0 dc 0.01"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let ohm{k} = -0.01 / i(v{k})" for k in range(len(sizes))]
    lines += [f"print ohm{k}" for k in range(len(sizes))] + [".endc", ".end"]
    deck = folder / "values.sp"
    deck.write_text("\n".join(lines) + "\n")
    figures = tempco.simulate(deck)
    values = {}
    for k, size in enumerate(sizes):
        found = figures.get(f"ohm{k}")
        if not found or len(found) != 1 or not found[0] > 0:
            raise RunError(f"no value for res_xhigh_po {size}")
        values[size] = found[0]
    return values


def plain_netlist(text, corner, models, folder):
    """The netlist with plain resistors, and the instance that each element name of it stands for."""
    text = tempco.generic_resistors(text)
    sizes = tempco.resistor_sizes(text)
    values = resistor_values(sizes, corner, models, folder / "values") if sizes else {}
    lines, instances = [], {}
    for line in text.splitlines():
        words = line.split()
        match = tempco.RESISTOR.match(line.strip())
        if match:
            name = "R" + match.group(1)
            instances[name.lower()] = match.group(1)
            line = f"{name} {match.group(2)} {match.group(3)} {values[tempco.resistor_size(match, line)]:.6g}"
        elif words and words[0][0] not in "*+.":
            instances[words[0].lower()] = words[0]
        lines.append(line)
    path = folder / "plain.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, instances


# output

def read_bands(output):
    """Each band's integrated output noise in V rms: {(start, stop): {vector: value}}, in printed order."""
    bands, current = {}, None
    for line in output.splitlines():
        line = line.strip()
        band = BAND.match(line)
        if band:
            key = (float(band.group(1)), float(band.group(2)))
            current = bands.setdefault(key, {})
            current["plot"] = band.group(3)
            continue
        value = VALUE.match(line)
        if not value:
            continue
        if current is None:
            raise RunError(f"noise printed outside a band: {line}")
        try:
            number = float(value.group(2))
        except ValueError:
            raise RunError(f"unparsed noise line: {line}") from None
        if not math.isfinite(number) or number < 0:
            raise RunError(f"unparsed noise line: {line}")
        current[value.group(1)] = number
    for key, vectors in bands.items():
        if "onoise_total" not in vectors:
            raise RunError(f"band {key[0]:g} to {key[1]:g} Hz printed no onoise_total")
    return bands


def device_powers(vectors, instances):
    """Output noise power of each instance of the cell in one band, with the sum checked against the total."""
    prefix = len("onoise_total") + 1
    names = {name[prefix:]: value for name, value in vectors.items() if re.match(r"onoise_total[._].", name)}
    # every generator inside a device is printed too, as the device's name with a suffix such as .id or
    # _thermal, and is left out of the sum
    devices = [name for name in names
               if not any(name[:k] in names for k, char in enumerate(name) if char in "._")]
    if not devices:
        raise RunError("the noise analysis listed no device")
    powers = {}
    for device in devices:
        parts = device.split(".")
        if len(parts) < 3 or parts[1] != "xdut" or parts[2] not in instances:
            raise RunError(f"noise source {device} is not an instance of the cell")
        instance = instances[parts[2]]
        powers[instance] = powers.get(instance, 0.0) + names[device] ** 2
    total = vectors["onoise_total"] ** 2
    if not math.isclose(sum(powers.values()), total, rel_tol=1e-4):
        raise RunError(f"the devices' noise adds to {math.sqrt(sum(powers.values())):.4g} V, "
                       f"not to onoise_total {math.sqrt(total):.4g} V")
    return powers


def read_spectrum(path):
    """Frequency and the squared gain from IN to OUT, from the deck's wrdata file."""
    if not path.is_file():
        raise RunError(f"the deck wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise RunError(f"{path.name} has no header of frequency, onoise_spectrum and inoise_spectrum")
    hertz, gain2 = [], []
    for line in lines[1:]:
        try:
            frequency, output, referred = (float(word) for word in line.split())
        except ValueError:
            raise RunError(f"unparsed line in {path.name}: {line.strip()}") from None
        if not all(math.isfinite(x) for x in (frequency, output, referred)) or referred <= 0:
            raise RunError(f"unparsed line in {path.name}: {line.strip()}")
        hertz.append(frequency)
        gain2.append((output / referred) ** 2)
    if len(hertz) < 2:
        raise RunError(f"{path.name} has fewer than two frequencies")
    return hertz, gain2


def gain_area(hertz, gain2, edge=None):
    """Trapezoid sum of the squared gain over frequency, as the enc bench takes it, up to the edge."""
    area = 0.0
    for k in range(1, len(hertz)):
        if edge is not None and hertz[k] > edge * (1 + 1e-6):
            break
        area += 0.5 * (gain2[k] + gain2[k - 1]) * (hertz[k] - hertz[k - 1])
    return area


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise RunError(f"{text} is not a number")
    return float(match.group(1)) * SPICE_SCALES.get((match.group(2) or "").lower(), 1.0)


def bench_band(text):
    match = BENCH_NOISE.search(text)
    if not match:
        raise RunError("enc.sp has no 'noise v(out) iq dec N START STOP' line")
    first = match.group(2)
    # the bench lowers its start through a foreach list and begins at the list's first value
    if first.startswith("$"):
        loop = re.search(rf"^\s*foreach\s+{re.escape(first[1:])}\s+(\S+)", text, re.M)
        if not loop:
            raise RunError(f"enc.sp starts its noise at {first}, which no foreach sets")
        first = loop.group(1)
    start, stop = spice_number(first), spice_number(match.group(3))
    if stop != STOP or not 0 < start < STOP:
        raise RunError(f"enc.sp integrates from {start:g} to {stop:g} Hz, and the budget stops at {STOP:g} Hz")
    return start


# runs

def run_enc_bench(bench_text, corner, models, netlist, folder):
    text = bench_text.replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    deck = folder / "enc.sp"
    deck.write_text("\n".join([title, header(corner, models, folder), f".include {netlist.resolve()}", body]))
    figures = tempco.simulate(deck)
    if len(figures.get("enc", [])) != 1 or not figures["enc"][0] > 0:
        raise RunError("enc.sp printed no enc")
    return figures["enc"][0]


def timed(task):
    begin = time.monotonic()
    result = task()
    return result, time.monotonic() - begin


def budget(netlist=NETLIST, corner="tt_27", out=OUT, groups=GROUPS, points=20, models="combined",
           limits=LIMITS, benches=BENCHES):
    """The ENC of each group, the leakage and the total at one corner; a failed or unreadable run raises."""
    if not isinstance(points, int) or points < 1:
        raise ValueError(f"points: {points} is not a positive number of points a decade")
    if models not in MODELS:
        raise ValueError(f"models: {models} is not one of {', '.join(MODELS)}")
    if not Path(netlist).is_file():
        raise ValueError(f"netlist: {netlist} is missing")
    bench = Path(benches) / "enc.sp"
    if not bench.is_file():
        raise ValueError(f"benches: {bench} is missing")
    check_groups(groups)
    corner = read_corner(corner, limits)

    text = Path(netlist).read_text()
    bench_text = bench.read_text()
    bench_start = bench_band(bench_text)
    # the band reaches down to the bench's own start if that is lower, so that the two can be compared
    start = min(START, bench_start)
    edges = sorted({edge for edge in (10 * start, LOW, bench_start) if edge > start})
    try:
        amperes = units.parse(corner["params"]["ileak"])
    except (KeyError, ValueError):
        raise RunError(f"corner {corner['name']} has no leakage current ileak") from None
    folder = Path(out) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    plain, instances = plain_netlist(text, corner, models, folder)

    def split():
        run = folder / "budget"
        run.mkdir(parents=True, exist_ok=True)
        low_bands = "\n".join(LOW_BAND.format(points=points, start=start, edge=edge) for edge in edges)
        deck = run / "budget.sp"
        deck.write_text(DECK.format(start=start, stop=STOP, points=points, electron=ELECTRON,
                                    header=header(corner, models, run), netlist=plain.resolve(),
                                    benches=Path(benches).resolve(), low_bands=low_bands))
        figures = tempco.simulate(deck)
        return figures, (run / "run.txt").read_text(), run / "spectrum.txt"

    def check():
        return run_enc_bench(bench_text, corner, models, plain, folder / "enc")

    with ThreadPoolExecutor(2) as pool:
        split_run, check_run = pool.submit(timed, split), pool.submit(timed, check)
        (figures, output, spectrum), split_seconds = split_run.result()
        bench_enc, check_seconds = check_run.result()

    if len(figures.get("electron", [])) != 1 or not figures["electron"][0] > 0:
        raise RunError("the deck printed no positive electron")
    electron = figures["electron"][0]
    bands = read_bands(output)
    full = bands.get((start, STOP))
    if full is None or full["plot"] != "noise2":
        raise RunError(f"the band from {start:g} to {STOP:g} Hz was not the deck's first noise analysis")
    missing = [edge for edge in edges if (start, edge) not in bands]
    if missing:
        raise RunError(f"the deck printed no band up to {missing[0]:g} Hz")

    rows = {name: Group(name, after) for name, after, _ in groups}
    for instance, power in device_powers(full, instances).items():
        row = rows[group_of(instance, groups)]
        row.power += power
        row.devices[instance] = power
    for edge in edges:
        for row in rows.values():
            row.below[edge] = 0.0
        for instance, power in device_powers(bands[(start, edge)], instances).items():
            rows[group_of(instance, groups)].below[edge] += power

    hertz, gain2 = read_spectrum(spectrum)
    shot = 2 * ELECTRON * amperes
    leakage = Group(f"leakage, {amperes * 1e9:g} nA", False, shot * gain_area(hertz, gain2))
    leakage.below = {edge: shot * gain_area(hertz, gain2, edge) for edge in edges}
    return Budget(corner["name"], models, points, electron, list(rows.values()), leakage, bench_enc, bench_start,
                  {"budget": split_seconds, "enc": check_seconds}, start)


# report

def hertz_text(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def report(result, top=0):
    total = result.power()
    lines = [f"CSA noise budget at {result.corner}, {result.models} models, plain resistors, "
             f"{hertz_text(result.start)} to {hertz_text(STOP)} at {result.points} points a decade",
             "",
             f"| Group | ENC (e- rms) | Share of noise power | Below {LOW:g} Hz (e- rms) |",
             "|---|---|---|---|"]
    for row in result.rows:
        lines.append(f"| {row.name} | {result.enc(row.power):.1f} | {100 * row.power / total:.1f}% | "
                     f"{result.enc(row.below[LOW]):.1f} |")
    lines.append(f"| total | {result.total:.1f} | 100% | {result.enc(result.power(LOW)):.1f} |")

    after = [row for row in result.groups if row.after]
    lines += ["", f"| After the differentiator | ENC (e- rms) | Below {LOW:g} Hz (e- rms) | "
              f"Share of its power below {LOW:g} Hz |", "|---|---|---|---|"]
    for row in after:
        share = row.below[LOW] / row.power if row.power else 0.0
        lines.append(f"| {row.name} | {result.enc(row.power):.1f} | {result.enc(row.below[LOW]):.1f} | "
                     f"{100 * share:.1f}% |")
    power, below = sum(row.power for row in after), sum(row.below[LOW] for row in after)
    if power:
        lines.append(f"| together | {result.enc(power):.1f} | {result.enc(below):.1f} | "
                     f"{100 * below / power:.1f}% |")

    if top:
        devices = sorted(((power, instance, row.name) for row in result.groups
                          for instance, power in row.devices.items()), reverse=True)[:top]
        lines += ["", "| Device | Group | ENC (e- rms) | Share of noise power |", "|---|---|---|---|"]
        lines += [f"| {instance} | {group} | {result.enc(power):.1f} | {100 * power / total:.1f}% |"
                  for power, instance, group in devices]

    decade = result.total / result.enc(total - result.power(10 * result.start)) - 1
    lines += ["",
              f"One electron gives {result.electron * 1e6:.4g} uV at OUT.",
              f"The decade from {hertz_text(result.start)} to {hertz_text(10 * result.start)} adds "
              f"{100 * decade:.2f}% to the total ENC.",
              f"enc.sp on the same netlist gives {result.bench_enc:.1f} e- from {hertz_text(result.bench_start)}, "
              f"and the budget {result.over_bench_band():.1f} e- over the same band "
              f"({100 * result.deviation:+.2f}%).",
              f"Run time: {result.seconds['budget']:.1f} s for the budget deck and {result.seconds['enc']:.1f} s "
              f"for enc.sp, side by side."]
    if not result.agrees:
        lines.append(f"The budget and enc.sp differ by more than {100 * AGREEMENT:g}%.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_budget.py", description="The CSA's ENC split by source.")
    parser.add_argument("--netlist", default=str(NETLIST), help="default: %(default)s")
    parser.add_argument("--corner", default="tt_27", help="a corner of signoff/csa.limits.toml (default tt_27)")
    parser.add_argument("--points", type=int, default=20, help="points a decade (default 20)")
    parser.add_argument("--models", default="combined", help="combined or ngspice (default combined)")
    parser.add_argument("--out", default=str(OUT), help="run folder (default %(default)s)")
    parser.add_argument("--top", type=int, default=0, help="also list this many of the largest devices")
    args = parser.parse_args(argv)
    if args.top < 0:
        print(f"noise_budget: --top {args.top} is negative", file=sys.stderr)
        return 2
    try:
        result = budget(args.netlist, args.corner, args.out, points=args.points, models=args.models)
    except ValueError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 2
    except (RunError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(report(result, args.top))
    return 0 if result.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
