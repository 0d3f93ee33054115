"""How far OUT still moves after the tran bench's window, in one long run of a whole signoff run's own deck.

The deck of RUN/spec/tran/WHERE keeps its corner, netlist, nodeset and signoff's ngspice settings; its input pulse is stretched to 8 us a
level and its control block replaced, so each edge is followed for 8 us. The table gives OUT at the end of the
bench's window less OUT 8 us after the edge, as a share of the step.

usage: tran_window.py RUN WHERE SCRATCH [--window 0.5u]
"""

import argparse
import subprocess
import sys
from pathlib import Path

from olaprimkit import units

RISE = 100e-9
HOLD = 8e-6
# a point inside the slowest edge's settling, to show that the probe sees a moving OUT
EARLY = 150e-9
STIMULUS = f"iin in 0 dc 0 pwl(0 0 100n 0 101n {{istep}} {(RISE + HOLD) * 1e9:.0f}n {{istep}} " \
           f"{(RISE + HOLD) * 1e9 + 1:.0f}n 0)"


def long_deck(deck, window, folder):
    lines = deck.read_text().splitlines()
    stimulus = [index for index, line in enumerate(lines) if line.lower().startswith("iin ")]
    control = [index for index, line in enumerate(lines) if line.lower().startswith(".control")]
    if len(stimulus) != 1 or len(control) != 1:
        raise ValueError(f"{deck}: expected one iin line and one .control block")
    fall = RISE + HOLD
    probes = []
    for name, edge in (("rise", RISE), ("fall", fall)):
        probes += [f"meas tran {name}_early find v(out) at={edge + EARLY:.6g}",
                   f"meas tran {name}_window find v(out) at={edge + window:.6g}",
                   f"meas tran {name}_late find v(out) at={edge + HOLD - 1e-9:.6g}"]
    body = lines[:stimulus[0]] + [STIMULUS] + lines[stimulus[0] + 1:control[0]]
    body += [".control", "set num_threads=1", f"tran 0.5n {fall + HOLD:.4g} 0 0.5n",
             "meas tran low avg v(out) from=0 to=99n", *probes, ".endc", ".end"]
    path = folder / "long.sp"
    path.write_text("\n".join(body) + "\n")
    return path


def measured(log):
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                values[parts[0]] = float(parts[2])
            except ValueError:
                pass
    wanted = ("low", *(f"{edge}_{point}" for edge in ("rise", "fall") for point in ("early", "window", "late")))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tran_window.py")
    parser.add_argument("run")
    parser.add_argument("where")
    parser.add_argument("scratch")
    parser.add_argument("--window", default="0.5u")
    args = parser.parse_args(argv)
    source = Path(args.run) / "spec" / "tran" / args.where
    try:
        window = units.parse(args.window)
        settings = Path(args.run) / "spice" / ".spiceinit"
        for path in (source / "run.sp", source / "cells.spice", settings):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
        folder = Path(args.scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_bytes((source / "cells.spice").read_bytes())
        # signoff's own ngspice settings, which skip the kit's model checks as its runs do
        (folder / ".spiceinit").write_bytes(settings.read_bytes())
        deck = long_deck(source / "run.sp", window, folder)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "long.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ValueError(f"ngspice failed, see {folder / 'long.log'}")
        values = measured(done.stdout)
    except ValueError as error:
        print(f"tran_window: {error}", file=sys.stderr)
        return 2

    step = values["rise_late"] - values["low"]
    print(f"| {args.where} | OUT less OUT 8 us after the edge (uV) | share of the step (%) |")
    print("|---|---|---|")
    for edge in ("rise", "fall"):
        for point, after in (("early", EARLY), ("window", window)):
            drift = values[f"{edge}_{point}"] - values[f"{edge}_late"]
            print(f"| {edge}, {after * 1e9:.0f} ns after the edge | {drift * 1e6:.3f} | {100 * drift / step:.5f} |")
    print(f"\nstep {step * 1e3:.2f} mV, window {window * 1e9:.0f} ns after each edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
