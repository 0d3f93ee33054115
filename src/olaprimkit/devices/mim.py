"""One cap_mim_m3_1 unit: met3 bottom plate, capm, via3 array and met4 over the top plate."""

import math

from .. import tech
from ..units import um_text
from .via import cut_array

M = tech.MIM_RULES
R = tech.RULES

MODELS = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}

# side limits of the kit's Magic PCell (sky130A.tcl, wmin to wmax)
SIDE_MIN = 2000
SIDE_MAX = 30000

# six units make 0.93 pF
UNIT_FF = 155.0

# a tie lands its via3 row on met3 just off the capm edge
TIE_VIA = (M["capm.5"], M["capm.5"] + R["via3.1"])
TIE_MET4 = TIE_VIA[1] + R["m4.3"]
TIE_MET3 = TIE_VIA[1] + R["via3.5"]


def capacitance_ff(w, l):
    """Drawn capacitance at tt of a unit of w x l nm."""
    w_um, l_um = w / 1000, l / 1000
    return M["camimc"] * w_um * l_um + M["cpmimc"] * 2 * (w_um + l_um)


def square_side(capacitance):
    """Side in nm, on the grid, of the square unit of the given capacitance in fF."""
    a, b = M["camimc"], 4 * M["cpmimc"]
    side_um = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    return tech.snap(side_um * 1000)


DEFAULT_SIDE = square_side(UNIT_FF)


# width of the met4 cross over the top plate
BAND = 1200


def draw_unit(drawing, x, y, w, l):
    """A unit whose capm starts at (x, y); returns the capm box.

    The top plate is contacted by a met4 cross through its centre rather than a full met4 plate.  Magic counts
    met4 over met3 as wiring capacitance even where the capm shields it, so a full plate reads about 5% high.
    """
    cap = (x, y, x + w, y + l)
    grow = M["capm.3"]
    drawing.box("met3", x - grow, y - grow, x + w + grow, y + l + grow)
    drawing.box("capm", *cap)
    middle_x, middle_y = x + w // 2, y + l // 2
    half = BAND // 2
    for band in ((x, middle_y - half, x + w, middle_y + half), (middle_x - half, y, middle_x + half, y + l)):
        drawing.box("met4", *band)
    inset = M["capm.4"]
    cut_array(drawing, "via3", (x + inset, middle_y - half, x + w - inset, middle_y + half), end_enclosure=R["m4.3"])
    for low, high in ((y + inset, middle_y - half - R["via3.2"] + R["m4.3"]), (middle_y + half + R["via3.2"] - R["m4.3"], y + l - inset)):
        cut_array(drawing, "via3", (middle_x - half, low, middle_x + half, high), end_enclosure=R["m4.3"])
    return cap


def tie_plates(drawing, cap, side):
    """Short a unit's top plate to its bottom plate beyond one edge of the capm (left, right, bottom or top)."""
    x1, y1, x2, y2 = cap

    def strip(start, stop, inset):
        if side == "top":
            return (x1 + inset, y2 + start, x2 - inset, y2 + stop)
        if side == "bottom":
            return (x1 + inset, y1 - stop, x2 - inset, y1 - start)
        if side == "right":
            return (x2 + start, y1 + inset, x2 + stop, y2 - inset)
        return (x1 - stop, y1 + inset, x1 - start, y2 - inset)

    drawing.box("met3", *strip(0, TIE_MET3, -M["capm.3"]))
    drawing.box("met4", *strip(0, TIE_MET4, 0))
    cut_array(drawing, "via3", strip(*TIE_VIA, R["via3.5"]), end_enclosure=0)


def spice_line(name, top, bottom, dev, w, l):
    """Top plate first, as the kit's symbol and Magic's extraction order the terminals."""
    return f"X{name} {top} {bottom} {MODELS[dev]} W={um_text(w)} L={um_text(l)}\n"
