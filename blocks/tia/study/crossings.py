"""Crossings of the TIA's ranges that the specification's corners leave out, run once outside CI.

Every process of the kit's libs.tech/ngspice library (tt, ss, ff, sf, fs) is crossed with -40, 27 and 85 C
and with typical, high and low passives; the specification's thirteen corners are left out.  The netlist is the
one extracted from build/tia.gds unless another is given.
"""

import argparse
import hashlib
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from olaprimkit import tempco

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "extracted" / "tia.spice"


def crossings(limits):
    known = {(c["process"], c["temp"], c.get("res")) for c in limits["corner"]}
    template = limits["corner"][0]
    names = {-40: "m40", 27: "27", 85: "85"}
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40, 27, 85):
            for passives in (None, "high", "low"):
                if (process, temp, passives) in known:
                    continue
                corner = {"name": f"{process}_{names[temp]}" + (f"_rc{passives}" if passives else ""),
                          "process": process, "vdd": template["vdd"], "temp": temp,
                          "params": dict(template["params"])}
                if passives:
                    corner["res"] = corner["cap"] = passives
                yield corner


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise tempco.RunError(f"no commit to name: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"crossings: netlist {netlist} is missing", file=sys.stderr)
        return 1

    limits = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
    extra = list(crossings(limits))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = []
    for corner in extra:
        lines.append("[[corner]]")
        for key, value in corner.items():
            if key == "params":
                value = "{" + ", ".join(f'{k} = "{v}"' for k, v in value.items()) + "}"
                lines.append(f"params = {value}")
            else:
                lines.append(f"{key} = {value!r}".replace("'", '"'))
    specs = [s for s in limits["spec"] if not s.get("stretch")]
    for spec in specs:
        lines.append("[[spec]]")
        for key in ("name", "figure", "min", "max"):
            if key in spec:
                lines.append(f"{key} = {spec[key]!r}".replace("'", '"'))
    (out / "crossings.limits.toml").write_text("\n".join(lines) + "\n")

    # run on a copy, because signoff extract rewrites build/extracted/tia.spice while it works
    copy = out / "netlist.spice"
    shutil.copyfile(netlist, copy)
    digest = hashlib.sha256(copy.read_bytes()).hexdigest()[:12]

    try:
        print(f"netlist {netlist.resolve()} (sha256 {digest}), commit {commit()}")
        rows, results = tempco.run(copy, out / "crossings.limits.toml", ROOT / "blocks" / "tia" / "benches",
                                   ["ac", "loop", "tran", "dc", "noise"], out, jobs=args.jobs, root=ROOT)
    except tempco.RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"{len(extra)} crossings")
    print(tempco.report(rows))
    print(tempco.corner_table(results, "dc"))
    return 0 if rows and all(row.met for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
