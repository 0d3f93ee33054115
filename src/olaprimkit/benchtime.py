"""Run count and simulation time of each bench of a whole signoff run, read from its run folders.

usage: python -m olaprimkit.benchtime build/signoff/tia

A run's time is taken from its files: signoff writes run.log.cmd as it starts ngspice, and ngspice writes run.log
line by line until it ends, so the span between the two is the run's wall time on its core.
"""

import argparse
import sys
from pathlib import Path


class InputError(ValueError):
    pass


def run_seconds(folder):
    command, log = folder / "run.log.cmd", folder / "run.log"
    for path in (command, log):
        if not path.is_file():
            raise InputError(f"{folder}: no {path.name}")
    return log.stat().st_mtime - command.stat().st_mtime


def bench_times(spec):
    """{bench: [(where, seconds)]} of every run folder under SPEC (a run's spec/ folder)."""
    if not spec.is_dir():
        raise InputError(f"{spec}: no such folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [(folder.name, run_seconds(folder)) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise InputError(f"{bench}: no run folders")
        benches[bench.name] = runs
    if not benches:
        raise InputError(f"{spec}: no bench folders")
    return benches


def table(benches, title):
    lines = [f"{title}:", f"  {'bench':<10} {'runs':>5} {'seconds':>9} {'longest':>8}  at"]
    total_runs = total_seconds = 0
    for bench, runs in benches.items():
        where, longest = max(runs, key=lambda run: run[1])
        seconds = sum(run[1] for run in runs)
        total_runs += len(runs)
        total_seconds += seconds
        lines.append(f"  {bench:<10} {len(runs):>5} {seconds:>9.0f} {longest:>8.1f}  {where}")
    lines.append(f"  {'total':<10} {total_runs:>5} {total_seconds:>9.0f}")
    return lines


def report(run):
    run = Path(run)
    lines = table(bench_times(run / "spec"), f"benches of {run}")
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if (path / "run" / "spec").is_dir()):
            lines += table(bench_times(fault / "run" / "spec"), f"fault {fault.name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olaprimkit.benchtime")
    parser.add_argument("run", help="folder of a whole signoff run, such as build/signoff/tia")
    args = parser.parse_args(argv)
    try:
        lines = report(args.run)
    except InputError as error:
        print(f"benchtime: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
