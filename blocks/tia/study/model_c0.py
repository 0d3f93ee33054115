"""The behavioural model views/tia.va beside the extracted netlist over C0 at tt_27.

The model is fitted at C0 = 10 pF only, so the other sensor capacitances are a score of how far its two loop
poles carry, not a gate. The extracted figures are read from a whole signoff run's values.csv; the model runs
the tran bench compiled by OpenVAF. It prints a Markdown table.

usage: model_c0.py RUN OSDI SCRATCH
"""

import argparse
import csv
import sys
from pathlib import Path

from olaprimkit import model, tempco

ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "blocks" / "tia" / "benches" / "tran.sp"
C0 = ("2p", "5p", "10p", "20p")


def extracted(run):
    """settle_0p1 (both edges) and overshoot (the greater edge) at tt_27 for every C0, from values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"run: {path} is missing")
    figures = {c0: {"settling": [], "overshoot": []} for c0 in C0}
    with path.open(newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            where, row = record["where"], record["row"]
            c0 = "10p" if where == "tt_27" else where.removeprefix("tt_27 c0=")
            if c0 not in figures or row not in ("settling", "settling_c0_range", "overshoot", "overshoot_c0_range"):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"run: {path} line {line}: {record['value']!r} is not a number")
            figures[c0]["overshoot" if row.startswith("overshoot") else "settling"].append(value)
    for c0, found in figures.items():
        if len(found["settling"]) != 2 or not found["overshoot"]:
            raise ValueError(f"run: {path} lacks the tran figures of tt_27 at C0 = {c0}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_c0.py")
    parser.add_argument("run")
    parser.add_argument("osdi")
    parser.add_argument("scratch")
    args = parser.parse_args(argv)
    try:
        theirs = extracted(args.run)
    except ValueError as error:
        print(f"model_c0: {error}", file=sys.stderr)
        return 2
    print("| C0 | settling, model (ns) | settling, extracted (ns) | overshoot, model (%) | overshoot, extracted (%) |")
    print("|---|---|---|---|---|")
    for c0 in C0:
        conditions = {"vdd": 1.8, "c0": c0, "cl": "2p", "istep": "20u"}
        deck = model.model_deck(BENCH, args.osdi, Path(args.scratch) / c0, conditions)
        ours = tempco.simulate(deck)
        settling = " / ".join(f"{value:.1f}" for value in ours["settle_0p1"])
        their_settling = " / ".join(f"{value:.1f}" for value in theirs[c0]["settling"])
        print(f"| {c0}F | {settling} | {their_settling} | {max(ours['overshoot']):.2f} | "
              f"{max(theirs[c0]['overshoot']):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
