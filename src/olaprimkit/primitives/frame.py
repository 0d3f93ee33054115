"""Guard ring, bus ends and pins around a row, and the latch-up reach of the ring, checked before drawing."""

from .. import tech
from ..cell import Pin
from ..devices.mos import gates_within, row_extent
from ..devices.tap import TAP_WIDTH, guard_ring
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


def ring_plan(w, l, gates, top_buses, bottom_buses):
    """The row's diffusion and the outer box of its ring, exactly as draw_row and enclose will draw them (nm)."""
    diff, (x1, y1, x2, y2) = row_extent(w, l, gates, len(top_buses), len(bottom_buses))
    grow = RING_CLEARANCE + TAP_WIDTH
    return diff, (x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def tap_distance(diff, outer):
    """How far the middle of the diffusion box lies from the outer edge of the tap box, on the nearer axis (nm)."""
    half_x, half_y = _half_extents(diff, outer)
    return min(half_x, half_y)


def _half_extents(diff, outer):
    half_x = (diff[2] - diff[0]) / 2 + (diff[0] - outer[0])
    half_y = (diff[3] - diff[1]) / 2 + (diff[1] - outer[1])
    return half_x, half_y


def dummies_text(dummies):
    if dummies == 0:
        return "no dummies"
    return f"{dummies} dumm{'y' if dummies == 1 else 'ies'} at each end"


def check_tap_reach(w, l, gates, top_buses, bottom_buses, shorter):
    """Refuse a row whose middle would lie beyond TAP_REACH of its ring.

    The option named is the one of the nearer axis, which sets the distance: w across the row, or the option that
    sets the finger count along it.  shorter(gates) gives that option and the advice for a row of at most that many
    gate fingers, or None when no value of it makes the row short enough.
    """
    diff, outer = ring_plan(w, l, gates, top_buses, bottom_buses)
    half_x, half_y = _half_extents(diff, outer)
    distance = min(half_x, half_y)
    if distance <= TAP_REACH:
        return
    w_max = (2 * (TAP_REACH - (diff[1] - outer[1]))) // tech.GRID * tech.GRID
    gates_max = gates_within(l, 2 * (TAP_REACH - (diff[0] - outer[0])))
    lead = (f"the row of {gates} fingers, dummies included, is {(diff[2] - diff[0]) / 1000:g} um long and "
            f"{w / 1000:g} um wide, so its middle lies {distance / 1000:g} um from the outer edge of its ring, "
            f"beyond the {TAP_REACH / 1000:g} um that the generators allow (LU.2, {tech.RULES['LU.2'] / 1000:g} "
            "um, less a 1 um margin)")
    if half_x < half_y:
        found = shorter(gates_max)
        if found is not None:
            option, advice = found
            raise ParameterError(option, f"{lead}; {advice}")
        raise ParameterError("w", f"{lead}; no finger count makes the row short enough with these dummies at "
                                  f"this L, and a W of at most {w_max / 1000:g} um fits")
    raise ParameterError("w", f"{lead}; a W of at most {w_max / 1000:g} um fits")
