"""Closed guard rings, with li and met1 over the whole tap."""

from .. import tech

R = tech.RULES
TAP_WIDTH = R["licon.1"] + 2 * R["licon.7"]

KINDS = {
    "ptap": {"implant": "psdm", "well": False},
    "ntap": {"implant": "nsdm", "well": True},
}


def _line_of_cuts(drawing, cut, box, size, space, enclosure):
    x1, y1, x2, y2 = box
    along_x = (x2 - x1) >= (y2 - y1)
    low, high = (x1, x2) if along_x else (y1, y2)
    across_low, across_high = (y1, y2) if along_x else (x1, x2)
    span = high - low - 2 * enclosure
    if span < size:
        return
    count = (span + space) // (size + space)
    used = count * size + (count - 1) * space
    start = tech.snap(low + enclosure + (span - used) / 2)
    middle = tech.snap((across_low + across_high - size) / 2)
    for k in range(count):
        a = start + k * (size + space)
        if along_x:
            drawing.box(cut, a, middle, a + size, middle + size)
        else:
            drawing.box(cut, middle, a, middle + size, a + size)


def guard_ring(drawing, kind, inner):
    """A closed ring around the inner box; returns its outer box.

    Tap, li and met1 each form one polygon with a hole.  Contacts stop short of
    the corners so that each side's row keeps its own enclosure.
    """
    implant = KINDS[kind]["implant"]
    x1, y1, x2, y2 = inner
    width = TAP_WIDTH
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    ox1, oy1, ox2, oy2 = outer
    for layer in ("tap", "li", "met1"):
        drawing.ring(layer, outer, width)
    grow = R["nsd.5a"]
    drawing.ring(implant, (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow), width + 2 * grow)
    sides = [
        (x1, oy1, x2, y1),
        (x1, y2, x2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
    ]
    for side in sides:
        _line_of_cuts(drawing, "licon", side, R["licon.1"], R["licon.2"], R["licon.7"])
        _line_of_cuts(drawing, "mcon", side, R["ct.1"], R["ct.2"], R["m1.5"])
    if KINDS[kind]["well"]:
        grow = R["difftap.10"]
        drawing.box("nwell", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    return outer
