"""olaprim tapring: every MOS diffusion inside a closed guard ring of its own, of the type that suits it.

A ring is a tap polygon with a hole.  It counts for a diffusion only when it is the innermost ring around it and
encloses no other ring, so that a ring around a whole block does not stand in for a primitive's missing one.  A
ring is closed when its tap, its li and its met1, each taken over the ring's footprint, form one polygon with a
hole around the diffusions.
"""

import os
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .params import ParameterError

# gaps of up to twice this are bridged when the rings are found, so that a narrow gap in a ring's tap is reported
# as an open ring; a wider gap leaves no ring at all.  Separate taps lie at least difftap.3 apart
GAP_BRIDGE = 50
SUITS = {"nfet": "ptap", "pfet": "ntap"}


def um(value):
    return f"{value * tech.DBU_UM:.3f}"


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


@dataclass
class Ring:
    kind: str
    footprint: kdb.Polygon
    hull: kdb.Region
    open_layers: list = field(default_factory=list)
    inner_rings: int = 0
    diffusions: list = field(default_factory=list)

    @property
    def box(self):
        return self.footprint.bbox()

    def faults(self):
        """Why this ring does not count for its diffusions; empty when it does."""
        found = []
        if self.open_layers:
            found.append("open in " + " and ".join(self.open_layers))
        if self.inner_rings:
            found.append(f"encloses {self.inner_rings} other ring{'s' if self.inner_rings > 1 else ''}, so it is "
                         "no diffusion's own")
        unsuited = sorted({d.kind for d in self.diffusions if SUITS[d.kind] != self.kind})
        if unsuited:
            found.append(f"{self.kind} does not suit {' and '.join(unsuited)}")
        if any(not d.in_ring_well for d in self.diffusions if d.kind == "pfet" and self.kind == "ntap"):
            found.append("its tap lies outside the n-well of its pfet")
        return found


@dataclass
class Diffusion:
    kind: str
    box: kdb.Box
    region: kdb.Region
    in_ring_well: bool = True


@dataclass
class Report:
    path: str
    rings: list
    outside: list

    @property
    def diffusions(self):
        return [d for ring in self.rings for d in ring.diffusions] + self.outside

    @property
    def failing(self):
        counted = sum(len(ring.diffusions) for ring in self.rings if ring.diffusions and ring.faults())
        return counted + len(self.outside)

    @property
    def passed(self):
        return bool(self.diffusions) and self.failing == 0

    def lines(self):
        lines = []
        for ring in self.rings:
            count = len(ring.diffusions)
            kinds = sorted({d.kind for d in ring.diffusions})
            held = f"{count} {'/'.join(kinds)} diffusion{'s' if count != 1 else ''}" if count else "no MOS diffusion"
            faults = ring.faults()
            state = "closed" if not ring.open_layers else ""
            text = ", ".join([held] + ([state] if state else []) + faults)
            verdict = "FAIL" if faults and count else "ok"
            lines.append(f"{ring.kind} ring {where(ring.box)}: {text}: {verdict}")
        for diffusion in self.outside:
            lines.append(f"{diffusion.kind} diffusion {where(diffusion.box)}: outside every ring: FAIL")
        total = len(self.diffusions)
        if total == 0:
            lines.append(f"tapring {self.path}: FAIL, no MOS diffusion")
        elif self.failing:
            lines.append(f"tapring {self.path}: FAIL, {self.failing} of {total} MOS diffusions not inside a closed "
                         "ring of their own")
        else:
            lines.append(f"tapring {self.path}: PASS, {total} MOS diffusion{'s' if total != 1 else ''}, each in a "
                         "closed ring of its own")
        return lines


def _read(path):
    if not isinstance(path, (str, os.PathLike)):
        raise ParameterError("gds", f"{path!r} is not a file name")
    if not os.path.isfile(path):
        raise ParameterError("gds", f"'{os.fspath(path)}' is not a file")
    layout = kdb.Layout()
    try:
        layout.read(os.fspath(path))
    except RuntimeError as error:
        raise ParameterError("gds", f"'{os.fspath(path)}' is not a readable layout ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ParameterError("gds", f"'{os.fspath(path)}' has {len(tops)} top cells; one is needed")
    return layout, tops[0]


def _flat(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def _more_under(region, first, second):
    """More of the region lies under the first implant than under the second."""
    return (region & first).area() > (region & second).area()


def _tap_type(tap, nsdm, psdm):
    """ntap or ptap by the implant over most of the tap; a tap under neither is no guard ring of either type."""
    n_area, p_area = (tap & nsdm).area(), (tap & psdm).area()
    if n_area == p_area == 0:
        return "unimplanted"
    return "ntap" if n_area > p_area else "ptap"


def _closed_around(layer, footprint, hull_of_diffusions):
    """The layer over the ring's footprint is one polygon with a hole that holds the diffusions."""
    over = (layer & kdb.Region(footprint)).merged()
    if over.count() != 1:
        return False
    piece = next(iter(over.each()))
    if piece.holes() == 0:
        return False
    inner = _hull(piece)
    return (hull_of_diffusions - inner).is_empty()


def innermost(rings):
    """The ring of least enclosed area among rings that all lie around one diffusion."""
    return min(rings, key=lambda ring: ring.hull.area())


def check_taprings(gds):
    """Check the layout in the file gds; returns a Report, whose lines() the command prints.

    A missing or unreadable file, or one without exactly one top cell, is refused with a ParameterError naming gds.
    """
    layout, top = _read(gds)
    diff = _flat(layout, top, "diff")
    poly = _flat(layout, top, "poly")
    tap = _flat(layout, top, "tap")
    nwell = _flat(layout, top, "nwell")
    nsdm = _flat(layout, top, "nsdm")
    psdm = _flat(layout, top, "psdm")
    layers = {name: _flat(layout, top, name) for name in ("li", "met1")}

    # MOS diffusions: diff under a gate, typed by its implant
    diffusions = []
    for polygon in diff.interacting(poly & diff).each():
        region = kdb.Region(polygon)
        kind = "nfet" if _more_under(region, nsdm, psdm) else "pfet"
        diffusions.append(Diffusion(kind, polygon.bbox(), region))

    # rings: tap polygons with a hole, found after bridging gaps of up to 2 GAP_BRIDGE
    rings = []
    for footprint in tap.sized(GAP_BRIDGE).sized(-GAP_BRIDGE).each():
        if footprint.holes() == 0:
            continue
        kind = _tap_type(tap & kdb.Region(footprint), nsdm, psdm)
        rings.append(Ring(kind, footprint, _hull(footprint)))
    for ring in rings:
        ring.inner_rings = sum(1 for other in rings if other is not ring and (other.hull - ring.hull).is_empty())

    # each diffusion to the innermost ring around it
    outside = []
    for diffusion in diffusions:
        around = [ring for ring in rings if (diffusion.region - ring.hull).is_empty()]
        if not around:
            outside.append(diffusion)
            continue
        ring = innermost(around)
        if diffusion.kind == "pfet" and ring.kind == "ntap":
            well = nwell.interacting(diffusion.region)
            diffusion.in_ring_well = not (tap & kdb.Region(ring.footprint)).interacting(well).is_empty()
        ring.diffusions.append(diffusion)

    # closure of tap, li and met1 over each ring
    for ring in rings:
        held = kdb.Region()
        for diffusion in ring.diffusions:
            held += diffusion.region
        for name, region in [("tap", tap)] + list(layers.items()):
            if not _closed_around(region, ring.footprint, held):
                ring.open_layers.append(name)

    rings.sort(key=lambda r: (r.box.bottom, r.box.left))
    outside.sort(key=lambda d: (d.box.bottom, d.box.left))
    return Report(os.fspath(gds), rings, outside)
