"""SKY130 layers and rule values.

Layer numbers are those of the kit's KLayout technology (sky130A.lyp).  Rule
values are those of the SkyWater SKY130 design rule manual (periphery rules) as
coded in the kit's KLayout deck and Magic technology file; every value is in
nanometres and is written here once.
"""

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

# metal stack, bottom up: (metal, cut above it)
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

RULES = {
    # diffusion and tap
    "difftap.1": 150,      # min width of diff or tap
    "difftap.2": 420,      # min transistor width (nfet_01v8 and pfet_01v8 models)
    "difftap.3": 270,      # diff or tap spacing
    "difftap.8": 180,      # nwell enclosure of p+ diff
    "difftap.9": 340,      # nwell spacing to n+ diff
    "difftap.10": 180,     # nwell enclosure of n+ tap
    "difftap.11": 130,     # nwell spacing to p+ tap
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    # implants
    "nsd.1": 380,          # implant width and spacing (nsdm and psdm alike)
    "nsd.5a": 125,         # implant enclosure of diff and tap
    # poly
    "poly.1a": 150,        # min gate length of nfet_01v8 and pfet_01v8
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # poly on field to diff
    "poly.5": 55,          # poly on field to tap
    "poly.7": 250,         # diff extension beyond gate
    "poly.8": 130,         # poly extension beyond diff (endcap)
    # licon
    "licon.1": 170,        # licon size
    "licon.2": 170,        # licon spacing
    "licon.5a": 40,        # diff enclosure of licon
    "licon.5c": 60,        # diff enclosure of licon, one direction
    "licon.7": 120,        # tap enclosure of licon, one direction
    "licon.8": 50,         # poly enclosure of licon
    "licon.8a": 80,        # poly enclosure of licon, one direction
    "licon.9": 235,        # poly licon to p+ diff (licon.9 with psd.5a, Magic)
    "licon.11": 55,        # diff licon to gate
    "licon.14": 190,       # poly licon to diff
    "licon.15": 100,       # npc enclosure of poly licon
    "npc.1": 270,          # npc width and spacing
    "npc.4": 90,           # npc to gate
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,            # li enclosure of licon, one direction
    "li.6": 56100,         # li area, nm2
    # mcon and met1
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.3b": 280,          # spacing to met1 wider than 3 um
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one direction
    "m1.6": 83000,         # met1 area, nm2
    # via and met2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # met1 enclosure of via, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.3b": 280,
    "m2.4": 55,            # met2 enclosure of via
    "m2.5": 85,            # met2 enclosure of via, one direction
    "m2.6": 67600,
    # via2 and met3
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,          # met2 enclosure of via2
    "via2.5": 85,          # met2 enclosure of via2, one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,            # met3 enclosure of via2
    "m3.6": 240000,
    # via3 and met4
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # met3 enclosure of via3, one direction
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,            # met4 enclosure of via3
    # latch-up
    "LU.2": 15000,         # any diff within this distance of a tap contact
}

# cut size, cut spacing, lower-metal side and end enclosure, upper-metal side and end enclosure
CUT_RULES = {
    "mcon": (RULES["ct.1"], RULES["ct.2"], 0, 0, RULES["m1.4"], RULES["m1.5"]),
    "via": (RULES["via.1a"], RULES["via.2"], RULES["via.4a"], RULES["via.5a"], RULES["m2.4"], RULES["m2.5"]),
    "via2": (RULES["via2.1a"], RULES["via2.2"], RULES["via2.4"], RULES["via2.5"], RULES["m3.4"], RULES["m3.4"]),
    "via3": (RULES["via3.1"], RULES["via3.2"], RULES["via3.4"], RULES["via3.5"], RULES["m4.3"], RULES["m4.3"]),
}

MIN_WIDTH = {
    "li": RULES["li.1"], "met1": RULES["m1.1"], "met2": RULES["m2.1"],
    "met3": RULES["m3.1"], "met4": RULES["m4.1"],
}

DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8", "polarity": "n", "implant": "nsdm",
        "w_min": RULES["difftap.2"], "l_min": RULES["poly.1a"], "guard": "ptap",
    },
    "pfet_01v8": {
        "model": "sky130_fd_pr__pfet_01v8", "polarity": "p", "implant": "psdm",
        "w_min": RULES["difftap.2"], "l_min": RULES["poly.1a"], "guard": "ntap",
    },
}

# sizes above these are refused: a finger taller than the latch-up reach of a
# ring on both sides, or a gate longer than the kit's model bins
W_MAX = 100000
L_MAX = 20000
FINGERS_MAX = 200

# met2 buses of the generators' rows, a drawing choice and not a rule: height and the gap before each bus
BUS_HEIGHT = 400
BUS_GAP = 300


def snap(value):
    """Round a length in nm to the 5 nm manufacturing grid."""
    return int(round(value / GRID)) * GRID


def snap_up(value):
    return -(-int(round(value)) // GRID) * GRID

# res_xhigh_po (uhrpoly: poly under urpm, psdm and npc, body marked by poly.res)
LAYERS.update({"poly.res": (66, 13), "urpm": (79, 20)})
RES_RULES = {
    "licon.1b": 190,       # poly resistor contact width
    "licon.1c": 2000,      # poly resistor contact length
    "licon.8a": 80,        # poly enclosure of the contact at the head's end
    "contact.side": 255,   # poly edge to the outer contact slot
    "contact.space": 350,  # slot spacing across the head (licon.1b + 2 li.5 of Magic's xpc)
    "li.5": 80,            # li over the body marker beyond the contact
    "urpm.grow": 200,      # urpm enclosure of poly (urpm.1 and the kit's PCell)
    "psdm.grow": 110,      # psdm enclosure of poly (psd.6)
    "npc.grow": 95,        # npc enclosure of poly
    "poly.9": 480,         # resistor poly to diff or tap, and to unrelated poly
    "urpm.1a": 1270,       # urpm width
    "urpm.2": 840,         # urpm spacing
}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_L_MIN = 0.55
RES_L_MAX = 100.0
# model of sky130_fd_pr__res_xhigh_po at tt: leff = l - 0.0592, weff = w - 0.056, a head is 188.2 / (weff + 1.41)
RES_SHEET = 2000.0
RES_DL = 0.0592
RES_DW = 0.056
RES_HEAD = 188.2
DEVICES["res_xhigh_po"] = {"model": "sky130_fd_pr__res_xhigh_po", "guard": "ptap"}

# cap_mim_m3_1: capm rules of sky130A_mr.drc and of the MiM section of sky130A.tech,
# capacitance of the tt corner (ngspice/r+c/res_typical__cap_typical__lin.spice)
MIM_RULES = {
    "capm.1": 1000,        # capm width
    "capm.2a": 840,        # capm spacing
    "capm.3": 140,         # met3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via3
    "capm.5": 140,         # capm spacing to via3 off the cap
    "m4.5ab": 400,         # spacing to met4 wider than 3 um (Magic met4.5a and met4.5b)
    "camimc": 2.00,        # area capacitance, fF/um2
    "cpmimc": 0.19,        # perimeter capacitance, fF/um
}
