"""Median generation time of each primitive, in memory and written to disk."""

import statistics
import sys
import tempfile
import time
from pathlib import Path

import olaprimkit

RUNS = 7
CASES = [
    ("mirror 1:4 (mirror_1x4)", olaprimkit.mirror, {"w": 2, "l": 1, "ratio": (1, 4), "dummies": 1}),
    ("mirror 1:2:4", olaprimkit.mirror, {"w": 2, "l": 1, "ratio": (1, 2, 4), "dummies": 1}),
    ("pair 8 fingers, default size", olaprimkit.pair, {"fingers": 8}),
    ("pair W=50 L=0.5 8 fingers (inpair)", olaprimkit.pair, {"w": 50, "l": 0.5, "fingers": 8}),
    ("resarray 8 segments, 2 strings (r2)", olaprimkit.resarray, {"segments": 8, "dummies": 2, "strings": 2}),
    ("caparray 6 units (cfb)", olaprimkit.caparray, {"units": 6}),
    ("caparray 16 units with dummy ring", olaprimkit.caparray, {"units": 16}),
    ("mos 2 fingers, default size", olaprimkit.mos, {}),
    ("mos 200 fingers", olaprimkit.mos, {"w": 1, "fingers": 200, "dummies": 2}),
]


def main():
    folder = Path(tempfile.mkdtemp())
    for label, builder, kwargs in CASES:
        times = []
        for run in range(RUNS):
            start = time.perf_counter()
            builder(name="cell", **kwargs).write(str(folder / "cell.gds"))
            times.append(time.perf_counter() - start)
        print(f"{label}: median {statistics.median(times) * 1000:.0f} ms over {RUNS} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
