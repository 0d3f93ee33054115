import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from olaprimkit.tempco import RunError, corner_library, generic_resistors, kit_models, parse

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "blocks" / "csa" / "csa.spice"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
BENCHES = ROOT / "blocks" / "csa" / "benches"
OUT = ROOT / "build" / "csa_study" / "preamp"

# names in csa.spice
NAMES = {
    "cell": "csa",
    "ports": ("VDD", "VSS", "IN", "PRE", "OUT"),
    "input": "IN",
    "follower": "PF",
    "pole_zero": "X",
    "cascodes": ("XMC", "XMNC"),
}

PROBE_CELL = "csa_probe"
PROBE_NODE = "PFL"
PROBE_SOURCES = ("vprobe", "iprobe")

CDET = "10p"
CDET_LOOP = "1p"
CHARGE = 150e-15
CHARGE_START = 100e-9
WINDOW = 2e-6
SWEEP = "ac dec 40 1 10g"
GAIN_POINTS = {"a_1": 1, "a_1k": 1e3, "a_100k": 100e3, "a_300k": 300e3}
GUARD = 1e-3
POINTS = ("rest", "min")

A0_TARGET = 72.0
F_U_TARGET = 120e6
POLE_RATIO_TARGET = 3.0
CASCODE_TARGET = 2.0

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SHEETS = {None: "nom", "high": "high", "low": "low"}
RESCAP = {None: "typical", "high": "high", "low": "low"}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
MODELS = ("combined", "ngspice")


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line + " ", re.I)), None)
    if start is None:
        raise RunError(f"no subckt {name} in the netlist")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise RunError(f"subckt {name} has no .ends")
    return lines[start:end + 1]


TWO_NODES = set("rclvidbfh")
KEYWORDS = {"vol", "cur", "value", "poly", "table"}


def node_count(words):
    letter = words[0][0].lower()
    if letter == "x":
        return next((k for k, word in enumerate(words) if "=" in word), len(words)) - 2
    if letter in TWO_NODES:
        return 2
    if letter in "eg":
        if len(words) > 3 and (words[3].lower() in KEYWORDS or "=" in words[3] or "(" in words[3]):
            return 2
        return 4
    if letter == "m":
        return 4
    if letter in "qj":
        return 3
    raise RunError(f"unparsed device line: {' '.join(words)}")


def device(line):
    """(name, nodes, the rest of the line) of a device line, or None for a comment or a dot line."""
    words = line.split()
    if not words or words[0][0] in "*.":
        return None
    count = node_count(words)
    if count < 1 or len(words) < count + 1:
        raise RunError(f"unparsed device line: {line.strip()}")
    return words[0], words[1:count + 1], words[count + 1:]


def check_ports(lines):
    ports = lines[0].split()[2:]
    if [port.upper() for port in ports] != list(NAMES["ports"]):
        raise RunError(f"subckt {NAMES['cell']} has ports {' '.join(ports)}, the study expects "
                       f"{' '.join(NAMES['ports'])}")
    return ports


def probe_cell(text):
    """The cell as csa_probe, with PF split at a double-injection probe.

    Every device on PF that also reaches IN or the pole-zero node (Cf, Mf and the pole-zero copies) is moved to
    PFL, so the follower and whatever else loads PF alone stay on the driving side.
    """
    lines = subcircuit(text, NAMES["cell"])
    ports = check_ports(lines)
    pf, far = NAMES["follower"].upper(), {NAMES["input"].upper(), NAMES["pole_zero"].upper()}
    out = [" ".join([".subckt", PROBE_CELL, *ports])]
    moved, kept, nets, names = [], [], set(), set()
    for line in lines[1:-1]:
        parsed = device(line)
        if parsed:
            name, nodes, rest = parsed
            names.add(name.lower())
            upper = [node.upper() for node in nodes]
            nets.update(upper)
            if pf in upper:
                if far & set(upper):
                    nodes = [PROBE_NODE if node.upper() == pf else node for node in nodes]
                    moved.append(name)
                else:
                    kept.append(name)
            line = " ".join([name, *nodes, *rest])
        out.append(line)

    if pf not in nets:
        raise RunError(f"no net {NAMES['follower']} in subckt {NAMES['cell']}")
    if PROBE_NODE in nets:
        raise RunError(f"subckt {NAMES['cell']} already has a net {PROBE_NODE}")
    if not moved:
        raise RunError(f"no device on {NAMES['follower']} reaches {' or '.join(sorted(far))}")
    if not kept:
        raise RunError(f"nothing drives {NAMES['follower']} once the feedback devices are moved")
    if names & set(PROBE_SOURCES):
        raise RunError(f"subckt {NAMES['cell']} already has a device named {' or '.join(PROBE_SOURCES)}")

    # the 0 V source and the 0 A source leave the operating point as it is
    out += [f"{PROBE_SOURCES[0]} {NAMES['follower']} {PROBE_NODE} dc 0 ac 0",
            f"{PROBE_SOURCES[1]} 0 {PROBE_NODE} dc 0 ac 0"]
    out.append(f".ends {PROBE_CELL}")
    return "\n".join(out) + "\n", moved, kept


def cascode_models(text, names=None):
    names = NAMES["cascodes"] if names is None else names
    if not names:
        raise RunError("no cascode is listed")
    found = {}
    for line in subcircuit(text, NAMES["cell"])[1:-1]:
        parsed = device(line)
        if parsed:
            name, nodes, rest = parsed
            found[name.upper()] = rest[0] if name[0] in "xX" and rest else None
    models = {}
    for name in names:
        if name.upper() not in found:
            raise RunError(f"no device {name} in subckt {NAMES['cell']}")
        model = found[name.upper()]
        if not model or not MOS.match(model):
            raise RunError(f"{name} is not a sky130 MOS subcircuit")
        models[name] = model.lower()
    return models


# decks

def read_corners(limits=LIMITS):
    try:
        listed = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"corners unreadable: {error}") from None
    if not listed:
        raise RunError(f"no corner in {limits}")
    names = [corner.get("name") for corner in listed]
    if None in names or len(set(names)) != len(names):
        raise RunError(f"{limits}: a corner without a name, or a name listed twice")
    return listed


def parameters(corner):
    params = {"vdd": corner["vdd"], **corner.get("params", {}), "cdet": CDET}
    return [".option seed=1", f".temp {corner['temp']}"] + [f".param {name}={value}" for name, value in params.items()]


def combined_header(corner):
    process = corner["process"]
    for key in ("res", "cap"):
        if corner.get(key) not in SHEETS:
            raise RunError(f"corner {corner['name']}: unknown {key} {corner.get(key)}")
    rescap = f"res_{RESCAP[corner.get('res')]}__cap_{RESCAP[corner.get('cap')]}"
    continuous, corners, passives = KIT / "continuous", KIT / "corners", KIT / "rescap"
    files = [continuous / f"parameters_fet_{process}.spice",
             continuous / f"parameters_res_{SHEETS[corner.get('res')]}.spice",
             continuous / f"parameters_cap_{SHEETS[corner.get('cap')]}.spice"]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [corners / f"{process}.spice", corners / process / "specialized_cells.spice",
              passives / f"{rescap}.spice", passives / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise RunError(f"no kit file {path}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return lines + [f".include {path}" for path in files]


def prepare_models(corner, library, folder):
    """Header lines of the corner's models, with the .spiceinit that they need written into the folder."""
    if library == "combined":
        (folder / ".spiceinit").write_text(SPICEINIT)
        return combined_header(corner)
    root = kit_models()
    shutil.copy(root / "spinit", folder / ".spiceinit")
    return [f".include {corner_library(corner, root, folder).resolve()}"]


def device_path(name, model):
    return f"@m.xdut.{name.lower()}.m{model}"


def guard_lines(models, what):
    lines = []
    for name, model in models.items():
        lines += [f"if abs(abs({device_path(name, model)}[vds]) - $vds_rest_{name.lower()}) > {GUARD:g}",
                  f'  echo "error: the {what} ran from another operating point ({name})"', "  quit 1", "end"]
    return lines


def deck(corner, cell, models, header):
    pf, pfl = f"v(xdut.{NAMES['follower'].lower()})", f"v(xdut.{PROBE_NODE.lower()})"
    vprobe, iprobe = f"v.xdut.{PROBE_SOURCES[0]}", f"i.xdut.{PROBE_SOURCES[1]}"
    peak = 2 * CHARGE / 2e-9
    stop = CHARGE_START + WINDOW
    rest = [f"let {kind}_rest_{name.lower()} = abs({device_path(name, model)}[{kind}])"
            for name, model in models.items() for kind in ("vds", "vdsat")]
    rest_names = [f"{kind}_rest_{name.lower()}" for name in models for kind in ("vds", "vdsat")]
    # the rest values are carried as variables, because a vector stays behind in the op's plot
    carried = [f'set {label} = "$&{label}"' for label in ["pre_rest", *rest_names]]
    saved = [f"{device_path(name, model)}[{kind}]" for name, model in models.items() for kind in ("vds", "vdsat")]
    lowest = []
    for name, model in models.items():
        for kind in ("vds", "vdsat"):
            lowest += [f"meas tran {kind}_at_min find {device_path(name, model)}[{kind}] at=t_min",
                       f"let {kind}_min_{name.lower()} = abs({kind}_at_min)"]
    low_names = [f"{kind}_min_{name.lower()}" for name in models for kind in ("vds", "vdsat")]
    gain_meas = [f"meas ac {label} find gain at={hertz:g}" for label, hertz in GAIN_POINTS.items()]

    lines = [
        f"csa preamplifier at {corner['name']}: forward gain, PF's pole, loop gain and cascode headroom",
        *header,
        *parameters(corner),
        f".include {Path(cell).resolve()}",
        f"xdut vdd 0 in pre out {PROBE_CELL}",
        "vvdd vdd 0 {vdd}",
        "cdet in 0 {cdet}",
        "cl out 0 {cl}",
        "ileak 0 in {ileak}",
        "iac 0 in dc 0 ac 0",
        f"iq 0 in pwl(0 0 {CHARGE_START:g} 0 {CHARGE_START + 1e-9:g} {peak:g} {CHARGE_START + 2e-9:g} 0)",
        f".include {BENCHES / 'nodeset.spice'}",
        "",
        ".control",
        "set num_threads=1",
        f".include {BENCHES / 'operating_point.spice'}",
        "let pre_rest = v(pre)",
        *rest,
        f"print pre_rest {' '.join(rest_names)}",
        *carried,
        "",
        "* gain and PF's pole, both ratios to IN's voltage, so Cdet does not move them",
        "alter iac ac=1",
        SWEEP,
        *guard_lines(models, "forward sweep"),
        f"let gain = mag({pf} / v(in))",
        *gain_meas,
        "meas ac f_u when gain=1 fall=1",
        f"let follower = mag({pf} / v(pre))",
        "let follower_rel = follower / follower[0]",
        f"meas ac pf_pole when follower_rel={1 / math.sqrt(2):.7f} fall=1",
        f"print {' '.join(GAIN_POINTS)} f_u pf_pole",
        "alter iac ac=0",
        "",
        f"* loop gain at Cdet = {CDET_LOOP} by double injection between the follower and PF's feedback devices",
        f"alter cdet {CDET_LOOP}",
        f"alter {vprobe} ac=1",
        SWEEP,
        *guard_lines(models, "voltage injection"),
        "set voltage_plot = $curplot",
        f"alter {vprobe} ac=0",
        f"alter {iprobe} ac=1",
        SWEEP,
        *guard_lines(models, "current injection"),
        f"alter {iprobe} ac=0",
        f"let tv = -{{$voltage_plot}}.{pf} / {{$voltage_plot}}.{pfl}",
        f"let ti = -i({vprobe}) / (i({vprobe}) + 1)",
        "let loop = (tv * ti - 1) / (tv + ti + 2)",
        "let loop_db = db(loop)",
        "let loop_phase = 180 / pi * cph(loop)",
        "meas ac f_cross when loop_db=0 fall=1",
        "meas ac phase_cross find loop_phase at=f_cross",
        "let pm = 180 + phase_cross",
        "print f_cross pm",
        "",
        f"* {CHARGE * 1e15:g} fC as a 2 ns triangle, cascodes read at PRE's lowest point",
        f"alter cdet {CDET}",
        f"save v(pre) {' '.join(saved)}",
        f"tran 1n {stop:g} 0 2n",
        "meas tran pre_start find v(pre) at=0",
        f"if abs(pre_start - $pre_rest) > {GUARD:g}",
        '  echo "error: the transient ran from another operating point"',
        "  quit 1",
        "end",
        f"meas tran pre_min min v(pre) from={CHARGE_START:g} to={stop:g}",
        f"meas tran t_min min_at v(pre) from={CHARGE_START:g} to={stop:g}",
        *lowest,
        f"print pre_min t_min {' '.join(low_names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(path):
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"ngspice cannot be started: {error}") from None
    output = done.stdout + "\n" + done.stderr
    (path.parent / "run.txt").write_text(output)
    figures = parse(output)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}")
    return figures


# figures

def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise RunError(f"{name} was not printed")
    if len(values) != 1:
        raise RunError(f"{name} was printed {len(values)} times")
    return values[0]


@dataclass
class Headroom:
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    @property
    def ratio(self):
        return self.vds / self.vdsat


@dataclass
class Corner:
    name: str
    gains: dict
    f_u: float
    pf_pole: float
    f_cross: float
    pm: float
    pre_rest: float
    pre_min: float
    t_min: float
    cascodes: dict = field(default_factory=dict)

    @property
    def a0_db(self):
        return 20 * math.log10(self.gains["a_1"])

    @property
    def pole_ratio(self):
        return self.pf_pole / self.f_cross


def wrapped(margin):
    """A phase margin in (-180, 180] degrees; the deck's continuous phase can carry whole turns."""
    return 180.0 - (180.0 - margin) % 360.0


def corner_result(name, figures, cascodes=None):
    cascodes = NAMES["cascodes"] if cascodes is None else cascodes
    values = {key: figure(figures, key) for key in
              [*GAIN_POINTS, "f_u", "pf_pole", "f_cross", "pm", "pre_rest", "pre_min", "t_min"]}
    values["pm"] = wrapped(values["pm"])
    for key, value in values.items():
        if key != "pm" and not value > 0:
            raise RunError(f"{key} = {value:g} is not positive")
    result = Corner(name, {key: values[key] for key in GAIN_POINTS}, *[values[key] for key in
                    ("f_u", "pf_pole", "f_cross", "pm", "pre_rest", "pre_min", "t_min")])
    for device_name in cascodes:
        for point in POINTS:
            label = f"{point}_{device_name.lower()}"
            vdsat = figure(figures, f"vdsat_{label}")
            if not vdsat > 0:
                raise RunError(f"vdsat_{label} = {vdsat:g} is not positive")
            result.cascodes[(device_name, point)] = Headroom(figure(figures, f"vds_{label}"), vdsat)
    return result


def worst(items):
    """The least value with its key; equal values go to the first key in sorted order."""
    if not items:
        raise RunError("nothing to judge")
    return min(items, key=lambda item: (item[1], str(item[0])))


@dataclass
class Target:
    label: str
    unit: str
    least: float
    key: str | tuple
    value: float
    count: int
    held: int
    failed: int = 0

    @property
    def met(self):
        return self.value >= self.least and not self.failed


def held_at(items, least):
    return sum(1 for _, value in items if value >= least)


def targets(results, failed=0):
    """Each target's worst corner among the corners that ran; a corner that did not run holds no target."""
    gains = [(result.name, result.a0_db) for result in results]
    speeds = [(result.name, result.f_u / 1e6) for result in results]
    ratios = [(result.name, result.pole_ratio) for result in results]
    # a corner holds the headroom target only with every cascode at both points
    headroom = [worst([((result.name, device_name, point), room.ratio)
                       for (device_name, point), room in result.cascodes.items()]) for result in results]
    found = []
    for label, unit, least, items in (("A0", "dB", A0_TARGET, gains), ("f_u", "MHz", F_U_TARGET / 1e6, speeds),
                                       (f"PF pole over the crossover at {CDET_LOOP}", "", POLE_RATIO_TARGET, ratios),
                                       ("cascode Vds/Vdsat", "", CASCODE_TARGET, headroom)):
        key, value = worst(items)
        found.append(Target(label, unit, least, key, value, len(items) + failed, held_at(items, least), failed))
    return found


# report

def table(results, failures, order=None, cascodes=None):
    """A markdown line a corner, in the given order of names, or the results before the failures."""
    cascodes = NAMES["cascodes"] if cascodes is None else cascodes
    head = ["Corner", "A0 (dB)", "A at 1 kHz", "A at 100 kHz", "A at 300 kHz", "f_u (MHz)", "PF pole (MHz)",
            f"crossover at {CDET_LOOP} (MHz)", "pole / crossover", "PM (deg)", "PRE rest (V)", "PRE min (V)"]
    for name in cascodes:
        head += [f"{name} rest: Vds-Vdsat (mV), Vds/Vdsat", f"{name} at PRE min"]
    rows = {}
    for result in results:
        cells = [result.name, f"{result.a0_db:.1f}", f"{result.gains['a_1k']:.0f}", f"{result.gains['a_100k']:.0f}",
                 f"{result.gains['a_300k']:.0f}", f"{result.f_u / 1e6:.1f}", f"{result.pf_pole / 1e6:.1f}",
                 f"{result.f_cross / 1e6:.1f}", f"{result.pole_ratio:.2f}", f"{result.pm:.1f}",
                 f"{result.pre_rest:.3f}", f"{result.pre_min:.3f}"]
        for name in cascodes:
            for point in POINTS:
                room = result.cascodes[(name, point)]
                cells.append(f"{room.margin * 1000:.0f}, {room.ratio:.2f}")
        rows[result.name] = "| " + " | ".join(cells) + " |"
    for name, error in failures:
        rows[name] = f"| {name} | failed: {error} |" + " |" * (len(head) - 2)
    names = list(rows) if order is None else [name for name in order if name in rows]
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + [rows[name] for name in names]


def verdict_lines(found):
    lines = []
    for target in found:
        where = target.key
        if isinstance(where, tuple):
            corner, device_name, point = where
            where = f"{device_name} at {'rest' if point == 'rest' else 'PRE min'}, {corner}"
        unit = f" {target.unit}" if target.unit else ""
        lines.append(f"{target.label}: worst {target.value:.2f}{unit} at {where}, target at least "
                     f"{target.least:g}{unit}, held at {target.held} of {target.count} corners, "
                     f"{'met' if target.met else 'missed'}")
    if found and found[0].failed:
        lines.append(f"{found[0].failed} corners did not run, so no target is met")
    return lines


# the study

def run_corner(task):
    corner, cell, models, library, out = task
    folder = Path(out) / corner["name"]
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        header = prepare_models(corner, library, folder)
        path = folder / "preamp.sp"
        path.write_text(deck(corner, cell, models, header))
        return corner["name"], simulate(path), None
    except (RunError, OSError) as error:
        return corner["name"], None, str(error)


def study(netlist=NETLIST, limits=LIMITS, out=OUT, jobs=2, models="combined", corners=None):
    """Results of the corners that ran and (corner, message) of those that did not, in the limits' order."""
    if models not in MODELS:
        raise ValueError(f"models must be one of {', '.join(MODELS)}, not {models!r}")
    if not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a positive integer, not {jobs!r}")
    for label, path in (("netlist", netlist), ("limits", limits)):
        if not Path(path).is_file():
            raise ValueError(f"{label}: {path} is missing")
    listed = read_corners(limits)
    if corners is not None:
        unknown = sorted(set(corners) - {corner["name"] for corner in listed})
        if unknown:
            raise ValueError(f"corners: {', '.join(unknown)} not in {limits}")
        listed = [corner for corner in listed if corner["name"] in corners]
    if not listed:
        raise ValueError("corners: none selected")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on the PATH")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RunError(f"netlist unreadable: {error}") from None
    probe, _, _ = probe_cell(text)
    devices = cascode_models(text)

    # the runs read one copy, so an export during the study cannot change it
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cell = out / "cell.spice"
    cell.write_text(generic_resistors(text) + "\n" + probe)

    tasks = [(corner, cell, devices, models, out) for corner in listed]
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        finished = list(pool.map(run_corner, tasks))

    results, failures = [], []
    for name, figures, error in finished:
        if error is None:
            try:
                results.append(corner_result(name, figures, list(devices)))
                continue
            except RunError as problem:
                error = str(problem)
        failures.append((name, error))
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="preamp.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--corners", default=None, help="a comma-separated subset of the limits' corners")
    parser.add_argument("--models", choices=MODELS, default="combined",
                        help="signoff's combined library, or the kit's libs.tech/ngspice one")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"preamp: --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
        return 2
    if not Path(args.netlist).is_file():
        print(f"preamp: netlist {args.netlist} is missing", file=sys.stderr)
        return 2
    if not Path(args.limits).is_file():
        print(f"preamp: limits {args.limits} are missing", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        results, failures = study(args.netlist, args.limits, args.out, args.jobs, args.models,
                                  args.corners.split(",") if args.corners else None)
    except ValueError as error:
        print(f"preamp: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"preamp: {error}", file=sys.stderr)
        return 1
    order = [corner["name"] for corner in read_corners(args.limits)]

    print(f"A = |v(PF)/v(IN)| at Cdet = {CDET}, A0 at 1 Hz. PF pole at -3 dB of v(PF)/v(PRE). Loop gain at "
          f"Cdet = {CDET_LOOP} by a Tian probe at {NAMES['follower']}, with the {args.models} models.")
    print("\n".join(table(results, failures, order)))
    print()
    if results:
        print("\n".join(verdict_lines(targets(results, len(failures)))))
    print(f"{len(results) + len(failures)} corners in {time.monotonic() - start:.0f} s with {args.jobs} workers")
    return 1 if failures or not results else 0


if __name__ == "__main__":
    sys.exit(main())
