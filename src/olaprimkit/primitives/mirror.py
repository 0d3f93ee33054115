"""Current mirror: a reference and 1..n outputs of equal units in one row."""

from .. import params, tech
from ..cell import Drawing, finish
from ..devices.mos import MOS_DEVICES, draw_row, spice_device
from ..params import ParameterError
from .frame import check_tap_reach, dummies_text, enclose, subckt


def unit_order(ratio):
    """Unit sequence, symmetric about the centre where the counts allow."""
    centre = [d for d, count in enumerate(ratio) if count % 2]
    remaining = [count // 2 for count in ratio]
    sequence = list(centre)
    if len(centre) > 1:
        # the reference goes in the middle of the odd units
        sequence = centre[1::2][::-1] + [centre[0]] + centre[2::2]
    last = None
    while any(remaining):
        device = max(range(len(ratio)), key=lambda d: (remaining[d], d != last, -d))
        remaining[device] -= 1
        last = device
        sequence = [device] + sequence + [device]
    return sequence


def port_names(ratio):
    if len(ratio) == 2:
        return ["IN", "OUT"]
    return ["IN"] + [f"OUT{k}" for k in range(1, len(ratio))]


def mirror(dev="nfet_01v8", w=2.0, l=1.0, ratio=(1, 1), dummies=1, fingers=2, guard=None,
           name="mirror", command="olaprim mirror"):
    """Build the mirror cell; sizes in um, fingers per unit (even).

    Every parameter is checked before anything is drawn, the tap reach of the ring included; a refusal is a
    ParameterError naming the parameter.
    """
    dev = params.choice("dev", dev, MOS_DEVICES, "device")
    info = tech.DEVICES[dev]
    w = params.length("w", w, info["w_min"], tech.W_MAX)
    l = params.length("l", l, info["l_min"], tech.L_MAX)
    ratio = params.ratio(ratio)
    dummies = params.integer("dummies", dummies, 0, params.DUMMIES_MAX)
    fingers = params.integer("fingers", fingers, 2, tech.FINGERS_MAX)
    if fingers % 2:
        raise ParameterError("fingers", f"{fingers} fingers a unit is odd; give an even number from 2 to "
                                        f"{tech.FINGERS_MAX}")
    units = sum(ratio)
    if units * fingers > tech.FINGERS_MAX:
        ratio_text = ":".join(str(term) for term in ratio)
        raise ParameterError("ratio", f"{ratio_text} at {fingers} fingers a unit makes a row of {units * fingers} "
                                      f"fingers; at most {tech.FINGERS_MAX} (the sum of the ratio terms times the "
                                      "fingers a unit, dummies not counted)")
    guard = params.guard(dev, guard)
    name = params.cell_name(name)
    w_nm, l_nm = round(w * 1000), round(l * 1000)
    drains = port_names(ratio)

    def shorter(gates_max):
        room = gates_max - 2 * dummies
        fitting = room // units // 2 * 2
        if fitting >= 2:
            return "fingers", f"at most {fitting} fingers a unit fit with {dummies_text(dummies)}"
        if room // 2 >= len(ratio):
            return "ratio", (f"the terms may add up to at most {room // 2} at 2 fingers a unit with "
                             f"{dummies_text(dummies)}")
        return None

    check_tap_reach(w_nm, l_nm, units * fingers + 2 * dummies, drains, ["S"], shorter)

    order = unit_order(list(ratio))

    regions = [("S", "down")] * dummies
    gate_list = [("S", "bottom")] * dummies
    regions.append(("S", "down"))
    for device in order:
        for _ in range(fingers // 2):
            gate_list += [("IN", "top"), ("IN", "top")]
            regions += [(drains[device], "up"), ("S", "down")]
    regions += [("S", "down")] * dummies
    gate_list += [("S", "bottom")] * dummies

    drawing = Drawing(name)
    row = draw_row(drawing, dev, w_nm, l_nm, regions, gate_list, drains, ["S"], dummies)
    pins = enclose(drawing, guard, row)

    lines = []
    for k, net in enumerate(drains):
        count = ratio[k] * fingers
        label = "REF" if k == 0 else ("OUT" if len(drains) == 2 else f"OUT{k}")
        lines.append(spice_device(label, net, "IN", "S", "B", dev, w_nm, l_nm, count))
    if dummies:
        lines.append(spice_device("DUM", "S", "S", "S", "B", dev, w_nm, l_nm, 2 * dummies))
    ports = drains + ["S", "B"]
    spice = subckt(name, ports, lines, command)
    ordered = sorted(pins, key=lambda p: ports.index(p.name))
    return finish(drawing, spice, ordered)
