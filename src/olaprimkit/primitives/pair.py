"""Differential pair: devices A and B of equal fingers in one row, common source."""

from .. import params, tech
from ..cell import Drawing, finish
from ..devices.mos import MOS_DEVICES, draw_row, dummy_devices, spice_device
from ..params import ParameterError
from .frame import check_tap_reach, dummies_text, enclose, subckt

STYLES = ("common-centroid", "interdigitated")
FINGERS_MAX = tech.FINGERS_MAX // 2
# with one or two fingers a device, an interdigitated row has no source column inside a gate strap's span
INTERDIGITATED_MIN = 3


def groups_for(style, fingers):
    """Finger groups of the row and the device of each.

    A group of two fingers shares one drain between two sources.  A row that
    must start on a drain has single fingers at both ends.
    """
    if fingers % 2 == 0 and (style == "interdigitated" or fingers % 4 == 0):
        sizes = [2] * fingers
    else:
        sizes = [1] + [2] * (fingers - 1) + [1]
    if style == "interdigitated":
        return sizes, ["A" if k % 2 == 0 else "B" for k in range(len(sizes))]
    return sizes, _palindrome(sizes, fingers)


def _palindrome(sizes, fingers):
    count = len(sizes)
    devices = [None] * count
    totals = {"A": 0, "B": 0}
    turn = "A"
    for k in range(count // 2):
        weight = sizes[k] + sizes[count - 1 - k]
        if totals["A"] == totals["B"]:
            pick, turn = turn, ("B" if turn == "A" else "A")
        else:
            pick = min(totals, key=lambda d: (totals[d], d))
        devices[k] = devices[count - 1 - k] = pick
        totals[pick] += weight
    if count % 2:
        pick = min(totals, key=lambda d: (totals[d], d))
        devices[count // 2] = pick
        totals[pick] += sizes[count // 2]
    if totals["A"] != fingers or totals["B"] != fingers:
        raise ValueError(f"no common centroid for {fingers} fingers")
    return devices


def row_layout(style, fingers):
    """Regions and gates of the active row: (net, side) lists."""
    sizes, devices = groups_for(style, fingers)
    gate_side = {"A": "top", "B": "bottom"}
    regions, gates = [], []
    for k, (size, device) in enumerate(zip(sizes, devices)):
        drain = ("D" + device, "up")
        gate = ("G" + device, gate_side[device])
        if size == 2:
            if not regions:
                regions.append(("S", "down"))
            gates += [gate, gate]
            regions += [drain, ("S", "down")]
        elif k == 0:
            regions += [drain, ("S", "down")]
            gates.append(gate)
        else:
            gates.append(gate)
            regions.append(drain)
    return regions, gates


def pair(dev="pfet_01v8", style="common-centroid", w=5.0, l=0.5, fingers=8, dummies=1, guard=None,
         name="pair", command="olaprim pair"):
    """Build the pair cell; sizes in um, fingers per device.

    Every parameter is checked before anything is drawn, the tap reach of the ring included; a refusal is a
    ParameterError naming the parameter.
    """
    dev = params.choice("dev", dev, MOS_DEVICES, "device")
    info = tech.DEVICES[dev]
    style = params.choice("style", style, STYLES, "style")
    w = params.length("w", w, info["w_min"], tech.W_MAX)
    l = params.length("l", l, info["l_min"], tech.L_MAX)
    fingers = params.integer("fingers", fingers, 1, FINGERS_MAX)
    if style == "common-centroid" and fingers % 2:
        raise ParameterError("fingers", f"common-centroid needs an even count a device; {fingers} is odd "
                                        f"(allowed 2 to {FINGERS_MAX}, even)")
    if style == "interdigitated" and fingers < INTERDIGITATED_MIN:
        raise ParameterError("fingers", f"an interdigitated pair needs {INTERDIGITATED_MIN} or more fingers a "
                                        f"device; {fingers} leaves no column for its gate connections "
                                        f"(allowed {INTERDIGITATED_MIN} to {FINGERS_MAX})")
    dummies = params.integer("dummies", dummies, 0, params.DUMMIES_MAX)
    guard = params.guard(dev, guard)
    name = params.cell_name(name)
    w_nm, l_nm = round(w * 1000), round(l * 1000)

    def shorter(gates_max):
        fitting = (gates_max - 2 * dummies) // 2
        if style == "common-centroid":
            fitting = fitting // 2 * 2
        if fitting < (2 if style == "common-centroid" else INTERDIGITATED_MIN):
            return None
        return "fingers", f"at most {fitting} fingers a device fit with {dummies_text(dummies)}"

    top = ["DA", "DB", "GA"]
    bottom = ["S", "GB"]
    check_tap_reach(w_nm, l_nm, 2 * fingers + 2 * dummies, top, bottom, shorter)

    regions, gates = row_layout(style, fingers)
    left, right = regions[0], regions[-1]
    regions = [left] * dummies + regions + [right] * dummies
    gates = [(left[0], "bottom")] * dummies + gates + [(right[0], "bottom")] * dummies

    drawing = Drawing(name)
    row = draw_row(drawing, dev, w_nm, l_nm, regions, gates, top, bottom, dummies)
    pins = enclose(drawing, guard, row)

    lines = [
        spice_device("A", "DA", "GA", "S", "B", dev, w_nm, l_nm, fingers),
        spice_device("B", "DB", "GB", "S", "B", dev, w_nm, l_nm, fingers),
    ]
    lines += dummy_devices(left[0], right[0], dummies, dev, w_nm, l_nm)
    ports = ["GA", "GB", "DA", "DB", "S", "B"]
    spice = subckt(name, ports, lines, command)
    ordered = sorted(pins, key=lambda p: ports.index(p.name))
    return finish(drawing, spice, ordered)
