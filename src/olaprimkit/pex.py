"""Every bench's figures on the extracted netlist beside the schematic's, at one corner; judges nothing.

usage: python -m olaprimkit.pex --config signoff/tia.toml --corner tt_27 --benches ac,tran,...
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<case>(?: [^:]+)?): (?P<pairs>.+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?(?:\(sigma (?P<sigma>{NUMBER})\))?$")
# the lines of signoff sim that carry no figures
OTHER_LINES = ("row ", "note", "Not a sign-off")


class FigureError(ValueError):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise FigureError(f"unreadable value {text!r} in: {line}") from None


def parse(text, bench, corner):
    """Figures that signoff sim printed: {(case, name): (low, high, sigma)}, in the printed order."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(OTHER_LINES):
            continue
        match = FIGURE_LINE.match(line)
        if not match or match["bench"] != bench or match["corner"] != corner:
            raise FigureError(f"unexpected line from signoff sim {bench}: {line}")
        case = match["case"].strip()
        for pair in match["pairs"].split(", "):
            name, _, value = pair.partition("=")
            found = VALUE.match(value)
            if not name or not found:
                raise FigureError(f"unreadable figure {pair!r} in: {line}")
            low = number(found["low"], line)
            high = number(found["high"], line) if found["high"] else low
            sigma = number(found["sigma"], line) if found["sigma"] else None
            figures[(case, name)] = (low, high, sigma)
    if not figures:
        raise FigureError(f"signoff sim {bench} printed no figures at {corner}")
    return figures


def simulate(config, bench, corner, schematic):
    command = ["signoff", "sim", config, bench, "--corner", corner] + (["--schematic"] if schematic else [])
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise FigureError(f"{' '.join(command)}: {error}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise FigureError(f"{' '.join(command)} exited with {done.returncode}:\n{tail}")
    return parse(done.stdout, bench, corner)


def shown(figure):
    if figure is None:
        return "missing"
    low, high, sigma = figure
    text = f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"
    return text + (f" (sigma {sigma:.4g})" if sigma is not None else "")


def relative(before, after):
    return "" if before == 0 else f"{(after - before) / abs(before) * 100:+.1f}%"


def change(schematic, extracted):
    """Relative change of a value, of both ends of a range, or of a sigma; blank where it cannot be taken."""
    if schematic is None or extracted is None:
        return ""
    if schematic[2] is not None and extracted[2] is not None:
        return "sigma " + relative(schematic[2], extracted[2])
    if schematic[0] == schematic[1] and extracted[0] == extracted[1]:
        return relative(schematic[0], extracted[0])
    low, high = relative(schematic[0], extracted[0]), relative(schematic[1], extracted[1])
    return f"{low or 'n/a'} to {high or 'n/a'}"


def table(bench, schematic, extracted):
    keys = list(schematic) + [key for key in extracted if key not in schematic]
    rows = []
    for case, name in keys:
        before, after = schematic.get((case, name)), extracted.get((case, name))
        rows.append(f"| {bench} | {case} | {name} | {shown(before)} | {shown(after)} | {change(before, after)} |")
    return rows


def compare(config, bench, corner):
    schematic = simulate(config, bench, corner, True)
    extracted = simulate(config, bench, corner, False)
    return table(bench, schematic, extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olaprimkit.pex")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--benches", required=True, help="comma-separated bench names")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    benches = [b for b in args.benches.split(",") if b]
    if not benches:
        print("pex: --benches names no bench", file=sys.stderr)
        return 2

    # a bench's two runs share signoff's folder of that bench, so they run one after the other
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(compare, args.config, bench, args.corner) for bench in benches]
    lines = [f"Figures at {args.corner}, schematic and extracted netlist (signoff sim)", "",
             "| Bench | Case | Figure | Schematic | Extracted | Change |", "|---|---|---|---|---|---|"]
    failed = []
    for bench, future in zip(benches, futures):
        try:
            lines += future.result()
        except FigureError as error:
            failed.append(f"pex: {bench}: {error}")
    print("\n".join(lines))
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
