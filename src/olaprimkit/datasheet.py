"""The TIA's datasheet, written from a signoff run, and the check of a committed datasheet against a fresh run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SHEET_HEADER = ["Row", "Condition", "Limit", "Worst", "Unit", "Corner", "Status"]
PLACEHOLDERS = ("run", "rows", "stretch", "area", "plots")

ZT_ROWS = ("transimpedance", "bandwidth")
STEP_ROWS = ("settling",)
TYPICAL = "tt_27"
# the tran bench's istep pulse rises at 0.1 us and falls at 0.6 us; each panel shows 0.6 us from just before an edge
EDGES = ((0.0, 0.6e-6, "rising edge"), (0.5e-6, 1.1e-6, "falling edge"))

WORST_TOLERANCE = 0.01
TIE_TOLERANCE = 0.001
ZERO = 1e-9
# corners can nearly coincide (tt_27 and ff_85 in |Zt|), so each also gets its own dash
STYLES = ("-", "--", "-.", ":")


class InputError(ValueError):
    """Bad input: a missing or garbled file or argument (exit 2)."""


class Failure(Exception):
    """The run and the configuration or datasheet disagree, or a rerun failed (exit 1)."""


# inputs

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise InputError(f"{what}: {text!r} is not a number")
    return value


def table_cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def escape(text):
    return str(text).replace("|", "\\|")


def markdown_tables(text, header):
    """Every table of the text under the given header, as lists of rows; None for a table that cannot be read."""
    lines = text.splitlines()
    tables = []
    k = 0
    while k < len(lines):
        if table_cells(lines[k]) != header:
            k += 1
            continue
        rule = table_cells(lines[k + 1]) if k + 1 < len(lines) else None
        if not rule or len(rule) != len(header) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
            tables.append(None)
            k += 1
            continue
        rows = []
        k += 2
        while k < len(lines) and lines[k].strip().startswith("|"):
            row = table_cells(lines[k])
            if row is None or len(row) != len(header):
                rows = None
                break
            rows.append(row)
            k += 1
        tables.append(rows)
        while k < len(lines) and lines[k].strip().startswith("|"):
            k += 1
    return tables


def read_table(run):
    path = Path(run) / "spec" / "table.md"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    tables = markdown_tables(path.read_text(), TABLE_HEADER)
    if len(tables) != 1 or tables[0] is None:
        raise InputError(f"{path} holds no readable specification table")
    return by_row(tables[0], TABLE_HEADER, path)


def by_row(rows, header, path):
    """The rows of a table as dicts of the header, by their first cell, which must be unique."""
    entries = {}
    for row in rows:
        entry = dict(zip(header, row))
        if entry["Row"] in entries:
            raise InputError(f"{path} lists row {entry['Row']!r} twice")
        entries[entry["Row"]] = entry
    return entries


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            value = number(record["value"], f"{path} line {line}")
            values.setdefault((record["row"], record["where"]), []).append(value)
    return values


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return path, json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} cannot be read: {error}")


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} cannot be read: {error}")


def config_rows(config):
    """The rows of the configuration, those of its locked limits file first.

    An include is read from the project's root (the working directory), as signoff reads it.
    """
    own = load_toml(config)
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for name in included:
        rows += load_toml(name).get("spec", [])
    rows += own.get("spec", [])
    seen = set()
    for row in rows:
        if "name" not in row:
            raise InputError(f"{config}: a row has no name")
        if row["name"] in seen:
            raise InputError(f"{config}: row {row['name']} is defined twice")
        seen.add(row["name"])
    return rows


def condition(row):
    return row.get("about", row["name"])


def match_rows(rows, table, run):
    """(row, table entry) of every configured row, in the configuration's order."""
    matched = []
    for row in rows:
        entry = table.get(condition(row))
        if entry is None:
            raise Failure(f"row {row['name']} ({condition(row)}) is not in {run}/spec/table.md")
        matched.append((row, entry))
    known = {condition(row) for row in rows}
    for about in table:
        if about not in known:
            raise Failure(f"{run}/spec/table.md lists {about!r}, which no configured row has")
    return matched


# run and layout

def git(*args):
    try:
        done = subprocess.run(["git", *args], capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"git cannot be started: {error}")
    if done.returncode != 0:
        raise InputError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


def changed_outside_views():
    for line in git("status", "--porcelain").splitlines():
        for path in line[3:].split(" -> "):
            if not path.strip('"').startswith("views/"):
                return True
    return False


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_inputs(report_path, report):
    """Every file that the run read must still be as it was, so that the commit named is the run's.

    The report names its inputs from the project's root (the working directory) with their SHA-256.
    """
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise InputError(f"{report_path} has no inputs")
    for key, digest in sorted(inputs.items()):
        if not Path(key).is_file():
            raise Failure(f"{key}, an input of the run of {report_path}, is missing")
        if sha256(key) != digest:
            raise Failure(f"{key} has changed since the run of {report_path}")


def run_text(run, report_path, report):
    check_inputs(report_path, report)
    commit = git("rev-parse", "--short", "HEAD").strip()
    if changed_outside_views():
        commit += " with uncommitted changes"
    written = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for key in ("version", "verdict"):
        if key not in report:
            raise InputError(f"{report_path} has no {key}")
    return (f"The figures are from the signoff run in `{run}`, whose inputs are those of commit {commit}. "
            f"Its report was written on {written} by signoff {report['version']}, with the verdict "
            f"{report['verdict']}.")


def layout_box(gds, report_path, report):
    """Top cell name, width and height in um of the GDS, which must be the one the run read."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"layout {gds} is missing")
    if not any(Path(key).resolve() == gds.resolve() for key in report.get("inputs", {})):
        raise InputError(f"{gds} is not among the inputs of {report_path}")
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return tops[0].name, box.width(), box.height()


def area_text(gds, report_path, report):
    top, width, height = layout_box(gds, report_path, report)
    key = f"{top}.area_um2"
    if key not in report.get("figures", {}):
        raise InputError(f"{report_path} has no figure {key}")
    area = number(report["figures"][key], f"{report_path} {key}")
    return (f"The bounding box of `{gds}` (top cell {top}) is {round(width, 3):g} x {round(height, 3):g} um, "
            f"and its area is {area:.5g} um2 ({key} of the run).")


# tables

def sheet_table(pairs):
    lines = ["| " + " | ".join(SHEET_HEADER) + " |", "|" + "---|" * len(SHEET_HEADER)]
    for row, entry in pairs:
        fields = [row["name"], condition(row), entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"],
                  entry["Status"]]
        lines.append("| " + " | ".join(escape(field) for field in fields) + " |")
    return "\n".join(lines)


def read_sheet(path):
    """Worst figure and corner of every row in the datasheet's row tables, by row name."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"datasheet {path} is missing")
    tables = markdown_tables(path.read_text(), SHEET_HEADER)
    if not tables:
        raise InputError(f"datasheet {path} has no row table")
    if any(table is None for table in tables):
        raise InputError(f"datasheet {path} has a row table that cannot be read")
    return by_row([row for table in tables for row in table], SHEET_HEADER, f"datasheet {path}")


# waveforms

def corner_folder(where):
    return re.sub(r"[ =]", "_", where.strip())


def probed_deck(text, plot, name, vectors):
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise InputError("the deck has no .endc")
    # the plot is named because the ac bench may run a one-point analysis for the output impedance after its sweep
    probe = ["set wr_singlescale", "set wr_vecnames", f"setplot {plot}", f"wrdata {name} {' '.join(vectors)}"]
    return "\n".join(lines[:ends[0]] + probe + lines[ends[0]:]) + "\n"


def read_columns(path, count):
    if not path.is_file():
        raise InputError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != count:
            raise InputError(f"{path} has a line of {len(words)} columns, not {count}")
        rows.append([number(word, str(path)) for word in words])
    if len(rows) < 2:
        raise InputError(f"{path} holds no waveform")
    return [list(column) for column in zip(*rows)]


def simulate(run, scratch, bench, where, plot, vectors):
    """Rerun the run's own deck of BENCH at WHERE with a wrdata of the vectors; the columns, scale first."""
    name = corner_folder(where)
    source = Path(run) / "spec" / bench / name
    for file in ("run.sp", "cells.spice"):
        if not (source / file).is_file():
            raise Failure(f"no run folder {source} with {file} for the {bench} plot at {where}")
    folder = Path(scratch) / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "wave.txt"
    output.unlink(missing_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    try:
        deck = probed_deck((source / "run.sp").read_text(), plot, output.name, vectors)
    except InputError as error:
        raise InputError(f"{source / 'run.sp'}: {error}")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"ngspice cannot be started: {error}")
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failure(f"ngspice failed on {folder / 'run.sp'} (exit {done.returncode})")
    return read_columns(output, len(vectors) + 1)


def plot_corners(matched, names):
    corners = [TYPICAL]
    for row, entry in matched:
        if row["name"] in names and entry["Where"] not in corners:
            corners.append(entry["Where"])
    return corners


def canvas(width=6, height=3.5, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    return plt, *plt.subplots(figsize=(width, height), **options)


def save(plt, fig, path, colors=None):
    fig.tight_layout()
    if colors is None:
        fig.savefig(path, dpi=100, metadata={"Software": None})
    else:
        from PIL import Image

        buffer = io.BytesIO()
        fig.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
        image = Image.open(buffer).convert("RGB")
        image.quantize(colors=colors, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(
            path, format="png", optimize=True)
    plt.close(fig)


def plot_zt(waves, path):
    import numpy

    plt, fig, (magnitude, phase) = canvas(nrows=2, sharex=True)
    for k, (where, (frequency, ohm, radian)) in enumerate(waves.items()):
        style = STYLES[k % len(STYLES)]
        magnitude.semilogx(frequency, numpy.asarray(ohm) / 1e3, style, label=where, linewidth=1)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(radian)), style, linewidth=1)
    magnitude.set_ylabel("|Zt| (kOhm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1e4, 1e9)
    magnitude.legend(loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def plot_step(waves, path):
    import numpy

    plt, fig, panels = canvas(ncols=len(EDGES), sharey=True)
    for axes, (start, stop, title) in zip(panels, EDGES):
        for k, (where, (time, volt)) in enumerate(waves.items()):
            time, volt = numpy.asarray(time), numpy.asarray(volt)
            inside = (time >= start) & (time <= stop)
            axes.plot(time[inside] * 1e6, volt[inside], STYLES[k % len(STYLES)], label=where, linewidth=1)
        axes.set_title(title)
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("OUT (V)")
    panels[0].legend(loc="lower right")
    save(plt, fig, path)


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise InputError(f"the kit's layer properties {path} are missing")
    return path


def plot_layout(gds, path):
    import klayout.db as kdb
    import klayout.lay as klay
    import matplotlib.image

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    # the long side of the figure stays at 6 in, so a tall block is drawn upright on a portrait page
    cell = view.cellview(0).cell.dbbox()
    width, height = (6.0, 3.5) if cell.width() >= cell.height() else (3.5, 6.0)
    columns, lines = int(width * 100), int(height * 100)
    margin = 0.02 * max(cell.width(), cell.height())
    box = cell.enlarged(margin, margin)
    scale = max(box.width() / columns, box.height() / lines)
    box = kdb.DBox(box.center().x - scale * columns / 2, box.center().y - scale * lines / 2,
                   box.center().x + scale * columns / 2, box.center().y + scale * lines / 2)
    pixels = view.get_pixels_with_options(columns, lines, 0, 1, 0.0, box).to_png_data()
    image = matplotlib.image.imread(io.BytesIO(pixels), format="png")

    plt, fig, axes = canvas(width, height)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axes.set_xlim(cell.left - margin, cell.right + margin)
    axes.set_ylim(cell.bottom - margin, cell.top + margin)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    # the layers' stipples resampled to the figure make a large PNG, so it is kept to a palette
    save(plt, fig, path, colors=128)


def plots_text(run, scratch, matched, gds, out):
    zt_corners = plot_corners(matched, ZT_ROWS)
    step_corners = plot_corners(matched, STEP_ROWS)
    tasks = [("ac", where, "ac1", ["vm(out)", "vp(out)"]) for where in zt_corners]
    tasks += [("tran", where, "tran1", ["v(out)"]) for where in step_corners]
    with ThreadPoolExecutor(max_workers=min(len(tasks), os.cpu_count() or 1)) as pool:
        futures = [pool.submit(simulate, run, scratch, *task) for task in tasks]
        results = [future.result() for future in futures]
    zt = dict(zip(zt_corners, results[:len(zt_corners)]))
    step = dict(zip(step_corners, results[len(zt_corners):]))

    folder = out.parent / out.stem
    folder.mkdir(parents=True, exist_ok=True)
    plot_zt(zt, folder / "zt.png")
    plot_step(step, folder / "step.png")
    plot_layout(gds, folder / "layout.png")

    def link(name):
        return Path(os.path.relpath(folder / name, out.parent)).as_posix()

    return "\n\n".join([
        f"![Transimpedance and phase]({link('zt.png')})",
        f"Transimpedance magnitude and phase from the ac bench {plotted(zt_corners, ZT_ROWS)}.",
        f"![Step response]({link('step.png')})",
        f"OUT after the rising and falling edges of the tran bench's input step {plotted(step_corners, STEP_ROWS)}.",
        f"![Layout]({link('layout.png')})",
        f"`{gds}` with every hierarchy level shown, in the kit's layer colours."])


def plotted(corners, names):
    rows = f"the {listed(names)} row" + ("s" if len(names) > 1 else "")
    others = corners[1:]
    if not others:
        return f"at {TYPICAL}, the worst corner of {rows}"
    return (f"at {TYPICAL} and at the worst corner" + ("s" if len(others) > 1 else "")
            + f" of {rows} ({listed(others)})")


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# commands

def fill(template, values):
    text = Path(template).read_text()
    for key in PLACEHOLDERS:
        if text.count("{" + key + "}") != 1:
            raise InputError(f"template {template} must hold {{{key}}} exactly once")
    unknown = set(re.findall(r"\{(\w+)\}", text)) - set(PLACEHOLDERS)
    if unknown:
        raise InputError(f"template {template} holds unknown placeholders {sorted(unknown)}")
    for key in PLACEHOLDERS:
        text = text.replace("{" + key + "}", values[key])
    return text


def write(run, config, template, gds, out, scratch):
    out = Path(out)
    if not Path(template).is_file():
        raise InputError(f"template {template} is missing")
    report_path, report = read_report(run)
    matched = match_rows(config_rows(config), read_table(run), run)
    binding = [(row, entry) for row, entry in matched if not row.get("stretch")]
    stretch = [(row, entry) for row, entry in matched if row.get("stretch")]
    values = {
        "run": run_text(run, report_path, report),
        "rows": sheet_table(binding),
        "stretch": sheet_table(stretch),
        "area": area_text(gds, report_path, report),
    }
    fill(template, {**values, "plots": ""})
    # the layout picture is drawn last, so its layer colours are looked for before any plot is written
    layer_properties()
    values["plots"] = plots_text(run, scratch, matched, gds, out)
    header = f"<!-- generated by python -m olaprimkit.datasheet write from {template}; edit the template -->\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + fill(template, values))
    return len(matched)


def close(committed, fresh, tolerance):
    if fresh == 0:
        return abs(committed) <= ZERO
    return abs(committed - fresh) <= tolerance * abs(fresh)


def compare(run, config, datasheet):
    """Number of rows that agree; Failure for the first that does not."""
    sheet = read_sheet(datasheet)
    table = read_table(run)
    values = read_values(run)
    rows = config_rows(config)

    fresh = {}
    for row in rows:
        entry = table.get(condition(row))
        if entry is not None:
            fresh[row["name"]] = (number(entry["Worst"], f"{run} {row['name']}"), entry["Where"], entry["Worst"])
    committed = {name: (number(entry["Worst"], f"datasheet {datasheet} {name}"), entry["Corner"], entry["Worst"])
                 for name, entry in sheet.items()}

    match_rows(rows, table, run)
    for name in committed:
        if name not in fresh:
            raise Failure(f"row {name} is not in {run}")
    for name in fresh:
        if name not in committed:
            raise Failure(f"row {name} of {run} is not in the datasheet")

    for name, (figure_now, corner_now, printed_now) in fresh.items():
        figure_then, corner_then, printed_then = committed[name]
        agrees = close(figure_then, figure_now, WORST_TOLERANCE)
        if agrees and corner_then != corner_now:
            ties = values.get((name, corner_then), [])
            agrees = any(close(value, figure_now, TIE_TOLERANCE) for value in ties)
        if not agrees:
            raise Failure(f"{name}: datasheet {printed_then} at {corner_then}, run {printed_now} at {corner_now}")
    return len(fresh)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olaprimkit.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("write", help="write the datasheet and its plots from a signoff run")
    writing.add_argument("--run", required=True)
    writing.add_argument("--config", required=True)
    writing.add_argument("--template", required=True)
    writing.add_argument("--gds", required=True)
    writing.add_argument("--out", required=True)
    writing.add_argument("--scratch", default="build/datasheet", help="folder for the reruns of the decks")
    comparing = commands.add_parser("compare", help="hold a committed datasheet to a fresh signoff run")
    comparing.add_argument("--run", required=True)
    comparing.add_argument("--config", required=True)
    comparing.add_argument("--datasheet", required=True)
    args = parser.parse_args(argv)

    if args.command == "write":
        if not Path(args.run).is_dir():
            print(f"datasheet: run folder {args.run} is missing", file=sys.stderr)
            return 2
        try:
            count = write(args.run, args.config, args.template, args.gds, args.out, args.scratch)
        except InputError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 2
        except Failure as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        print(f"datasheet {args.out}: {count} rows from {args.run}")
        return 0

    try:
        count = compare(args.run, args.config, args.datasheet)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    except Failure as error:
        print(f"datasheet {args.datasheet}: {error}")
        return 1
    print(f"datasheet {args.datasheet}: {count} rows agree with {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
