"""LEF abstract of a layout's top cell, with its labelled pins and the obstructions a router must respect.

usage: python -m olaprimkit.lef GDS -o LEF [--power VDD] [--ground VSS] [--input IN,FB] [--output OUT]
"""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .params import ParameterError

LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
# these layers carry the devices and buses and pass under the MIM bottom plates, so they are obstructed over the
# whole outline except for each pin and its spacing (nm) around it
OUTLINED = {"li": tech.RULES["li.3"], "met1": tech.RULES["m1.2"], "met2": tech.RULES["m2.2"]}
GDS_HEADER = b"\x00\x06\x00\x02"
ROLES = ("power", "ground", "inputs", "outputs")
USES = {"power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "inputs": ("INPUT", "SIGNAL"),
        "outputs": ("OUTPUT", "SIGNAL"), None: ("INOUT", "SIGNAL")}
NOUNS = {"power": "a power pin", "ground": "a ground pin", "inputs": "an input", "outputs": "an output"}
OPTIONS = {"gds": "gds", "lef": "-o", "power": "--power", "ground": "--ground", "inputs": "--input",
           "outputs": "--output"}


class LefError(ParameterError):
    pass


@dataclass
class Macro:
    name: str
    pins: list
    width: float
    height: float


def _read(gds):
    if not isinstance(gds, (str, os.PathLike)):
        raise LefError("gds", f"{gds!r} is not a file name")
    path = os.fspath(gds)
    if not os.path.isfile(path):
        raise LefError("gds", f"'{path}' is not a file")

    # klayout also reads OASIS, DXF and CIF, and takes some text files for one of them, so the GDS header
    # record is checked before the file is read
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise LefError("gds", f"'{path}' is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError("gds", f"'{path}' is not a readable GDS file ({str(error).splitlines()[0]})") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LefError("gds", f"'{path}' has {len(tops)} top cells; one is needed")
    return layout, tops[0]


def _flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _pins(layout, top, dbu):
    """{name: {metal: Region}} in label order, from the top cell's own texts and pin shapes."""
    pins = {}
    for metal in tech.METALS:
        label_index = layout.find_layer(*tech.LAYERS[metal + ".label"])
        if label_index is None:
            continue
        pin_index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        shapes = kdb.Region() if pin_index is None else kdb.Region(top.shapes(pin_index))
        drawn = _flat(layout, top, tech.LAYERS[metal])

        for shape in top.shapes(label_index).each():
            if not shape.is_text():
                continue
            name, point = shape.text_string, kdb.Point(shape.text.x, shape.text.y)
            where = f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
            under = kdb.Region([polygon for polygon in shapes.each() if polygon.inside(point)])
            if under.is_empty():
                raise LefError("gds", f"label {name} at {where} has no {metal}.pin shape under it")
            off = under - drawn
            if not off.is_empty():
                box = off.bbox()
                raise LefError("gds", f"pin {name} at {where} is off the drawn {metal} from "
                                      f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                                      f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
            pins.setdefault(name, {}).setdefault(metal, kdb.Region()).insert(under)

    if not pins:
        raise LefError("gds", f"top cell {top.name} has no labelled pin")
    return pins


def _roles(pins, given):
    """{name: role} in the order the roles and their names are given."""
    roles = {}
    for role in ROLES:
        names = given[role]
        for name in [names] if isinstance(names, str) else list(names):
            if name not in pins:
                raise LefError(role, f"'{name}' is not a labelled pin; the pins are {', '.join(pins)}")
            if name in roles:
                again = "given twice" if roles[name] == role else f"also {NOUNS[roles[name]]}"
                raise LefError(role, f"'{name}' is {again}")
            roles[name] = role
    return roles


def _folder(lef):
    if not isinstance(lef, (str, os.PathLike)):
        raise LefError("lef", f"{lef!r} is not a file name")
    path = os.fspath(lef)
    folder = os.path.dirname(path) or "."
    if not os.path.isdir(folder):
        raise LefError("lef", f"folder '{folder}' does not exist")
    if os.path.isdir(path):
        raise LefError("lef", f"'{path}' is a folder")
    return path, folder


def _pieces(region):
    """Rectangles and any other polygons of a region, in a fixed order."""
    pieces = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    def place(polygon):
        box = polygon.bbox()
        return box.bottom, box.left, box.top, box.right, [(point.x, point.y) for point in polygon.each_point_hull()]

    return sorted(pieces.each(), key=place)


def _shapes(region, origin, dbu, indent):
    def um(value):
        return f"{value * dbu:.3f}"

    lines = []
    for polygon in _pieces(region.moved(-origin.x, -origin.y)):
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def _obstructions(layout, top, pins, outline):
    blocked = {}
    for metal in tech.METALS:
        drawn = _flat(layout, top, tech.LAYERS[metal])
        if drawn.is_empty():
            continue
        pinned = kdb.Region()
        for shapes in pins.values():
            pinned += shapes.get(metal, kdb.Region())
        if metal in OUTLINED:
            spacing = round(OUTLINED[metal] * tech.DBU_UM / layout.dbu)
            blocked[LEF_NAMES[metal]] = kdb.Region(outline) - pinned.sized(spacing)
        else:
            blocked[LEF_NAMES[metal]] = drawn - pinned
    # met5 over a MIM top plate adds capacitance to the plate's net
    capm = _flat(layout, top, tech.LAYERS["capm"])
    if not capm.is_empty():
        blocked["met5"] = capm
    return blocked


def write_lef(gds, lef, inputs=(), outputs=(), power=(), ground=()):
    """Write the LEF 5.7 abstract of the single top cell of gds to lef; returns a Macro.

    A refusal is a LefError, a ValueError whose message starts with the parameter's name, and nothing is written.
    """
    layout, top = _read(gds)
    dbu = layout.dbu
    pins = _pins(layout, top, dbu)
    roles = _roles(pins, {"power": power, "ground": ground, "inputs": inputs, "outputs": outputs})
    path, folder = _folder(lef)
    order = list(roles) + [name for name in pins if name not in roles]

    outline = top.bbox()
    origin = outline.p1
    width, height = outline.width() * dbu, outline.height() * dbu
    name = top.name
    lines = [f"# LEF abstract of {name}, written by olaprimkit.lef from {os.fspath(gds)}",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} {-origin.x * dbu:.3f} {-origin.y * dbu:.3f} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]

    for pin in order:
        direction, use = USES[roles.get(pin)]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in tech.METALS:
            if metal in pins[pin]:
                lines.append(f"      LAYER {LEF_NAMES[metal]} ;")
                lines += _shapes(pins[pin][metal], origin, dbu, "        ")
        lines += ["    END", f"  END {pin}"]

    blocked = _obstructions(layout, top, pins, outline)
    if blocked:
        lines.append("  OBS")
        for layer, region in blocked.items():
            lines.append(f"    LAYER {layer} ;")
            lines += _shapes(region, origin, dbu, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]

    # the abstract goes to a temporary file beside the target and replaces it only once complete, so a failed
    # run leaves no partial LEF behind
    handle = tempfile.NamedTemporaryFile("w", dir=folder, prefix=".lef-", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write("\n".join(lines))
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise
    return Macro(name, order, width, height)


def _names(text):
    return [name for name in text.split(",") if name]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"lef: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="python -m olaprimkit.lef", description="LEF 5.7 abstract of a GDS top cell")
    parser.add_argument("gds")
    parser.add_argument("-o", dest="lef", required=True, metavar="LEF")
    parser.add_argument("--power", type=_names, default=[], help="comma-separated pin names")
    parser.add_argument("--ground", type=_names, default=[], help="comma-separated pin names")
    parser.add_argument("--input", dest="inputs", type=_names, default=[], help="comma-separated pin names")
    parser.add_argument("--output", dest="outputs", type=_names, default=[], help="comma-separated pin names")
    args = parser.parse_args(argv)
    try:
        macro = write_lef(args.gds, args.lef, inputs=args.inputs, outputs=args.outputs, power=args.power,
                          ground=args.ground)
    except LefError as error:
        print(f"lef: {OPTIONS[error.name]}: {error.detail}", file=sys.stderr)
        return 2
    count = len(macro.pins)
    print(f"{args.lef}: {macro.name}, {count} pin{'s' if count != 1 else ''}, "
          f"{macro.width:.3f} by {macro.height:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
