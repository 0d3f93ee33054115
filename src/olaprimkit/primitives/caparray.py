"""Capacitor array: equal cap_mim_m3_1 units on one bottom plate, with a dummy ring on large arrays."""

import math

from .. import params, tech
from ..cell import Drawing, Pin, finish
from ..devices import mim
from .frame import subckt

SPACE4 = tech.MIM_RULES["m4.5ab"]
BUS_WIDTH = 400
# a TOP bus fits between two units, with wide-metal spacing to both
GAP = BUS_WIDTH + 2 * SPACE4
BRIDGE = 1000
PLATE_MARGIN = mim.TIE_MET3
PIN_LENGTH = 1000
RING_FROM = 8
UNITS_MAX = 100


def grid_for(units):
    """Rows and columns of the active units: as near square as the count allows, rows <= columns."""
    rows = max(k for k in range(1, math.isqrt(units) + 1) if units % k == 0)
    return rows, units // rows


def caparray(dev="cap_mim_m3_1", units=6, w=None, l=None, name="caparray", command="olaprim caparray"):
    """Build the array; unit sizes in um, by default the square unit of mim.UNIT_FF.

    The units fill a grid as near square as the count allows (6 units are 2 rows of 3, a prime count is one row).
    They share one met3 plate, which is BOT.  Their met4 plates are meshed by bridges and every row is bridged at
    both ends to a vertical TOP bus, one on each side.  From RING_FROM units a ring of dummy units surrounds the
    grid, each with its top plate tied to BOT on its outer side, and the TOP buses run in the gaps between the
    ring and the grid.  Dummies are listed in the netlist, and LVS drops them as shorted devices.
    """
    dev = params.choice("dev", dev, sorted(mim.MODELS), "device")
    units = params.integer("units", units, 1, UNITS_MAX)
    if w is not None:
        w = params.length("w", w, mim.SIDE_MIN, mim.SIDE_MAX)
    if l is not None:
        l = params.length("l", l, mim.SIDE_MIN, mim.SIDE_MAX)
    name = params.cell_name(name)
    w_nm = mim.DEFAULT_SIDE if w is None else tech.snap(w * 1000)
    l_nm = mim.DEFAULT_SIDE if l is None else tech.snap(l * 1000)

    rows, columns = grid_for(units)
    ring = 1 if units >= RING_FROM else 0
    total_rows, total_columns = rows + 2 * ring, columns + 2 * ring
    pitch_x, pitch_y = w_nm + GAP, l_nm + GAP

    def active(i, j):
        return ring <= i < columns + ring and ring <= j < rows + ring

    drawing = Drawing(name)
    caps = {}
    for j in range(total_rows):
        for i in range(total_columns):
            caps[i, j] = mim.draw_unit(drawing, i * pitch_x, j * pitch_y, w_nm, l_nm)

    # bottom plate and its pin tab
    x1, y1, x2, y2 = drawing.layer_bbox("capm")
    plate = (x1 - PLATE_MARGIN, y1 - PLATE_MARGIN, x2 + PLATE_MARGIN, y2 + PLATE_MARGIN)
    drawing.box("met3", *plate)
    left, right = caps[ring, ring][0], caps[columns + ring - 1, ring][2]
    bottom_tab = drawing.box("met3", left, plate[1] - PIN_LENGTH, right, plate[1])
    drawing.box("met3", left, plate[3], right, plate[3] + PIN_LENGTH)

    # top plate mesh
    half = BRIDGE // 2
    for (i, j), (cx1, cy1, cx2, cy2) in caps.items():
        if not active(i, j):
            continue
        middle_x, middle_y = (cx1 + cx2) // 2, (cy1 + cy2) // 2
        if active(i + 1, j):
            drawing.box("met4", cx2, middle_y - half, caps[i + 1, j][0], middle_y + half)
        if active(i, j + 1):
            drawing.box("met4", middle_x - half, cy2, middle_x + half, caps[i, j + 1][1])

    # TOP buses and their bridges
    buses = []
    for edge, outward in ((left, -1), (right, 1)):
        near = edge + outward * SPACE4
        far = near + outward * BUS_WIDTH
        buses.append(drawing.box("met4", near, plate[1] - PIN_LENGTH, far, plate[3] + PIN_LENGTH))
        for j in range(ring, rows + ring):
            middle_y = (caps[ring, j][1] + caps[ring, j][3]) // 2
            drawing.box("met4", edge, middle_y - half, far, middle_y + half)

    # dummy ties, outward
    for (i, j), cap in caps.items():
        if active(i, j):
            continue
        if j == 0:
            side = "bottom"
        elif j == total_rows - 1:
            side = "top"
        else:
            side = "left" if i == 0 else "right"
        mim.tie_plates(drawing, cap, side)

    top_pin = (buses[0][0], plate[3], buses[0][2], plate[3] + PIN_LENGTH)
    drawing.label("met4", "TOP", top_pin)
    drawing.label("met3", "BOT", bottom_tab)
    pins = [Pin("TOP", "met4", top_pin), Pin("BOT", "met3", bottom_tab)]

    lines, dummies = [], []
    for j in range(total_rows):
        for i in range(total_columns):
            if active(i, j):
                lines.append(mim.spice_line(f"C{len(lines) + 1}", "TOP", "BOT", dev, w_nm, l_nm))
            else:
                dummies.append(mim.spice_line(f"D{len(dummies) + 1}", "BOT", "BOT", dev, w_nm, l_nm))
    spice = subckt(name, ["TOP", "BOT"], lines + dummies, command)
    return finish(drawing, spice, pins)
