import argparse
import hashlib
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from olaprimkit.tempco import RunError, simulate

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "blocks" / "tia" / "tia.spice"
SETTINGS = ROOT / "signoff" / "tia.toml"
EXTRACTED = ROOT / "build" / "extracted" / "tia.spice"
RECORD = Path(__file__).with_name("local_loop.md")

PM_LIMIT = 45.0
MARGIN_LIMIT = 50.0
SMALL_C0 = "2p"
FULL_SCALE = 0.5
DEVICES = ("XMA", "XMB", "XMQ1", "XML0", "XML1", "XM2", "XMQ2", "XMF", "XMS1")
POINTS = ("zero", "full")
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
ESTIMATES = (("Y", "VSS", 100e-15), ("X1", "VSS", 100e-15), ("FB", "IN", 50e-15), ("TAIL", "VSS", 300e-15))
PASSIVES = {None: ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
            "low": ("low", "res_low__cap_low")}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# the extracted netlist's reader, shared with the parasitics study
READER_SPEC = importlib.util.spec_from_file_location("parasitics", Path(__file__).with_name("parasitics.py"))
reader = importlib.util.module_from_spec(READER_SPEC)
READER_SPEC.loader.exec_module(reader)

# the benches' start near the operating point, without its comment lines
NODESET_FILE = ROOT / "blocks" / "tia" / "benches" / "nodeset.spice"
NODESET = "\n".join(line for line in NODESET_FILE.read_text().splitlines() if not line.startswith("*"))
if "v(xdut.y)=" not in NODESET:
    raise RuntimeError("the benches' nodeset no longer sets v(xdut.y), which the split cell replaces")
SPLIT_NODESET = re.sub(r"v\(xdut\.y\)=(\S+)", r"v(y)=\1 v(yl)=\1", NODESET)

PROBE_BENCH = """xdut vdd 0 in out out y yl tia_split
vvdd vdd 0 {{vdd}}
cin in 0 {{c0}}
cl out 0 {{cl}}
iin in 0 dc 0 ac 0
vprobe y yl dc 0 ac 0
iprobe 0 yl dc 0 ac 0

{nodeset}

.control
set num_threads=1
alter vprobe ac=1
ac dec 40 100k 3g
alter vprobe ac=0
alter iprobe ac=1
ac dec 40 100k 3g
let tv = -ac1.v(y) / ac1.v(yl)
let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac crossover when gain_db=0 fall=1
meas ac phase_at find phase at=crossover
let pm = 180 + phase_at
let f_cross = crossover / 1e6
print pm f_cross
.endc
.end
"""

MARGIN_BENCH = """xdut vdd 0 in out out tia
vvdd vdd 0 {{vdd}}
cin in 0 {{c0}}
cl out 0 {{cl}}
iin in 0 dc 0 ac 0

{nodeset}

.control
set num_threads=1
op
{zero}

alter iin ac=1
ac lin 1 100k 100k
let full = {full_scale} / vm(out)
alter iin ac=0
alter iin dc = $&full
op
{full}
.endc
.end
"""


# netlist text

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name="tia"):
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line + " ", re.I)), None)
    if start is None:
        raise RunError(f"no subckt {name} in the netlist")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise RunError(f"subckt {name} has no .ends")
    return lines[start:end + 1]


def instance(line):
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    count = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if count < 3:
        raise RunError(f"unparsed instance line: {line.strip()}")
    return words[0], words[1:count - 1], words[count - 1], " ".join(words[count:])


def instances(text, name="tia"):
    found = {}
    for line in subcircuit(text, name)[1:-1]:
        parsed = instance(line)
        if parsed:
            found[parsed[0].upper()] = parsed
    return found


def subckt_nets(text, name="tia"):
    """Every net of the subckt, by its upper-case name, in the netlist's own spelling."""
    lines = subcircuit(text, name)
    nets = {port.upper(): port for port in lines[0].split()[2:]}
    for line in lines[1:-1]:
        parsed = instance(line)
        if parsed:
            for node in parsed[1]:
                nets.setdefault(node.upper(), node)
    return nets


def split_cell(text, wiring, driver="Y", far="IN", load="YL"):
    """A copy of the tia subckt, tia_split, with the Cfb units and the gates on Y moved to YL.

    The wiring capacitors (net, net, F) are added between their own nets, so one on Y stays on the driver side.
    """
    lines = subcircuit(text, "tia")
    ports = lines[0].split()[2:]
    out = [" ".join([".subckt", "tia_split", *ports, driver, load])]
    caps, gates, nodes_seen = [], [], set()
    for line in lines[1:-1]:
        parsed = instance(line)
        if parsed:
            name, nodes, model, params = parsed
            nodes_seen.update(node.upper() for node in nodes)
            upper = [node.upper() for node in nodes]
            if model.lower() == MIM and sorted(upper) == sorted([driver.upper(), far.upper()]):
                nodes = [load if node.upper() == driver.upper() else node for node in nodes]
                caps.append(name)
            elif MOS.match(model) and len(nodes) == 4 and upper[1] == driver.upper():
                nodes = [nodes[0], load, nodes[2], nodes[3]]
                gates.append(name)
            line = " ".join([name, *nodes, model, params])
        out.append(line)

    if not caps:
        raise RunError(f"no {MIM} between {driver} and {far} in subckt tia")
    if not gates:
        raise RunError(f"no MOS gate on {driver} in subckt tia")
    missing = {node.upper() for pair in wiring for node in pair[:2]} - nodes_seen - {port.upper() for port in ports}
    if missing:
        raise RunError(f"parasitic nodes {', '.join(sorted(missing))} are not in subckt tia")

    out += [f"cw_{a.lower()}_{b.lower()} {a} {b} {farads:.6g}" for a, b, farads in wiring]
    out.append(".ends tia_split")
    return "\n".join(out) + "\n", caps, gates


def device_models(text, names):
    found = instances(text)
    models = {}
    for name in names:
        if name.upper() not in found:
            raise RunError(f"no device {name} in subckt tia")
        model = found[name.upper()][2]
        if not MOS.match(model):
            raise RunError(f"{name} is a {model}, not a MOS")
        models[name] = model.lower()
    return models


# parasitics

@dataclass
class Parasitics:
    source: str
    kept: list
    left: list = field(default_factory=list)
    absent: list = field(default_factory=list)
    digest: str = ""


def femto(capacitors):
    return sum(farads for _, _, farads in capacitors) * 1e15


def estimated():
    return Parasitics("estimates", list(ESTIMATES))


def extracted(path, nets):
    """The extracted wiring capacitors between nets of the schematic, and those left out because a net is not there.

    nets maps upper-case names to the schematic's spelling, as subckt_nets gives it.
    """
    try:
        pairs = reader.read_extracted(path)
    except reader.EstimateError as error:
        raise RunError(f"parasitics: {error}") from None
    kept, left = [], []
    for (first, second), farads in sorted(pairs.items()):
        if not math.isfinite(farads) or farads <= 0:
            raise RunError(f"parasitics: {path} gives {first} to {second} a capacitance of {farads:g} F")
        if first in nets and second in nets:
            kept.append((nets[first], nets[second], farads))
        else:
            left.append((first, second, farads))
    if not kept:
        raise RunError(f"parasitics: no capacitor of {path} lies between two nets of subckt tia")
    absent = sorted({net.lower() for first, second, _ in left for net in (first, second) if net not in nets})
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    return Parasitics(str(path), kept, left, absent, digest)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def describe(found):
    if found.source == "estimates":
        return ["parasitics: the estimates, " + ", ".join(f"{a} to {b} {farads * 1e15:g} fF"
                                                        for a, b, farads in found.kept)]
    return [f"parasitics: {len(found.kept)} capacitors of {shown(found.source)}, {femto(found.kept):.1f} fF",
            f"left out: {len(found.left)} capacitors on nets that the schematic does not have, "
            f"{femto(found.left):.2f} fF"]


def load_parasitics(source, text):
    if isinstance(source, Parasitics):
        return source
    return extracted(source, subckt_nets(text))


# decks

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def read_corners(settings=SETTINGS):
    try:
        loaded = tomllib.loads(Path(settings).read_text())
        listed = []
        if "include" in loaded:
            included = Path(loaded["include"])
            included = included if included.is_absolute() else ROOT / included
            listed += tomllib.loads(included.read_text()).get("corner", [])
        listed += loaded.get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"corners unreadable: {error}") from None
    if not listed:
        raise RunError(f"no corner in {settings}")
    names = [corner["name"] for corner in listed]
    if len(set(names)) != len(names):
        raise RunError("a corner name is listed twice")
    return listed


def header(corner, c0=None):
    process = corner["process"]
    if corner.get("res") != corner.get("cap"):
        raise RunError(f"corner {corner['name']}: res and cap must move together")
    if corner.get("res") not in PASSIVES:
        raise RunError(f"corner {corner['name']}: unknown passives {corner.get('res')}")
    sheet, rescap = PASSIVES[corner.get("res")]
    root = kit_root()
    continuous, corners, passives = root / "continuous", root / "corners", root / "rescap"
    files = [continuous / f"parameters_fet_{process}.spice", continuous / f"parameters_res_{sheet}.spice",
             continuous / f"parameters_cap_{sheet}.spice"]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [corners / f"{process}.spice", corners / process / "specialized_cells.spice",
              passives / f"{rescap}.spice", passives / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise RunError(f"no kit file {path}")

    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    if c0 is not None:
        params["c0"] = c0
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {corner['temp']}", ".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    return "\n".join(lines)


def probe_deck(cell, corner, c0=None):
    """The double-injection deck around an already split cell, tia_split VDD VSS IN OUT FB Y YL."""
    title = "tia local loop: A1 with Cfb and the follower, Tian probe between Y and YL"
    body = PROBE_BENCH.format(nodeset=SPLIT_NODESET)
    return "\n".join([title, header(corner, c0), f".include {Path(cell).resolve()}", body])


def device_lines(point, models):
    lines = []
    for name, model in models.items():
        device = f"@m.xdut.{name.lower()}.m{model}"
        label = f"{point}_{name.lower()}"
        lines += [f"let vds_{label} = {device}[vds]", f"let vdsat_{label} = {device}[vdsat]",
                  f"let {label} = (vds_{label} - vdsat_{label}) * 1000",
                  f"print {label} vds_{label} vdsat_{label}"]
    return "\n".join(lines)


def margin_deck(netlist, corner, models):
    title = "tia headroom: Vds - Vdsat at zero input and at full scale"
    body = MARGIN_BENCH.format(nodeset=NODESET, full_scale=FULL_SCALE, zero=device_lines("zero", models),
                               full=device_lines("full", models))
    return "\n".join([title, header(corner), f".include {Path(netlist).resolve()}", body])


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / name
    path.write_text(text)
    return simulate(path)


# judging

def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise RunError(f"{name} was not printed")
    if len(values) != 1:
        raise RunError(f"{name} was printed {len(values)} times")
    return values[0]


def pm_held(pm):
    return pm >= PM_LIMIT


def margin_held(millivolts):
    return millivolts >= MARGIN_LIMIT


def worst(items):
    if not items:
        raise RunError("nothing to judge")
    return min(items, key=lambda item: (item[1], str(item[0])))


@dataclass
class CornerResult:
    name: str
    loops: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)


def loop_figures(figures):
    return figure(figures, "pm"), figure(figures, "f_cross")


def margin_figures(figures, names):
    return {(name, point): figure(figures, f"{point}_{name.lower()}") for name in names for point in POINTS}


def judge(results):
    margins = [((result.name, c0), pm) for result in results for c0, (pm, _) in result.loops.items()]
    headroom = [((device, result.name, point), value)
                for result in results for (device, point), value in result.margins.items()]
    held = all(pm_held(pm) for _, pm in margins) and all(margin_held(value) for _, value in headroom)
    return worst(margins), worst(headroom), held


# the study

def read_netlist(netlist):
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise RunError(f"netlist unreadable: {error}") from None


def study(netlist=NETLIST, settings=SETTINGS, out=ROOT / "build" / "local_loop", jobs=None, devices=DEVICES,
          parasitics=EXTRACTED):
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on the PATH")
    text = read_netlist(netlist)
    wiring = load_parasitics(parasitics, text)
    corners = read_corners(settings)
    models = device_models(text, devices)
    split, _, _ = split_cell(text, wiring.kept)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cell = out / "tia_split.spice"
    cell.write_text(text + "\n" + split)

    tasks = []
    for corner in corners:
        own = corner.get("params", {}).get("c0")
        if own is None:
            raise RunError(f"corner {corner['name']} has no c0")
        for c0 in dict.fromkeys([str(own), SMALL_C0]):
            tasks.append((corner, "loop", c0))
        tasks.append((corner, "margin", None))

    def one(task):
        corner, kind, c0 = task
        folder = out / corner["name"] / (f"loop_{c0}" if kind == "loop" else "margin")
        try:
            if kind == "loop":
                return task, loop_figures(run_deck(probe_deck(cell, corner, c0), folder, "loop.sp")), None
            return task, margin_figures(run_deck(margin_deck(netlist, corner, models), folder, "margin.sp"),
                                        devices), None
        except RunError as error:
            return task, None, f"{corner['name']} {folder.name}: {error}"

    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        finished = list(pool.map(one, tasks))
    failures = [error for _, _, error in finished if error]
    if failures:
        more = f" (and {len(failures) - 1} more failed runs)" if len(failures) > 1 else ""
        raise RunError(failures[0] + more)

    results = {corner["name"]: CornerResult(corner["name"]) for corner in corners}
    for (corner, kind, c0), found, _ in finished:
        if kind == "loop":
            results[corner["name"]].loops[c0] = found
        else:
            results[corner["name"]].margins = found
    return list(results.values())


# report

def table(results, devices=DEVICES):
    labels = list(dict.fromkeys(c0 for result in results for c0 in result.loops))
    head = ["Corner"]
    for c0 in labels:
        head += [f"PM at {c0} (deg)", f"f_cross at {c0} (MHz)"]
    head += [f"{device} (mV)" for device in devices]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for result in results:
        cells = [result.name]
        for c0 in labels:
            pm, crossing = result.loops[c0]
            cells += [f"{pm:.1f}", f"{crossing:.1f}"]
        cells += [" / ".join(f"{result.margins[(device, point)]:.0f}" for point in POINTS) for device in devices]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def summary(results):
    (pm_where, pm), (margin_where, margin), held = judge(results)
    device, corner, point = margin_where
    pm_misses = sum(1 for result in results for pm_value, _ in result.loops.values() if not pm_held(pm_value))
    margin_misses = sum(1 for result in results for value in result.margins.values() if not margin_held(value))
    lines = [f"Worst phase margin {pm:.1f} deg at {pm_where[0]}, C0 = {pm_where[1]}.",
             f"Worst headroom {margin:.0f} mV on {device} at {corner}, {point} input.",
             "LOCAL LOOP STUDY MET" if held else
             f"LOCAL LOOP STUDY MISSED ({pm_misses} phase margins under {PM_LIMIT:g} deg, "
             f"{margin_misses} headroom figures under {MARGIN_LIMIT:g} mV)"]
    return lines, held


def provenance(netlist):
    files = [str(Path(netlist).resolve()), str(Path(__file__).resolve())]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *files], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"no commit to record: {error}") from None
    names = [Path(line[3:]).name for line in changed if line.strip()]
    note = f", with {' and '.join(names)} changed in the work tree" if names else ""
    return f"Generated by blocks/tia/study/local_loop.py on commit {commit}{note}."


def between(capacitors, first, second=None):
    """Total of the capacitors on a net, or between two nets, in fF."""
    nets = {first.upper(), second.upper()} if second else None
    return sum(farads for a, b, farads in capacitors
               if (nets is None and first.upper() in (a.upper(), b.upper())) or {a.upper(), b.upper()} == nets) * 1e15


def wiring_text(found):
    if found.source == "estimates":
        return ["The cell carries the estimated layout parasitics, chosen with --estimates in place of the "
                "extracted netlist: " + ", ".join(f"{farads * 1e15:g} fF from {a} to {b}"
                                                  for a, b, farads in found.kept) + "."]
    text = [f"The wiring capacitance comes from {shown(found.source)} (sha256 {found.digest}), the netlist "
            "that `signoff extract signoff/tia.toml tia` extracts from build/tia.gds. Each of its "
            f"{len(found.kept)} capacitors between two nets of the schematic ({femto(found.kept):.1f} fF in all) "
            "is placed between the same two nets of the split cell. A capacitor on Y stays on the driver side Y "
            "and is not moved to YL with the Cfb units, so the Y to IN wiring closes its path beside the probe "
            f"and not through it. The {len(found.left)} capacitors that touch a net the schematic does not have "
            f"({femto(found.left):.2f} fF in all) are left out. Their nets are {', '.join(found.absent)}.", ""]
    text += ["A total counts every kept capacitor that touches the net, couplings included.", "",
             "| Capacitance | Estimate of the earlier runs (fF) | Extracted (fF) |", "|---|---|---|"]
    for first, second, farads in ESTIMATES:
        if second == "VSS":
            text.append(f"| total on {first} | {farads * 1e15:g} | {between(found.kept, first):.1f} |")
        else:
            text.append(f"| {first} to {second} | {farads * 1e15:g} | {between(found.kept, first, second):.1f} |")
    return text


def record(results, netlist, found, lines):
    text = [provenance(netlist), "", "# Local loop and headroom of the TIA", "",
            "The loop is broken at A1's output Y, between its drivers and the Cfb units with the follower's gate, "
            "and probed by double injection at the corner's C0 and at 2 pF. Headroom is Vds less Vdsat at zero "
            "input and at a DC input of 0.5 V over the 100 kHz transimpedance, given as zero / full. These DC "
            "runs take the schematic without the wiring capacitance, which cannot move them. The study "
            f"holds the phase margin to at least {PM_LIMIT:g} deg and every headroom figure to at least "
            f"{MARGIN_LIMIT:g} mV.", "", "## Parasitics", "", *wiring_text(found), "", "## Results", "",
            *table(results), "", *lines]
    RECORD.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="local_loop.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--settings", default=str(SETTINGS))
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--parasitics", default=str(EXTRACTED), metavar="PATH",
                        help="extracted netlist whose wiring capacitors are added")
    source.add_argument("--estimates", action="store_true", help="add the old estimates instead")
    parser.add_argument("--out", default=str(ROOT / "build" / "local_loop"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--record", action="store_true", help=f"write the table to {RECORD.name}")
    args = parser.parse_args(argv)
    try:
        text = read_netlist(args.netlist)
        found = estimated() if args.estimates else extracted(args.parasitics, subckt_nets(text))
        print("\n".join(describe(found)))
        results = study(args.netlist, args.settings, args.out, args.jobs, parasitics=found)
        lines, held = summary(results)
        print("\n".join(table(results)))
        print("\n".join(lines))
        if args.record:
            record(results, args.netlist, found, lines)
    except RunError as error:
        print(f"local_loop: {error}", file=sys.stderr)
        return 1
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
