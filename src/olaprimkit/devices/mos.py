"""Multi-finger nfet_01v8 and pfet_01v8 rows with shared source and drain.

A row is one diffusion strip crossed by vertical gate fingers.  Each source or
drain region between two fingers carries a column of licons, an li strip and
a met1 strip that runs up or down to its met2 bus.  Gates are joined by a poly
strap above or below the diffusion, contacted to li; a strap joins its net
where a met1 strip of the same net crosses it, or through a met1 stub to its
own bus.  Dummy fingers at the row ends are tied to their outer regions.
"""

from dataclasses import dataclass, field

from .. import tech
from ..units import um_text
from .via import cut_array

R = tech.RULES

END_REGION = R["licon.11"] + R["licon.1"] + R["licon.5c"]
INNER_REGION = 2 * R["licon.11"] + R["licon.1"]
STRIP_WIDTH = R["via.1a"] + 2 * R["via.4a"]
STRAP_GAP = R["poly.8"] + R["poly.2"]
STRAP_HEIGHT = R["licon.1"] + 2 * R["licon.8a"]
# a met2 bus runs this far past the met1 strips of the end regions
BUS_OVERHANG = 200
# the strap side of a dummy gate tied to an end region whose strip runs up or down
TIE_SIDE = {"down": "bottom", "up": "top"}
MOS_DEVICES = sorted(d for d in tech.DEVICES if "polarity" in tech.DEVICES[d])


@dataclass
class Region:
    net: str
    side: str
    x1: int
    x2: int
    cx: int


@dataclass
class Finger:
    net: str
    side: str
    x1: int
    x2: int
    dummy: bool = False


@dataclass
class Row:
    dev: str
    w: int
    l: int
    regions: list
    fingers: list
    diff: tuple
    buses: dict = field(default_factory=dict)
    bus_order: list = field(default_factory=list)

    def devices(self):
        """Fingers grouped into devices: (drain, gate, source) -> finger count."""
        groups = {}
        for k, finger in enumerate(self.fingers):
            left, right = self.regions[k].net, self.regions[k + 1].net
            if finger.dummy:
                key = (left, finger.net, right)
            else:
                sides = {self.regions[k].side: left, self.regions[k + 1].side: right}
                key = (sides.get("up", left), finger.net, sides.get("down", right))
            groups[key] = groups.get(key, 0) + 1
        return groups


def _licon_column(drawing, x1, w):
    """Licons up a region from y = 0 to w; returns the y range they span."""
    size, space, end = R["licon.1"], R["licon.2"], R["licon.5c"]
    count = max(1, (w - 2 * end + space) // (size + space))
    used = count * size + (count - 1) * space
    y0 = tech.snap((w - used) / 2)
    for k in range(count):
        y = y0 + k * (size + space)
        drawing.box("licon", x1, y, x1 + size, y + size)
    return y0, y0 + used


def draw_row(drawing, dev, w, l, regions, fingers, top_buses, bottom_buses, dummies=0):
    """Draw a finger row.

    regions: (net, side) for each source/drain region, side "up" or "down"
    fingers: (net, side) for each gate, side "top" or "bottom"
    dummies: fingers at each end whose gates tie to their outer regions
    """
    if len(regions) != len(fingers) + 1:
        raise ValueError("a row needs one region more than fingers")
    row = _place(drawing, dev, w, l, regions, fingers, dummies)
    mcon_span = _contact_regions(drawing, row)
    top_y = (w + STRAP_GAP, w + STRAP_GAP + STRAP_HEIGHT)
    bottom_y = (-STRAP_GAP - STRAP_HEIGHT, -STRAP_GAP)
    stubs = []
    for strap in _straps(row, dummies, top_y, bottom_y):
        stub = _draw_strap(drawing, row, *strap)
        if stub:
            stubs.append(stub)
    _draw_buses(drawing, row, top_buses, bottom_buses, top_y, bottom_y)
    _draw_strips(drawing, row, mcon_span, stubs)
    return row


def row_length(l, gates):
    """Length of the diffusion of a row of this many gate fingers, dummies included (nm)."""
    return 2 * END_REGION + gates * l + (gates - 1) * INNER_REGION


def gates_within(l, length):
    """The most gate fingers whose diffusion is no longer than length; 0 when not even one fits."""
    return max(0, (length - 2 * END_REGION + INNER_REGION) // (l + INNER_REGION))


def row_extent(w, l, gates, top_count, bottom_count):
    """Diffusion box and box of all that draw_row draws, from the row's sizes alone (nm).

    The met2 buses reach furthest on every side: past the end regions' met1 strips along the row, and beyond the
    gate straps across it.
    """
    if top_count < 1 or bottom_count < 1:
        raise ValueError("a row needs a bus above and below it")
    length = row_length(l, gates)
    end_cx = END_REGION - R["licon.11"] - R["licon.1"] // 2
    overhang = STRIP_WIDTH // 2 + BUS_OVERHANG - end_cx
    bus_pitch = tech.BUS_GAP + tech.BUS_HEIGHT
    top = w + STRAP_GAP + STRAP_HEIGHT + top_count * bus_pitch
    bottom = -(STRAP_GAP + STRAP_HEIGHT + bottom_count * bus_pitch)
    return (0, 0, length, w), (-overhang, bottom, length + overhang, top)


def _place(drawing, dev, w, l, regions, fingers, dummies):
    """Diffusion, implant and the x extent of every region and finger; dummy gates take their end region's net."""
    info = tech.DEVICES[dev]
    n = len(fingers)
    pitch = l + INNER_REGION
    gate_x = [END_REGION + k * pitch for k in range(n)]
    width = gate_x[-1] + l + END_REGION
    drawing.box("diff", 0, 0, width, w)
    grow = R["nsd.5a"]
    drawing.box(info["implant"], -grow, -grow, width + grow, w + grow)

    placed_regions = []
    for k, (net, side) in enumerate(regions):
        if k == 0:
            x1, x2 = 0, END_REGION
            lx = END_REGION - R["licon.11"] - R["licon.1"]
        elif k == n:
            x1, x2 = gate_x[-1] + l, width
            lx = x1 + R["licon.11"]
        else:
            x1, x2 = gate_x[k - 1] + l, gate_x[k]
            lx = tech.snap((x1 + x2 - R["licon.1"]) / 2)
        placed_regions.append(Region(net, side, x1, x2, lx + R["licon.1"] // 2))

    placed_fingers = []
    for k, (net, side) in enumerate(fingers):
        dummy = k < dummies or k >= n - dummies
        if dummy:
            end = regions[0] if k < dummies else regions[-1]
            net, side = end[0], TIE_SIDE[end[1]]
        placed_fingers.append(Finger(net, side, gate_x[k], gate_x[k] + l, dummy))
    return Row(dev, w, l, placed_regions, placed_fingers, (0, 0, width, w))


def _contact_regions(drawing, row):
    """A licon column, li strip and mcons on every region; returns each region's mcon span, by id."""
    half_licon = R["licon.1"] // 2
    mcon_span = {}
    for region in row.regions:
        ly1, ly2 = _licon_column(drawing, region.cx - half_licon, row.w)
        li = drawing.box("li", region.cx - half_licon, ly1 - R["li.5"], region.cx + half_licon, ly2 + R["li.5"])
        cuts = cut_array(drawing, "mcon", li, end_enclosure=0)
        mcon_span[id(region)] = (min(c[1] for c in cuts), max(c[3] for c in cuts))
    return mcon_span


def _straps(row, dummies, top_y, bottom_y):
    """One strap per active gate net and side, and one piece per dummy end: (net, side, ys, members, contacts)."""
    fingers, regions = row.fingers, row.regions
    n = len(fingers)
    straps = []
    for side, ys in (("top", top_y), ("bottom", bottom_y)):
        nets = sorted({f.net for f in fingers if f.side == side and not f.dummy})
        for net in nets:
            members = [f for f in fingers if f.side == side and not f.dummy and f.net == net]
            contacts = [tech.snap((f.x1 + f.x2) / 2) for f in members]
            straps.append((net, side, ys, members, contacts))
    if dummies:
        left = fingers[:dummies]
        right = fingers[-dummies:]
        for members, end, ends in ((left, regions[0], range(dummies)), (right, regions[-1], range(n - dummies + 1, n + 1))):
            side = TIE_SIDE[end.side]
            straps.append((end.net, side, top_y if side == "top" else bottom_y, members,
                           [regions[k].cx for k in ends]))
    return straps


def _draw_strap(drawing, row, net, side, ys, members, contacts):
    """Poly of the strap and its fingers, licons and li; the strap joins its net where a met1 strip of the net
    crosses it, or else returns a stub (net, side, x, li's y range) to its own bus."""
    half_licon = R["licon.1"] // 2
    sy1, sy2 = ys
    for f in members:
        if side == "top":
            drawing.box("poly", f.x1, -R["poly.8"], f.x2, sy2)
        else:
            drawing.box("poly", f.x1, sy1, f.x2, row.w + R["poly.8"])
    px1 = min(min(c - half_licon - R["licon.8"] for c in contacts), min(f.x1 for f in members))
    px2 = max(max(c + half_licon + R["licon.8"] for c in contacts), max(f.x2 for f in members))
    drawing.box("poly", px1, sy1, px2, sy2)
    ly1 = sy1 + R["licon.8a"]
    ly2 = ly1 + R["licon.1"]
    for c in contacts:
        drawing.box("licon", c - half_licon, ly1, c + half_licon, ly2)
    drawing.box("npc", min(contacts) - half_licon - R["licon.15"], ly1 - R["licon.15"],
                max(contacts) + half_licon + R["licon.15"], ly2 + R["licon.15"])
    lx1 = min(contacts) - half_licon - R["li.5"]
    lx2 = max(contacts) + half_licon + R["li.5"]
    through = "up" if side == "top" else "down"
    crossing = [r for r in row.regions if r.net == net and r.side == through and lx1 <= r.cx <= lx2]
    stub = None
    if not crossing:
        # a row of one or two fingers has no free region under its strap, so the li runs out to the nearest one
        free = [r for r in row.regions if r.side != through and lx1 <= r.cx <= lx2]
        if not free:
            free = [r for r in row.regions if r.side != through]
        if not free:
            raise ValueError(f"no place for the {net} gate connection")
        middle = (lx1 + lx2) / 2
        crossing = [min(free, key=lambda r: (abs(r.cx - middle), r.cx))]
        stub = (net, side, crossing[0].cx, (ly1, ly2))
    drawing.box("li", min(lx1, min(r.cx for r in crossing) - half_licon), ly1,
                max(lx2, max(r.cx for r in crossing) + half_licon), ly2)
    for r in crossing:
        drawing.box("mcon", r.cx - half_licon, ly1, r.cx + half_licon, ly2)
    return stub


def _draw_buses(drawing, row, top_buses, bottom_buses, top_y, bottom_y):
    """met2 buses above the top straps and below the bottom straps, in the order given."""
    strip_half = STRIP_WIDTH // 2
    bx1 = min(r.cx for r in row.regions) - strip_half - BUS_OVERHANG
    bx2 = max(r.cx for r in row.regions) + strip_half + BUS_OVERHANG
    y = top_y[1] + tech.BUS_GAP
    for net in top_buses:
        row.buses[net] = drawing.box("met2", bx1, y, bx2, y + tech.BUS_HEIGHT)
        y += tech.BUS_HEIGHT + tech.BUS_GAP
    y = bottom_y[0] - tech.BUS_GAP
    for net in bottom_buses:
        row.buses[net] = drawing.box("met2", bx1, y - tech.BUS_HEIGHT, bx2, y)
        y -= tech.BUS_HEIGHT + tech.BUS_GAP
    row.bus_order = list(top_buses) + list(bottom_buses)


def _draw_strips(drawing, row, mcon_span, stubs):
    """met1 strips from every region, and the gate stubs, to their buses, with a via on each bus."""
    strip_half = STRIP_WIDTH // 2
    end = R["m1.5"]
    for region in row.regions:
        low, high = mcon_span[id(region)]
        bus = row.buses.get(region.net)
        if bus is None:
            raise ValueError(f"region net {region.net} has no bus")
        if region.side == "up":
            drawing.box("met1", region.cx - strip_half, low - end, region.cx + strip_half, bus[3])
        else:
            drawing.box("met1", region.cx - strip_half, bus[1], region.cx + strip_half, high + end)
        _via_on_bus(drawing, region.cx, bus)
    for net, side, cx, (ly1, ly2) in stubs:
        bus = row.buses[net]
        if side == "top":
            drawing.box("met1", cx - strip_half, ly1 - end, cx + strip_half, bus[3])
        else:
            drawing.box("met1", cx - strip_half, bus[1], cx + strip_half, ly2 + end)
        _via_on_bus(drawing, cx, bus)


def _via_on_bus(drawing, cx, bus):
    size = R["via.1a"]
    cy = (bus[1] + bus[3]) // 2
    x = tech.snap(cx - size / 2)
    y = tech.snap(cy - size / 2)
    drawing.box("via", x, y, x + size, y + size)


def spice_device(name, drain, gate, source, bulk, dev, w, l, fingers):
    model = tech.DEVICES[dev]["model"]
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"L={um_text(l)} W={um_text(w * fingers)} nf={fingers}\n")


def dummy_devices(left, right, dummies, dev, w, l):
    """Netlist lines of the dummy fingers, each end's shorted to the net of that end of the row."""
    ends = {}
    for net in (left, right):
        ends[net] = ends.get(net, 0) + dummies
    return [spice_device(f"DUM{net}", net, net, net, "B", dev, w, l, count)
            for net, count in sorted(ends.items()) if count]
