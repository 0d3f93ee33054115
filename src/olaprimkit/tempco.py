"""The own temperature run: benches with the kit's libs.tech/ngspice models at every corner.

signoff loads the kit's combined library, whose res_xhigh_po loses tc1 and tc2.  The libs.tech/ngspice library
keeps them, so this run repeats the benches with it and holds every binding row to the same limits.
"""

import argparse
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

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
PASSIVES = {None: "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
MOS_FAMILIES = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8)__")


class RunError(RuntimeError):
    pass


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"
    if not (root / "sky130.lib.spice").is_file():
        raise RunError(f"the kit's ngspice library is missing under {root}")
    return root


def corner_library(corner, models, folder):
    """A library of the corner's own files for nfet_01v8 and pfet_01v8, the non-FET parameters and r+c.

    The kit's whole corner takes about 28 s to load; these files alone take about 3 s and give the same
    operating point (a test holds one against the other).
    """
    process = corner["process"]
    if corner.get("res") != corner.get("cap"):
        raise RunError(f"corner {corner['name']}: res and cap must move together")
    passives = PASSIVES[corner.get("res")]
    lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    source = models / "corners" / f"{process}.spice"
    if not source.is_file():
        raise RunError(f"no kit corner file {source}")
    for line in source.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"(.*)"', line)
        if not match:
            if line.strip() and not line.startswith("*"):
                lines.append(line)
            continue
        name = match.group(1)
        if "sky130_fd_pr__" in name and not MOS_FAMILIES.search(name):
            continue
        if name.endswith("rf.spice"):
            continue
        lines.append(f'.include "{(source.parent / name).resolve()}"')
    for suffix in ("", "__lin"):
        lines.append(f'.include "{models / "r+c" / (passives + suffix + ".spice")}"')
    path = folder / "corner.lib.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


RESISTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po(?:_(\w+))?\s+(.*)$", re.I)
# Magic names the extracted resistor by its width (res_xhigh_po_2p85) and gives it only l
WIDTH_SUFFIX = re.compile(r"^(\d+)p(\d+)$")


def resistor_size(match, line):
    """(w, l) of a matched res_xhigh_po line, as the netlist writes them."""
    params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", match.group(6))}
    if "w" not in params and match.group(5):
        width = WIDTH_SUFFIX.match(match.group(5))
        if not width:
            raise RunError(f"res_xhigh_po of unknown width: {line.strip()}")
        params["w"] = f"{width.group(1)}.{width.group(2)}"
    if "w" not in params or "l" not in params:
        raise RunError(f"res_xhigh_po without W and L: {line.strip()}")
    return params["w"], params["l"]


def generic_resistors(text):
    """The netlist with every width-named res_xhigh_po written as the generic device with its w.

    In the libs.tech/ngspice library the width-named subcircuits that Magic's extraction uses go to a base model
    that ignores the passive corners (a 1.41/6.52 um segment reads 10.75 kOhm at ss_m40_rchigh against 12.34 kOhm
    for the generic device), so the own runs simulate every res_xhigh_po as the generic device.
    """
    out = []
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if match and match.group(5):
            w, l = resistor_size(match, line)
            rest = [word for word in match.group(6).split() if not re.match(r"[wl]\s*=", word, re.I)]
            line = " ".join([match.group(1), match.group(2), match.group(3), match.group(4),
                             "sky130_fd_pr__res_xhigh_po", f"w={w}", f"l={l}", *rest])
        out.append(line)
    return "\n".join(out) + "\n"


def resistor_sizes(text):
    sizes = []
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if match:
            sizes.append(resistor_size(match, line))
    return sorted(set(sizes))


def plain_netlist(netlist, corner, models, folder):
    """A copy of the netlist with every res_xhigh_po replaced by a plain resistor of its value at the corner.

    ngspice gives the kit's res_xhigh_po body no thermal noise; a plain resistor of the same value has it.
    """
    text = Path(netlist).read_text()
    sizes = resistor_sizes(text)
    if not sizes:
        raise RunError(f"{netlist} has no res_xhigh_po")
    folder.mkdir(parents=True, exist_ok=True)
    library = corner_library(corner, models, folder)
    shutil.copy(models / "spinit", folder / ".spiceinit")
    lines = ["res_xhigh_po values", f".include {library.resolve()}", f".temp {corner['temp']}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"xr{k} a{k} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}", f"v{k} a{k} 0 dc 0.01"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let ohm{k} = -0.01 / i(v{k})" for k in range(len(sizes))]
    lines += [f"print ohm{k}" for k in range(len(sizes))] + [".endc", ".end"]
    deck = folder / "values.sp"
    deck.write_text("\n".join(lines) + "\n")
    figures = simulate(deck)
    values = {}
    for k, size in enumerate(sizes):
        found = figures.get(f"ohm{k}")
        if not found or len(found) != 1 or not found[0] > 0:
            raise RunError(f"no value for res_xhigh_po {size}")
        values[size] = found[0]
    out = []
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if match:
            name = "r" + match.group(1)[1:]
            line = f"{name} {match.group(2)} {match.group(3)} {values[resistor_size(match, line)]:.6g}"
        out.append(line)
    path = folder / "plain.spice"
    path.write_text("\n".join(out) + "\n")
    return path


INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)


def prepare(deck, corner, netlist, models, folder, root=None):
    """The deck with the corner's library, the netlist, temperature and parameters, written into the folder.

    $ROOT in the deck is the project's root (root, or else the working folder), as signoff reads it; a file
    that the deck includes and that does not exist fails the run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text().replace("$ROOT", str(Path(root or Path.cwd()).resolve()))
    for included in INCLUDE.findall(text):
        if not (Path(folder) / included).is_file():
            raise RunError(f"{deck} includes {included}, which does not exist")
    library = corner_library(corner, models, folder)
    shutil.copy(models / "spinit", folder / ".spiceinit")
    title, _, body = text.partition("\n")
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    header = [f".include {library.resolve()}", f".include {Path(netlist).resolve()}", f".temp {corner['temp']}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    path = folder / Path(deck).name
    path.write_text(title + "\n" + "\n".join(header) + "\n" + body)
    return path


# a homotopy step that gives up before the next one is tried; the deck judges the operating point it ends with
STEPPING = re.compile(r"^Warning: (Dynamic gmin|spice3 gmin|source) stepping failed$")


def parse(output):
    """Figures printed as 'name = number'; an error line fails the run."""
    figures = {}
    for line in output.splitlines():
        if STEPPING.match(line.strip()):
            continue
        if re.search(r"\berror\b|can't|not available|failed", line, re.I):
            raise RunError(line.strip())
        match = FIGURE.match(line.strip())
        if not match and re.match(r"^\w+ = \S+$", line.strip()):
            raise RunError(f"unparsed figure: {line.strip()}")
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RunError(f"{match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def simulate(path):
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"ngspice cannot be started: {error}")
    output = done.stdout + done.stderr
    (path.parent / "run.txt").write_text(output)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}")
    return parse(done.stdout + "\n" + done.stderr)


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    corners: list = None
    values: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def misses(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def worst(self):
        """The value furthest past or nearest to a limit, with its corner."""
        if not self.values:
            return None

        def slack(item):
            value = item[1]
            room = []
            if self.low is not None:
                room.append(value - self.low)
            if self.high is not None:
                room.append(self.high - value)
            return min(room)
        return min(self.values, key=lambda item: (slack(item), item[0]))

    @property
    def met(self):
        return not self.failures and bool(self.values) and not any(self.misses(v) for _, v in self.values)


def binding_rows(limits, decks):
    rows = []
    for spec in limits.get("spec", []):
        if spec.get("stretch") or "." not in spec["figure"]:
            continue
        bench, figure = spec["figure"].split(".", 1)
        if bench in decks:
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("corners")))
    return rows


def run(netlist, limits_path, benches, decks, out, jobs=None, corners=None, plain=False, root=None):
    """Run each deck at each corner; a deck given as FILE:BENCH is judged as BENCH.

    A run whose simulation fails, or whose simulator cannot be started, is reported as a failure of each row
    that it would have judged, with its message.
    """
    limits = tomllib.loads(Path(limits_path).read_text())
    models = kit_models()
    selected = [c for c in limits["corner"] if corners is None or c["name"] in corners]
    if corners is not None and len(selected) != len(corners):
        raise RunError(f"unknown corner among {', '.join(corners)}")
    judged = {deck.split(":")[0]: deck.split(":")[-1] for deck in decks}
    rows = binding_rows(limits, set(judged.values()))
    for deck in judged:
        if not (Path(benches) / f"{deck}.sp").is_file():
            raise RunError(f"bench {Path(benches) / (deck + '.sp')} is missing")

    # the runs read one copy, so that a fresh extraction during the run cannot change or remove it
    if not Path(netlist).is_file():
        raise RunError(f"netlist {netlist} is missing")
    Path(out).mkdir(parents=True, exist_ok=True)
    copy = Path(out) / "netlist.spice"
    copy.write_text(generic_resistors(Path(netlist).read_text()))
    netlist = copy.resolve()

    def one(task):
        corner, deck = task
        folder = Path(out) / corner["name"] / deck
        try:
            source = plain_netlist(netlist, corner, models, folder / "plain") if plain else netlist
            path = prepare(Path(benches) / f"{deck}.sp", corner, source, models, folder, root)
            return corner["name"], judged[deck], simulate(path), None
        except (RunError, OSError) as error:
            return corner["name"], judged[deck], {}, str(error)

    tasks = [(corner, deck) for corner in selected for deck in judged]

    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        results = list(pool.map(one, tasks))
    for name, deck, figures, error in results:
        for row in rows:
            if row.bench != deck or (row.corners and name not in row.corners):
                continue
            if error:
                row.failures.append(f"{name}: {error}")
            elif row.figure not in figures:
                row.failures.append(f"{name}: {row.figure} was not printed")
            else:
                row.values += [(name, value) for value in figures[row.figure]]
    return rows, results


def report(rows):
    lines = ["| Row | Limit | Worst | Corner | Met |", "|---|---|---|---|---|"]
    for row in rows:
        limit = " to ".join(str(v) for v in (row.low, row.high) if v is not None)
        if row.low is not None and row.high is None:
            limit = f"at least {row.low}"
        elif row.high is not None and row.low is None:
            limit = f"at most {row.high}"
        worst = row.worst()
        value, corner = (f"{worst[1]:.4g}", worst[0]) if worst else ("none", "")
        lines.append(f"| {row.name} | {limit} | {value} | {corner} | {'yes' if row.met else 'no'} |")
    for row in rows:
        for failure in row.failures:
            lines.append(f"failed run, {row.name}: {failure}")
    return "\n".join(lines)


def corner_table(results, bench):
    """Every figure of one bench, a line a corner, in the order of the runs."""
    names = []
    for _, judged, figures, _ in results:
        if judged == bench:
            names += [n for n in figures if n not in names]
    lines = ["| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, judged, figures, error in results:
        if judged != bench:
            continue
        if error:
            lines.append(f"| {corner} | failed: {error} |")
            continue
        cells = [" / ".join(f"{v:.4g}" for v in figures.get(n, [])) or "none" for n in names]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olaprimkit.tempco")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--benches", default="blocks/tia/benches")
    parser.add_argument("--decks", default="ac,loop,tran,dc,noise")
    parser.add_argument("--corners", default=None)
    parser.add_argument("--out", default="build/tempco")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--plain", action="store_true", help="replace every res_xhigh_po by a plain resistor")
    parser.add_argument("--table", action="append", default=[], help="write BENCH's figures a corner a line")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"tempco: netlist {args.netlist} is missing", file=sys.stderr)
        return 1
    try:
        rows, results = run(args.netlist, args.limits, args.benches, args.decks.split(","), args.out, args.jobs,
                      args.corners.split(",") if args.corners else None, args.plain)
    except RunError as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    text = report(rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.md").write_text(text + "\n")
    for bench in args.table:
        (Path(args.out) / f"{bench}_table.md").write_text(corner_table(results, bench) + "\n")
    print(text)
    if not rows:
        print("tempco: no binding row uses these benches", file=sys.stderr)
        return 1
    met = all(row.met for row in rows)
    print("TEMPCO RUN " + ("MET" if met else "MISSED"))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
