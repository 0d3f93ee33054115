"""The TIA floorplan: the primitive cells of make tia placed in two columns and joined by a channel of met3 trunks.

The MOS and resistor cells stand in one column, right-aligned, with every met2 bus carried straight on into the
channel.  The MIM arrays stand in a second column on the far side of the channel and reach it on met4, so no
routing crosses a capacitor.  Each net has one vertical met3 trunk, on the track given in TRACKS.

usage: layout.py BUILD_FOLDER OUTPUT.gds (writes OUTPUT.trunks beside it)
"""

import os
import sys

import klayout.db as kdb

from olaprimkit import tech
from olaprimkit.cell import Drawing
from olaprimkit.devices.via import cut_array

R = tech.RULES

# cell, its pins' nets; bottom to top
MOS_COLUMN = [
    ("supull", {"D": "SU", "G": "VSS", "S": "VDD", "B": "VDD"}),
    ("sukick", {"D": "PB", "G": "SU", "S": "NB", "B": "VSS"}),
    ("rbias", {"A": "RS", "B": "VSS", "SUB": "VSS"}),
    ("nmult", {"D": "PB", "G": "NB", "S": "RS", "B": "VSS"}),
    ("pcore", {"IN": "PB", "OUT": "NB", "S": "VDD", "B": "VDD"}),
    ("nbias", {"IN": "NB", "OUT1": "SU", "OUT2": "PB2", "S": "VSS", "B": "VSS"}),
    ("rfilt", {"A": "PB", "B": "PF", "SUB": "VSS"}),
    ("psource", {"D": "REF", "G": "PF", "S": "VDD", "B": "VDD"}),
    ("rref", {"A": "REF", "B": "VSS", "SUB": "VSS"}),
    ("inpair", {"GA": "IN", "GB": "REF", "DA": "DA", "DB": "X1", "S": "TAIL", "B": "TAIL"}),
    ("r2", {"A": "FB", "B": "IN", "SUB": "VSS"}),
    ("nload", {"IN": "DA", "OUT": "X1", "S": "VSS", "B": "VSS"}),
    ("nstage2", {"D": "Y", "G": "X1", "S": "VSS", "B": "VSS"}),
    ("nfollow", {"D": "VDD", "G": "Y", "S": "OUT", "B": "VSS"}),
    ("fsink", {"IN": "NS", "OUT": "OUT", "S": "VSS", "B": "VSS"}),
    ("pbias", {"IN": "PB2", "OUT1": "TAIL", "OUT2": "Y", "OUT3": "NS", "S": "VDD", "B": "VDD"}),
]

# capacitor arrays and the column cell whose bottom each one takes
CAP_COLUMN = [
    ("cfilt", {"TOP": "PF", "BOT": "VDD"}, "rbias"),
    ("cref", {"TOP": "REF", "BOT": "VSS"}, "psource"),
    ("cfb", {"TOP": "Y", "BOT": "IN"}, "r2"),
    ("ccomp", {"TOP": "Y", "BOT": "X1"}, "nstage2"),
]

# channel tracks from the cell column outwards; nets of one track must not overlap in height.  IN has the track
# next to the capacitors, so that its neighbours in the channel are the quiet VSS and REF trunks
TRACKS = [
    ["VDD"], ["VSS"], ["PB2"], ["TAIL"], ["NS"], ["OUT"], ["FB", "PB"], ["NB"], ["RS", "DA"], ["SU", "X1"],
    ["PF", "Y"], ["VSS2"], ["REF"], ["IN"],
]
# a second VSS trunk on the capacitor side shields IN from Y
ALIASES = {"VSS2": "VSS"}
SUPPLY_WIDTH = 2000
TRUNK_WIDTH = 500
TRACK_SPACE = 500
CELL_GAP = 2000
CHANNEL_GAP = 1500
CAP_TAB_DROP = 1600
STUB_HEIGHT = 600
PORTS = ["VDD", "VSS", "IN", "OUT", "FB"]
# ports carried up to the top edge of the block
EDGE_PORTS = ["VDD", "VSS", "OUT", "FB"]


def read_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            name, layer, *box = line.split()
            pins[name] = (layer, tuple(round(float(v) * 1000) for v in box))
    return pins


def load_cells(layout, folder, names):
    """Read every cell's GDS into the layout, without its labels; returns name -> (cell, pins)."""
    cells = {}
    for name in names:
        gds = os.path.join(folder, name + ".gds")
        if not os.path.isfile(gds):
            raise FileNotFoundError(gds)
        layout.read(gds)
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{gds} has no cell {name}")
        cells[name] = (cell, read_pins(os.path.join(folder, name + ".pins")))
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype == 5:
            for cell, _ in cells.values():
                cell.shapes(layer).clear()
    return cells


def moved(box, dx, dy):
    x1, y1, x2, y2 = box
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


class Channel:
    """Trunks of the channel: every connection is a (net, y1, y2) band that a trunk must cover."""

    def __init__(self, x0):
        self.x0 = x0
        self.bands = {}
        self.track_x = {}

    def want(self, net, y1, y2):
        self.bands.setdefault(net, []).append((y1, y2))

    def span(self, net):
        bands = self.bands[net]
        return min(b[0] for b in bands), max(b[1] for b in bands)

    def lay_out(self, top):
        x = self.x0
        for track in TRACKS:
            width = SUPPLY_WIDTH if any(ALIASES.get(n, n) in ("VDD", "VSS") for n in track) else TRUNK_WIDTH
            spans = []
            for net in track:
                if net not in self.bands:
                    raise ValueError(f"track net {net} has no connection")
                low, high = self.span(net)
                if net in EDGE_PORTS:
                    high = top
                for other in spans:
                    if low < other[1] + 2 * TRACK_SPACE and other[0] < high + 2 * TRACK_SPACE:
                        raise ValueError(f"{net} overlaps another net of its track")
                spans.append((low, high))
                self.track_x[net] = (x, x + width, low, high)
            x += width + TRACK_SPACE
        missing = set(self.bands) - set(self.track_x)
        if missing:
            raise ValueError(f"nets without a track: {sorted(missing)}")
        return x - TRACK_SPACE


def build(folder, output):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    names = [name for name, _ in MOS_COLUMN] + [name for name, _, _ in CAP_COLUMN]
    cells = load_cells(layout, folder, names)
    top = layout.create_cell("tia")
    drawing = Drawing("tia")

    # cell column, right-aligned
    right = max(cells[name][0].bbox().width() for name, _ in MOS_COLUMN)
    placed = {}
    y = 0
    for name, nets in MOS_COLUMN:
        cell = cells[name][0]
        box = cell.bbox()
        dx, dy = right - box.right, y - box.bottom
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, dy)))
        placed[name] = (dx, dy, moved((box.left, box.bottom, box.right, box.top), dx, dy))
        y += box.height() + CELL_GAP

    # capacitor column, beyond the channel
    channel = Channel(right + CHANNEL_GAP)
    bus_ends = {}
    for name, nets in MOS_COLUMN:
        dx, dy, _ = placed[name]
        pins = cells[name][1]
        for pin, (layer, box) in pins.items():
            x1, y1, x2, y2 = moved(box, dx, dy)
            net = nets[pin]
            if layer == "met2":
                bus_ends.setdefault(net, []).append((name, x2, y1, y2))
                channel.want(net, y1, y2)
            else:
                # ring: taken out at its lower corner on the channel side
                width = x2 - x1
                outer_right = max(b[1][2] for b in pins.values() if b[0] == "met2") + dx
                corner = (outer_right - width, y1 - width, outer_right, y1)
                cut_array(drawing, "via", corner)
                drawing.box("met1", *corner)
                bus_ends.setdefault(net, []).append((name, corner[0], corner[1], corner[3]))
                channel.want(net, corner[1], corner[3])

    height = y - CELL_GAP
    channel_right = channel.x0 + sum(
        (SUPPLY_WIDTH if any(ALIASES.get(n, n) in ("VDD", "VSS") for n in track) else TRUNK_WIDTH) + TRACK_SPACE
        for track in TRACKS) - TRACK_SPACE
    cap_x = channel_right + CHANNEL_GAP
    cap_stubs = []
    last_top = None
    for name, nets, beside in CAP_COLUMN:
        cell, pins = cells[name]
        box = cell.bbox()
        target = placed[beside][2][1] + CAP_TAB_DROP + STUB_HEIGHT
        if last_top is not None and target - CAP_TAB_DROP < last_top + CELL_GAP:
            raise ValueError(f"{name} overlaps the capacitor below it")
        dx, dy = cap_x - box.left, target - box.bottom
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, dy)))
        placed[name] = (dx, dy, moved((box.left, box.bottom, box.right, box.top), dx, dy))
        last_top = box.top + dy
        height = max(height, last_top)

        # top plate from its bus on the channel side
        _, top_pin = pins["TOP"]
        px1, py1, px2, py2 = moved(top_pin, dx, dy)
        middle = (py1 + py2) // 2
        stub = (px2, middle - STUB_HEIGHT // 2, middle + STUB_HEIGHT // 2)
        cap_stubs.append((nets["TOP"], stub))
        channel.want(nets["TOP"], stub[1], stub[2])

        # bottom plate: its lower tab dropped below the top plate's bus, then out on met4
        _, bottom_pin = pins["BOT"]
        bx1, by1, bx2, by2 = moved(bottom_pin, dx, dy)
        drop = (bx1, by1 - CAP_TAB_DROP, bx1 + 1000, by1)
        drawing.box("met3", *drop)
        pad = (bx1, drop[1], bx1 + 1000, drop[1] + STUB_HEIGHT)
        drawing.box("met4", *pad)
        cut_array(drawing, "via3", pad)
        stub = (pad[2], pad[1], pad[3])
        cap_stubs.append((nets["BOT"], stub))
        channel.want(nets["BOT"], stub[1], stub[2])

    # the shielding VSS trunk spans the capacitor side of IN
    low, high = channel.span("IN")
    channel.want("VSS2", low, high)
    top_edge = height + 2 * CELL_GAP
    channel.lay_out(top_edge)

    # trunks, and the stubs onto them
    for net, (x1, x2, low, high) in channel.track_x.items():
        drawing.box("met3", x1, low, x2, high)
    for net, ends in bus_ends.items():
        x1, x2, _, _ = channel.track_x[net]
        for name, end, y1, y2 in ends:
            drawing.box("met2", end, y1, x2, y2)
            cut_array(drawing, "via2", (x1, y1, x2, y2))
    vss_x1, vss_x2, _, _ = channel.track_x["VSS2"]
    for net, (end, y1, y2) in cap_stubs:
        x1, x2, _, _ = channel.track_x[net]
        drawing.box("met4", x1, y1, end, y2)
        cut_array(drawing, "via3", (x1, y1, x2, y2))

    # the shield joins VSS at its ends
    low, high = channel.track_x["VSS2"][2:]
    main_x1, main_x2, _, _ = channel.track_x["VSS"]
    for y in (low, high - STUB_HEIGHT):
        drawing.box("met4", main_x1, y, vss_x2, y + STUB_HEIGHT)
        cut_array(drawing, "via3", (main_x1, y, main_x2, y + STUB_HEIGHT))
        cut_array(drawing, "via3", (vss_x1, y, vss_x2, y + STUB_HEIGHT))

    # ports
    for net in PORTS:
        x1, x2, low, high = channel.track_x[net]
        if net in EDGE_PORTS:
            box = (x1, high - 2000, x2, high)
        else:
            middle = (low + high) // 2
            box = (x1, middle - 1000, x2, middle + 1000)
        drawing.label("met3", net, box)

    own, own_top = drawing.build()
    for layer in own.layer_indexes():
        info = own.get_info(layer)
        target = layout.layer(info.layer, info.datatype)
        top.shapes(target).insert(own_top.shapes(layer))

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = top.bbox()
    return box.width() * box.height() * 1e-6, channel.track_x


def write_trunks(path, trunks):
    """One trunk a line: net and box in um, for the parasitics study."""
    with open(path, "w") as handle:
        for net, (x1, x2, low, high) in sorted(trunks.items()):
            handle.write(f"{net} {x1 / 1000:.3f} {low / 1000:.3f} {x2 / 1000:.3f} {high / 1000:.3f}\n")


def main(argv):
    if len(argv) != 3:
        print("usage: layout.py BUILD_FOLDER OUTPUT.gds", file=sys.stderr)
        return 2
    area, trunks = build(argv[1], argv[2])
    write_trunks(os.path.splitext(argv[2])[0] + ".trunks", trunks)
    print(f"{argv[2]}: {area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
