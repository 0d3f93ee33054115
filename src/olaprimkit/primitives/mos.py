"""Single MOS device: one multi-finger nfet_01v8 or pfet_01v8 with its dummies in a guard ring of its own."""

from .. import params, tech
from ..cell import Drawing, finish
from ..devices.mos import MOS_DEVICES, draw_row, dummy_devices, spice_device
from .frame import check_tap_reach, dummies_text, enclose, subckt


def row_layout(fingers):
    """Regions and gates of the active row: sources and drains alternate from a source at the left."""
    regions = [("S", "down")]
    for k in range(fingers):
        regions.append(("D", "up") if k % 2 == 0 else ("S", "down"))
    return regions, [("G", "top")] * fingers


def mos(dev="nfet_01v8", w=2.0, l=0.5, fingers=2, dummies=1, guard=None, name="mos", command="olaprim mos"):
    """Build the device cell; sizes in um, w is the width of one finger.

    An even finger count has sources at both ends and an odd one ends on a drain; each end's dummies are tied to
    the net of that end.  Every parameter is checked before anything is drawn, the tap reach of the ring included;
    a refusal is a ParameterError naming the parameter.
    """
    dev = params.choice("dev", dev, MOS_DEVICES, "device")
    info = tech.DEVICES[dev]
    w = params.length("w", w, info["w_min"], tech.W_MAX)
    l = params.length("l", l, info["l_min"], tech.L_MAX)
    fingers = params.integer("fingers", fingers, 1, tech.FINGERS_MAX)
    dummies = params.integer("dummies", dummies, 0, params.DUMMIES_MAX)
    guard = params.guard(dev, guard)
    name = params.cell_name(name)
    w_nm, l_nm = round(w * 1000), round(l * 1000)

    def shorter(gates_max):
        fitting = gates_max - 2 * dummies
        if fitting < 1:
            return None
        counted = "1 finger fits" if fitting == 1 else f"{fitting} fingers fit"
        return "fingers", f"at most {counted} with {dummies_text(dummies)}"

    top, bottom = ["D", "G"], ["S"]
    check_tap_reach(w_nm, l_nm, fingers + 2 * dummies, top, bottom, shorter)

    regions, gates = row_layout(fingers)
    left, right = regions[0], regions[-1]
    regions = [left] * dummies + regions + [right] * dummies
    gates = [(left[0], "bottom")] * dummies + gates + [(right[0], "bottom")] * dummies

    drawing = Drawing(name)
    row = draw_row(drawing, dev, w_nm, l_nm, regions, gates, top, bottom, dummies)
    pins = enclose(drawing, guard, row)

    lines = [spice_device("M", "D", "G", "S", "B", dev, w_nm, l_nm, fingers)]
    lines += dummy_devices(left[0], right[0], dummies, dev, w_nm, l_nm)
    ports = ["D", "G", "S", "B"]
    spice = subckt(name, ports, lines, command)
    ordered = sorted(pins, key=lambda p: ports.index(p.name))
    return finish(drawing, spice, ordered)
