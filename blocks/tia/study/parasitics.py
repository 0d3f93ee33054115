"""Wiring capacitance of IN, Y and X1 and the FB to IN coupling, estimated from the drawn geometry of build/tia.gds
and set beside the figures of the extracted netlist.

The estimate takes every net's shapes from a KLayout connectivity run and applies the unit capacitances of the kit's
Magic extraction rules: area and perimeter to the substrate where nothing lies below, overlap and fringe between
conductors of two nets where no third layer lies between them, and sidewall coupling within SIDE_HALO on one layer.
It leaves out Magic's fringe shielding and its halo, so it is a hand model and not a second extractor.

usage: parasitics.py TIA.gds TIA.trunks EXTRACTED.spice [--tech sky130A.tech]
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

# conductors from the bottom up, and their names in Magic's extraction rules
LEVELS = ["active", "poly", "li", "met1", "met2", "met3", "met4"]
MAGIC_NAMES = {
    "allactivenonfet": "active", "allactive": "active", "*poly": "poly", "allpolynonres": "poly", "allli": "li",
    "allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4",
}
GDS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly.res": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nwell": (64, 20), "capm": (89, 44),
}
SIDE_HALO_UM = 2.0
# the estimate and the extraction must agree within this factor either way
AGREEMENT = 1.5
COUPLING_LIMIT_FF = 30.0
FIGURES = [("IN", None), ("Y", None), ("X1", None), ("IN", "FB")]


class EstimateError(ValueError):
    pass


def default_tech():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def read_rules(path):
    """Unit capacitances (aF/um2 and aF/um) of the extract section's default style, first occurrence of each."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no Magic technology file {path}")
    rules = {"area": {}, "perimeter": {}, "overlap": {}, "sideoverlap": {}, "sidewall": {}}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "extract":
            inside = True
            continue
        if inside and words[0] == "end":
            break
        if not inside or not words[0].startswith("default"):
            continue
        kind = words[0][len("default"):]
        try:
            if kind == "areacap" or kind == "perimeter":
                layer = MAGIC_NAMES.get(words[1])
                if layer:
                    rules["area" if kind == "areacap" else "perimeter"].setdefault(layer, float(words[3]))
            elif kind in ("overlap", "sideoverlap"):
                first, second = MAGIC_NAMES.get(words[1]), MAGIC_NAMES.get(words[3])
                if first and second:
                    rules[kind].setdefault((first, second), float(words[5]))
            elif kind == "sidewall":
                layer = MAGIC_NAMES.get(words[1])
                if layer:
                    offset = float(words[4]) if len(words) > 4 else 0.0
                    rules["sidewall"].setdefault(layer, (float(words[3]), offset))
        except (IndexError, ValueError):
            raise EstimateError(f"unreadable extraction rule: {line.strip()}") from None
    for layer in LEVELS[1:]:
        if layer not in rules["area"] or layer not in rules["perimeter"]:
            raise EstimateError(f"{path} gives no area or perimeter capacitance of {layer}")
    return rules


def read_trunks(path):
    trunks = {}
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no trunk list {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 5:
            raise EstimateError(f"unreadable trunk line: {line}")
        try:
            trunks[words[0]] = tuple(round(float(v) * 1000) for v in words[1:])
        except ValueError:
            raise EstimateError(f"unreadable trunk line: {line}") from None
    return trunks


class Geometry:
    """The block's conductors by level and its nets, from one connectivity run over the flattened layout."""

    def __init__(self, gds):
        if not Path(gds).is_file():
            raise EstimateError(f"no layout {gds}")
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        top = self.layout.top_cells()
        if len(top) != 1:
            raise EstimateError(f"{gds} has {len(top)} top cells")
        top = top[0]
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, top, []))
        raw = {}
        for name, (number, datatype) in GDS.items():
            index = self.layout.find_layer(number, datatype)
            raw[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)

        # resistor bodies and the MIM top plate's cuts must not join their two terminals
        poly = raw["poly"] - raw["poly.res"]
        active = raw["diff"] - raw["poly"]
        via3_plate = raw["via3"] & raw["capm"]
        via3_metal = raw["via3"] - raw["capm"]
        for name, region in (("active", active), ("poly_conductor", poly), ("via3_plate", via3_plate),
                             ("via3_metal", via3_metal)):
            self.l2n.register(region, name)
        conductors = {"active": active, "poly": poly, "li": raw["li"], "met1": raw["met1"], "met2": raw["met2"],
                      "met3": raw["met3"], "met4": raw["met4"]}
        for region in list(conductors.values()) + [raw["tap"], raw["nwell"], raw["capm"], via3_plate, via3_metal]:
            self.l2n.connect(region)
        for cut in ("licon", "mcon", "via", "via2"):
            self.l2n.connect(raw[cut])
        for lower in (active, raw["tap"], poly, raw["li"]):
            self.l2n.connect(raw["licon"], lower)
        self.l2n.connect(raw["tap"], raw["nwell"])
        for cut, lower, upper in (("mcon", "li", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3")):
            self.l2n.connect(raw[cut], raw[lower])
            self.l2n.connect(raw[cut], raw[upper])
        self.l2n.connect(via3_metal, raw["met3"])
        self.l2n.connect(via3_metal, raw["met4"])
        self.l2n.connect(via3_plate, raw["capm"])
        self.l2n.connect(via3_plate, raw["met4"])
        self.l2n.extract_netlist()
        self.conductors = conductors

        # flat copies for the arithmetic
        flat = {}
        for name, (number, datatype) in GDS.items():
            index = self.layout.find_layer(number, datatype)
            flat[name] = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
        self.gate = flat["poly"] & flat["diff"]
        self.all = {"active": flat["diff"] - flat["poly"], "poly": flat["poly"] - flat["poly.res"] - self.gate}
        for level in LEVELS[2:]:
            self.all[level] = flat[level]
        for region in self.all.values():
            region.merge()

    def net_at(self, level, x, y):
        net = self.l2n.probe_net(self.conductors[level], kdb.Point(x, y))
        if net is None:
            raise EstimateError(f"no net on {level} at ({x / 1000:g}, {y / 1000:g}) um")
        return net

    def shapes(self, net):
        found = {}
        for level, region in self.conductors.items():
            found[level] = self.l2n.shapes_of_net(net, region, True).dup()
            found[level].merge()
        found["poly"] -= self.gate
        return found


def area_um2(region):
    return region.area() * 1e-6


def length_um(edges):
    return edges.length() * 1e-3


def between(geometry, first, second):
    """Every conductor on the levels strictly between two levels."""
    low, high = sorted((LEVELS.index(first), LEVELS.index(second)))
    shield = kdb.Region()
    for level in LEVELS[low + 1:high]:
        shield += geometry.all[level]
    return shield


def coupling_af(geometry, rules, net, other):
    """Overlap, fringe and sidewall capacitance between two sets of conductors given level by level (aF)."""
    total = 0.0
    for level, mine in net.items():
        if mine.is_empty():
            continue
        for other_level, theirs in other.items():
            if theirs.is_empty():
                continue
            if other_level == level:
                cap, offset = rules["sidewall"].get(level, (0.0, 0.0))
                if cap:
                    pairs = mine.separation_check(theirs, round(SIDE_HALO_UM * 1000), False, kdb.Metrics.Projection)
                    for pair in pairs.each():
                        run = (pair.first.length() + pair.second.length()) / 2 * 1e-3
                        total += cap * run / (pair.distance() * 1e-3 + offset)
                continue
            shield = between(geometry, level, other_level)
            upper, lower = (level, other_level) if LEVELS.index(level) > LEVELS.index(other_level) \
                else (other_level, level)
            facing = (mine & theirs) - shield
            total += area_um2(facing) * rules["overlap"].get((upper, lower), 0.0)
            total += length_um(mine.edges().inside_part(theirs - shield)) * \
                rules["sideoverlap"].get((level, other_level), 0.0)
            total += length_um(theirs.edges().inside_part(mine - shield)) * \
                rules["sideoverlap"].get((other_level, level), 0.0)
    return total


def substrate_af(geometry, rules, net):
    total = 0.0
    for level, mine in net.items():
        if level == "active" or mine.is_empty():
            continue
        below = kdb.Region()
        for lower in LEVELS[:LEVELS.index(level)]:
            below += geometry.all[lower]
        total += area_um2(mine - below) * rules["area"][level]
        total += length_um(mine.edges().outside_part(below)) * rules["perimeter"][level]
    return total


def estimate_ff(geometry, rules, trunks, name, partner=None):
    """Total wiring capacitance of a net, or its coupling to a partner net, in fF."""
    net = geometry.shapes(geometry.net_at("met3", *centre(trunks, name)))
    if partner is None:
        others = {level: geometry.all[level] - net[level] for level in LEVELS}
        return (coupling_af(geometry, rules, net, others) + substrate_af(geometry, rules, net)) / 1000
    other = geometry.shapes(geometry.net_at("met3", *centre(trunks, partner)))
    return coupling_af(geometry, rules, net, other) / 1000


def centre(trunks, name):
    if name not in trunks:
        raise EstimateError(f"no trunk of {name}")
    x1, y1, x2, y2 = trunks[name]
    return (x1 + x2) // 2, (y1 + y2) // 2


CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


def read_extracted(path):
    """Capacitors of the extracted netlist: {(net, net): F}, names in upper case."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no extracted netlist {path}")
    pairs = {}
    for line in path.read_text().splitlines():
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise EstimateError(f"unreadable capacitor: {line}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise EstimateError(f"unreadable capacitor: {line}") from None
        key = tuple(sorted((match.group(1).upper(), match.group(2).upper())))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise EstimateError(f"{path} holds no capacitor")
    return pairs


def extracted_ff(pairs, name, partner=None):
    nets = {net for key in pairs for net in key}
    for wanted in (name, partner):
        if wanted is not None and wanted not in nets:
            raise EstimateError(f"net {wanted} has no capacitor in the extracted netlist")
    if partner is None:
        return sum(value for key, value in pairs.items() if name in key) * 1e15
    return pairs.get(tuple(sorted((name, partner))), 0.0) * 1e15


def compare(estimates, extracted):
    """Rows (figure, estimate, extracted, ratio, agrees) and whether every row agrees within AGREEMENT."""
    rows = []
    for figure in estimates:
        guess, found = estimates[figure], extracted[figure]
        if guess <= 0 or found <= 0:
            rows.append((figure, guess, found, float("nan"), False))
            continue
        ratio = found / guess
        rows.append((figure, guess, found, ratio, 1 / AGREEMENT <= ratio <= AGREEMENT))
    return rows, all(row[4] for row in rows)


def label(name, partner):
    return f"{partner} to {name}" if partner else f"total on {name}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="parasitics.py")
    parser.add_argument("gds")
    parser.add_argument("trunks")
    parser.add_argument("extracted")
    parser.add_argument("--tech", default=str(default_tech()))
    args = parser.parse_args(argv)
    try:
        rules = read_rules(args.tech)
        trunks = read_trunks(args.trunks)
        pairs = read_extracted(args.extracted)
        geometry = Geometry(args.gds)
        estimates, extracted = {}, {}
        for name, partner in FIGURES:
            figure = label(name, partner)
            estimates[figure] = estimate_ff(geometry, rules, trunks, name, partner)
            extracted[figure] = extracted_ff(pairs, name, partner)
    except EstimateError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    rows, agree = compare(estimates, extracted)
    print("| Figure | Estimate (fF) | Extracted (fF) | Extracted / estimate |")
    print("|---|---|---|---|")
    for figure, guess, found, ratio, _ in rows:
        print(f"| {figure} | {guess:.1f} | {found:.1f} | {ratio:.2f} |")
    coupling = extracted[label("IN", "FB")]
    print(f"FB to IN coupling: {coupling:.1f} fF extracted, against about {COUPLING_LIMIT_FF:g} fF allowed")
    if not agree:
        print(f"parasitics: an estimate and the extraction differ by more than a factor {AGREEMENT:g}",
              file=sys.stderr)
        return 1
    if coupling >= COUPLING_LIMIT_FF:
        print("parasitics: the FB to IN coupling is too large", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
