"""Guard ring, bus ends and pins around a finished row."""

from .. import tech
from ..cell import Pin
from ..devices.tap import guard_ring
from ..params import ParameterError

RING_CLEARANCE = 400
# the middle of a row may lie at most this far from the outer edge of its ring: LU.2 less a 1 um margin
TAP_REACH = tech.RULES["LU.2"] - 1000


def enclose(drawing, guard, row):
    """Ring the row and bring every met2 bus out to the ring's outer edge."""
    x1, y1, x2, y2 = drawing.bbox()
    inner = (x1 - RING_CLEARANCE, y1 - RING_CLEARANCE, x2 + RING_CLEARANCE, y2 + RING_CLEARANCE)
    outer = guard_ring(drawing, guard, inner)
    pins = []
    for net in row.bus_order:
        bx1, by1, bx2, by2 = row.buses[net]
        box = drawing.box("met2", outer[0], by1, outer[2], by2)
        drawing.label("met2", net, box)
        pins.append(Pin(net, "met2", box))
    ring_side = (outer[0], inner[1], inner[0], inner[3])
    drawing.label("met1", "B", ring_side)
    pins.append(Pin("B", "met1", ring_side))
    return pins


def subckt(name, ports, lines, command):
    body = "".join(lines)
    return f"* {command}\n.subckt {name} {' '.join(ports)}\n{body}.ends {name}\n"


def tap_distance(diff, tap):
    """How far the middle of the diffusion box lies from the outer edge of the tap box, on the nearer axis (nm)."""
    half_x = diff.width() / 2 + (diff.left - tap.left)
    half_y = diff.height() / 2 + (diff.bottom - tap.bottom)
    return min(half_x, half_y)


def check_tap_reach(cell):
    """Refuse a row whose middle lies beyond TAP_REACH of its ring; a cell without diffusion passes."""
    diff_layer = cell.layout.find_layer(*tech.LAYERS["diff"])
    if diff_layer is None:
        return
    tap_layer = cell.layout.find_layer(*tech.LAYERS["tap"])
    if tap_layer is None:
        raise ValueError(f"cell {cell.name} has diffusion and no tap")
    diff = cell.top.bbox_per_layer(diff_layer)
    tap = cell.top.bbox_per_layer(tap_layer)
    distance = tap_distance(diff, tap)
    if distance > TAP_REACH:
        raise ParameterError("w", f"the row is {diff.width() / 1000:g} x {diff.height() / 1000:g} um, so its middle "
                                  f"lies {distance / 1000:g} um from its ring, beyond the {TAP_REACH / 1000:g} um "
                                  f"that the generators allow (LU.2, {tech.RULES['LU.2'] / 1000:g} um, less a 1 um "
                                  "margin); use a narrower W or fewer fingers")
