"""Every device size of a netlist, simulated alone at each corner with both of the kit's model libraries.

A size whose model bin does not evaluate (no operating point, or a current that is not a number) is reported
with its device, W, L, library, process and temperature.  A MOS size is its width per finger (W/nf, as
xschem writes W for all fingers) and its length.
"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import count
from pathlib import Path

from .tempco import RunError, corner_library

LIBRARIES = ("combined", "ngspice")
PREFIX = "sky130_fd_pr__"
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_x?high_po(?:_(\d+)p(\d+))?", re.I)
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.I)
TERMINALS = {"mos": 4, "resistor": 3, "capacitor": 2}
# the families that tempco's reduced corner library holds; any other MOS loads the kit's whole corner
REDUCED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}

INSTANCE = re.compile(r"^(\S+)\s+(.*?)\b(sky130_fd_pr__\w+)(.*)$", re.I)
PARAMETER = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+)""")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
# parameters that only repeat a device, which a single instance leaves out
REPEATS = {"m", "mult", "mf"}

PROBE = re.compile(r"^i\((\w+)\)\s*=\s*(\S+)$", re.I)
ERROR = re.compile(r"\berror\b|fatal|can't|cannot|could not|not found|unknown|aborted", re.I)
OP_FAILED = re.compile(r"timestep too small|operating point could not be simulated|dc solution failed|"
                       r"op simulation\(s\) aborted", re.I)
# what signoff's ngspice start-up file holds for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


@dataclass(frozen=True)
class Size:
    device: str
    w: float
    l: float
    extra: str = field(default="", compare=False)
    uses: tuple = field(default=(), compare=False)

    @property
    def kind(self):
        return kind(self.device)

    def __str__(self):
        text = f"{self.device[len(PREFIX):]} W {self.w:g} L {self.l:g}"
        return text + " per finger" if self.kind == "mos" else text

    def where(self):
        files = {}
        for netlist, name in self.uses:
            files.setdefault(netlist, []).append(name)
        parts = []
        for netlist, names in files.items():
            shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
            parts.append(f"{shown} in {netlist}")
        return "; ".join(parts)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.process}, {self.temp:g} C"


@dataclass
class Failure:
    library: str
    corner: Corner
    size: Size = None
    reason: str = ""

    def __str__(self):
        if self.size is None:
            return f"the {self.library} deck at {self.corner} did not run: {self.reason}"
        return (f"{self.size} ({self.size.where()}) does not evaluate with the {self.library} models at "
                f"{self.corner}: {self.reason}")


def kind(device):
    if MOS.fullmatch(device):
        return "mos"
    if RESISTOR.fullmatch(device):
        return "resistor"
    if CAPACITOR.fullmatch(device):
        return "capacitor"
    return None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"netlist: continuation without a line before it: {line.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def number(value, name, line):
    value = value.strip("'\"")
    if not NUMBER.match(value):
        raise ValueError(f"netlist: {name}={value} is not a plain number in: {line}")
    return float(value)


def instance(line, source):
    """The Size of one device line, with the line's own parameters kept for the simulation."""
    match = INSTANCE.match(line)
    if not match:
        raise ValueError(f"netlist: unreadable device line: {line}")
    name, nodes, device, rest = match.group(1), match.group(2).split(), match.group(3).lower(), match.group(4)
    found = kind(device)
    if found is None:
        raise ValueError(f"netlist: no bias is known for {device}: {line}")
    if len(nodes) != TERMINALS[found]:
        raise ValueError(f"netlist: {device} takes {TERMINALS[found]} nodes, {name} has {len(nodes)}: {line}")
    if rest and not rest[0].isspace():
        raise ValueError(f"netlist: unreadable device line: {line}")
    params = {}
    for key, value in PARAMETER.findall(rest):
        params[key.lower()] = value
    if PARAMETER.sub("", rest).strip():
        raise ValueError(f"netlist: unparsed text {PARAMETER.sub('', rest).strip()!r} in: {line}")

    suffix = RESISTOR.fullmatch(device)
    if "w" not in params and suffix and suffix.group(1):
        params["w"] = f"{suffix.group(1)}.{suffix.group(2)}"
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"netlist: {name} has no {key.upper()}: {line}")
    w, l = number(params["w"], "W", line), number(params["l"], "L", line)
    fingers = number(params.get("nf", "1"), "nf", line) if found == "mos" else 1
    if w <= 0 or l <= 0 or fingers < 1 or fingers != int(fingers):
        raise ValueError(f"netlist: {name} has W={w:g} L={l:g} nf={fingers:g}: {line}")

    # the first instance of a size lends its other parameters (areas, perimeters, sa, sb) to the deck
    extra = " ".join(f"{key}={value}" for key, value in PARAMETER.findall(rest)
                     if key.lower() not in {"w", "l", "nf"} | REPEATS)
    return Size(device, round(w / fingers, 6), round(l, 6), extra, ((source, name),))


def merge(*groups):
    """Unique sizes, sorted, each with every instance that uses it."""
    found = {}
    for group in groups:
        for size in group:
            kept = found.get(size)
            found[size] = size if kept is None else Size(size.device, size.w, size.l, kept.extra,
                                                         kept.uses + size.uses)
    return sorted(found.values(), key=lambda size: (size.device, size.w, size.l))


def read(netlist):
    """The unique device sizes of a SPICE netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise ValueError(f"netlist: {path} does not exist")
    sizes = []
    for line in logical_lines(path.read_text()):
        if line.startswith(".") or PREFIX not in line.lower():
            continue
        sizes.append(instance(line, path.name))
    if not sizes:
        raise ValueError(f"netlist: {path} holds no {PREFIX} device")
    return merge(sizes)


def corners(limits):
    """The (process, temperature, supply) of every corner of a limits file, once each."""
    path = Path(limits)
    if not path.is_file():
        raise ValueError(f"limits: {path} does not exist")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"limits: {path} cannot be read: {error}")
    found = []
    for entry in entries:
        try:
            corner = Corner(str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"limits: corner {entry.get('name')!r} in {path} needs process, temp and vdd")
        if corner not in found:
            found.append(corner)
    if not found:
        raise ValueError(f"limits: {path} has no [[corner]]")
    return found


def section(path, name):
    """The lines of a section of a model library, with its includes and called sections as whole paths."""
    if not path.is_file():
        raise RunError(f"model file {path} is missing")
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", path.read_text(), re.S | re.M | re.I)
    if not match:
        raise RunError(f"{path} has no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".lib":
            if len(words) < 3:
                raise RunError(f"{path}: unreadable line {line.strip()}")
            lines += section(path.parent / words[1], words[2])
        elif words[0].lower() == ".include":
            included = path.parent / words[1]
            if not included.is_file():
                raise RunError(f"model file {included} is missing")
            lines.append(f".include {included}")
        else:
            lines.append(line.strip())
    return lines


def models(library, corner, sizes, folder, kit):
    """The lines that load a library at the corner's process with typical passives."""
    if library == "combined":
        return section(kit / "libs.tech" / "combined" / "sky130.lib.spice", corner.process)
    root = kit / "libs.tech" / "ngspice"
    if not (root / "sky130.lib.spice").is_file():
        raise RunError(f"model file {root / 'sky130.lib.spice'} is missing")
    if all(size.device in REDUCED for size in sizes if size.kind == "mos"):
        reduced = corner_library({"name": corner.process, "process": corner.process}, root, folder)
        return [f".include {reduced.resolve()}"]
    return [f".lib {root / 'sky130.lib.spice'} {corner.process}"]


def bias(index, size, vdd):
    """Instance lines and the sources whose current is printed, each on nodes of its own."""
    device = f"{size.device} w={size.w:.10g} l={size.l:.10g}"
    if size.kind == "mos":
        lines, probes = [], []
        pmos = MOS.fullmatch(size.device).group(1).lower() == "p"
        rail, on = (vdd, 0) if pmos else (0, vdd)
        # zero bias, gate and drain at half the supply, and gate on with the drain at the source (a switch or
        # pseudo-resistor)
        states = {"z": (0, 0, 0, 0), "h": (vdd / 2, vdd / 2, rail, rail), "s": (rail, on, rail, rail)}
        for state, volts in states.items():
            nodes = [f"n{index}{state}{terminal}" for terminal in "dgsb"]
            lines.append(f"x{index}{state} {' '.join(nodes)} {device} nf=1 {size.extra}".rstrip())
            for terminal, node, value in zip("dgsb", nodes, volts):
                lines.append(f"v{index}{state}{terminal} {node} 0 {value:.6g}")
            probes.append(f"v{index}{state}d")
        return lines, probes
    nodes = [f"n{index}p", f"n{index}m"] + ([f"n{index}b"] if size.kind == "resistor" else [])
    lines = [f"x{index} {' '.join(nodes)} {device} {size.extra}".rstrip(), f"v{index}p n{index}p 0 0.1"]
    lines += [f"v{index}{node[-1]} {node} 0 0" for node in nodes[1:]]
    return lines, [f"v{index}p"]


def deck(path, library, corner, head, sizes):
    lines = [f"* device sizes alone, {library} models at {corner}", *head, ".option seed=1", f".temp {corner.temp:g}"]
    probes = []
    for index, size in enumerate(sizes):
        instance_lines, instance_probes = bias(index, size, corner.vdd)
        lines += instance_lines
        probes += instance_probes
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i({probe})" for probe in probes]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return probes


def simulate(path, probes):
    """None when every probe reads a number; the reason when the operating point fails or reads nan.

    A deck that ngspice cannot read or run raises RunError, since no size is to blame for it.
    """
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(path.parent))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              env=environment)
    except OSError as error:
        raise RunError(f"ngspice cannot be started: {error}")
    log = done.stdout + "\n" + done.stderr
    path.with_suffix(".log").write_text(log)

    failed = OP_FAILED.search(log)
    if failed:
        lines = [line.strip() for line in log.splitlines() if OP_FAILED.search(line) and ERROR.search(line)]
        return re.sub(r"^error:\s*", "", lines[0], flags=re.I) if lines else failed.group(0)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line) and not line.startswith("Warning")]
    if errors:
        raise RunError(errors[0])
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}")

    values = {}
    for line in done.stdout.splitlines():
        match = PROBE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise RunError(f"unparsed value: {line.strip()}")
    missing = [probe for probe in probes if probe not in values]
    if missing:
        raise RunError(f"no current printed for {', '.join(missing[:3])}")
    for probe in probes:
        if not math.isfinite(values[probe]):
            return f"i({probe}) is {values[probe]}"
    return None


def evaluate(sizes, library, corner, folder, kit):
    """The failures of one library at one corner; a failing deck is halved until each failing size stands alone."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    runs = count()

    def split(group):
        path = folder / f"run{next(runs)}.sp"
        reason = simulate(path, deck(path, library, corner, head, group))
        if reason is None:
            return []
        if len(group) == 1:
            return [Failure(library, corner, group[0], reason)]
        half = len(group) // 2
        found = split(group[:half]) + split(group[half:])
        return found or [Failure(library, corner, None, f"{len(group)} sizes together fail ({reason}), "
                                                        f"though each half evaluates")]

    try:
        head = models(library, corner, sizes, folder, kit)
        return split(list(sizes))
    except (RunError, OSError) as error:
        return [Failure(library, corner, None, str(error))]


def check(sizes, corners, folder, kit=None, libraries=LIBRARIES, workers=2):
    """Every failure of every size, library and corner; an empty list when all of them evaluate."""
    sizes, corners = list(sizes), list(corners)
    if not sizes:
        raise ValueError("sizes: there is no device size to simulate")
    if not corners:
        raise ValueError("corners: there is no corner to simulate at")
    unknown = [library for library in libraries if library not in LIBRARIES]
    if unknown or not libraries:
        raise ValueError(f"libraries: each is one of {', '.join(LIBRARIES)}, not {unknown or 'none'}")
    if workers < 1:
        raise ValueError(f"workers: {workers} is less than one")
    kit = Path(kit) if kit else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

    def task(pair):
        library, corner = pair
        name = f"{library}_{corner.process}_{corner.temp:g}C_{corner.vdd:g}V"
        return evaluate(sizes, library, corner, Path(folder) / name, kit)

    pairs = [(library, corner) for library in libraries for corner in corners]
    with ThreadPoolExecutor(workers) as pool:
        return [failure for found in pool.map(task, pairs) for failure in found]
