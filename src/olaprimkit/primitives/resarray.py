"""Resistor array: strings of res_xhigh_po segments in one row, with dummies at both ends."""

from .. import params, tech
from ..cell import Drawing, Pin, finish
from ..devices import res
from ..devices.tap import guard_ring
from ..devices.via import cut_array
from ..params import ParameterError
from ..units import um_text
from .frame import RING_CLEARANCE, subckt

SEGMENT_GAP = 600
# default body length: 9.675 kOhm a segment, so that 8 segments in 2 strings give 19.35 kOhm at tt
DEFAULT_L = 6.52
DEFAULT_W = 1.41


def resarray(dev="res_xhigh_po", segments=8, dummies=2, strings=1, w=DEFAULT_W, l=DEFAULT_L,
             name="resarray", command="olaprim resarray"):
    """Build the array; sizes in um.

    Every parameter is checked before anything is drawn; a refusal is a ParameterError naming the parameter.
    """
    dev = params.choice("dev", dev, ["res_xhigh_po"], "device")
    segments = params.integer("segments", segments, 1, tech.FINGERS_MAX)
    dummies = params.integer("dummies", dummies, 0, params.DUMMIES_MAX)
    strings = params.integer("strings", strings, 1, segments)
    if segments % strings:
        raise ParameterError("strings", f"{strings} strings do not divide {segments} segments; give a divisor of "
                                        f"{segments}")
    widths = ", ".join(f"{width:g}" for width in tech.RES_WIDTHS)
    if not params.is_number(w):
        raise ParameterError("w", f"{params.shown(w)} is not a number; allowed widths are {widths} um")
    if not any(abs(w - allowed) < 1e-9 for allowed in tech.RES_WIDTHS):
        raise ParameterError("w", f"{w:g} um is not a width of the kit's res_xhigh_po; allowed: {widths} um")
    l = params.length("l", l, round(tech.RES_L_MIN * 1000), round(tech.RES_L_MAX * 1000))
    name = params.cell_name(name)
    w_nm, l_nm = round(w * 1000), round(l * 1000)
    per_string = segments // strings
    pitch = w_nm + SEGMENT_GAP
    total = segments + 2 * dummies

    drawing = Drawing(name)
    heads = []
    for k in range(total):
        heads.append(res.segment(drawing, k * pitch, 0, w_nm, l_nm))
    poly = drawing.layer_bbox("poly")
    res.implants(drawing, poly)

    # nets of every head: (bottom, top) for each segment
    nets, lines = [], []
    node = 0
    for string in range(strings):
        previous = "A"
        for index in range(per_string):
            if index == per_string - 1:
                following = "B"
            else:
                node += 1
                following = f"n{node}"
            # odd segments run downwards, so links alternate between top and bottom
            nets.append((previous, following) if index % 2 == 0 else (following, previous))
            number = string * per_string + index + 1
            lines.append(f"XR{number} {previous} {following} SUB {tech.DEVICES[dev]['model']} "
                         f"W={um_text(w_nm)} L={um_text(l_nm)}\n")
            previous = following
    nets = [("SUB", "SUB")] * dummies + nets + [("SUB", "SUB")] * dummies
    for k in range(2 * dummies):
        lines.append(f"XDUM{k + 1} SUB SUB SUB {tech.DEVICES[dev]['model']} W={um_text(w_nm)} L={um_text(l_nm)}\n")

    # links between neighbouring heads of one internal net, on met1
    for side in (0, 1):
        for k in range(total - 1):
            net = nets[k][side]
            if net.startswith("n") and nets[k + 1][side] == net:
                a, b = heads[k][side], heads[k + 1][side]
                drawing.box("met1", a[0], a[1], b[2], a[3])

    # A and B buses on met2, below or above the row
    bottom_nets = sorted({n[0] for n in nets if n[0] in ("A", "B")})
    top_nets = sorted({n[1] for n in nets if n[1] in ("A", "B")})
    x1, y1, x2, y2 = drawing.bbox()
    buses = {}
    y = poly[1] - tech.BUS_GAP
    for net in bottom_nets:
        buses[net] = (0, y - tech.BUS_HEIGHT, y)
        y -= tech.BUS_HEIGHT + tech.BUS_GAP
    y = poly[3] + tech.BUS_GAP
    for net in top_nets:
        buses[net] = (1, y, y + tech.BUS_HEIGHT)
        y += tech.BUS_HEIGHT + tech.BUS_GAP
    for k in range(total):
        for side in (0, 1):
            net = nets[k][side]
            if net in buses and buses[net][0] == side:
                head = heads[k][side]
                _, low, high = buses[net]
                drawing.box("met1", head[0], min(head[1], low), head[2], max(head[3], high))
                cut_array(drawing, "via", (head[0], low, head[2], high))

    # dummy heads to the ring
    x1, y1, x2, y2 = drawing.bbox()
    clearance = RING_CLEARANCE + 200
    inner = (x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance)
    for k in range(total):
        if nets[k][0] == "SUB":
            bottom, top = heads[k]
            drawing.box("met1", bottom[0], inner[1] - 10, bottom[2], bottom[3])
            drawing.box("met1", top[0], top[1], top[2], inner[3] + 10)
    outer = guard_ring(drawing, "ptap", inner)

    pins = []
    for net in ("A", "B"):
        _, low, high = buses[net]
        box = drawing.box("met2", outer[0], low, outer[2], high)
        drawing.label("met2", net, box)
        pins.append(Pin(net, "met2", box))
    side = (outer[0], inner[1], inner[0], inner[3])
    drawing.label("met1", "SUB", side)
    pins.append(Pin("SUB", "met1", side))
    spice = subckt(name, ["A", "B", "SUB"], lines, command)
    return finish(drawing, spice, pins)


def nominal(segments, strings, w, l):
    """Resistance between A and B at tt from the kit's model (Ohm)."""
    return res.resistance(w, l) * (segments // strings) / strings
