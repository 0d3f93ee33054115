"""Crossings of the TIA's ranges that the specification's corners leave out, run once outside CI.

Every process of the kit's libs.tech/ngspice library (tt, ss, ff, sf, fs) is crossed with -40, 27 and 85 C
and with typical, high and low passives; the specification's thirteen corners are left out.
"""

import sys
import tomllib
from pathlib import Path

from olaprimkit import tempco

ROOT = Path(__file__).resolve().parents[3]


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


def main():
    limits = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
    extra = list(crossings(limits))
    out = ROOT / "build" / "crossings"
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
    rows, results = tempco.run(ROOT / "blocks" / "tia" / "tia.spice", out / "crossings.limits.toml",
                               ROOT / "blocks" / "tia" / "benches", ["ac", "loop", "tran", "dc", "noise"], out,
                               jobs=int(sys.argv[1]) if len(sys.argv) > 1 else None, root=ROOT)
    print(f"{len(extra)} crossings")
    print(tempco.report(rows))
    print(tempco.corner_table(results, "dc"))
    return 0 if all(row.met for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
