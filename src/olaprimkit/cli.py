"""The olaprim command."""

import argparse
import inspect
import math
import os
import sys

from . import check as check_module
from . import sizing
from . import tapring as tapring_module
from .cell import WriteError
from .params import ParameterError
from .primitives import caparray as caparray_module
from .primitives import mirror as mirror_module
from .primitives import mos as mos_module
from .primitives import pair as pair_module
from .primitives import resarray as resarray_module
from .units import ValueFormatError, parse, parse_length_um

# the command's option for a parameter of the API, where the two differ
OPTIONS = {"name": "-o", "gds": "tapring"}


class Refusal(Exception):
    """Bad input: one line naming the option and what it allows."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refusal(message)


def _option(parameter):
    return OPTIONS.get(parameter, "--" + parameter)


def _length(text):
    """A length option as the API takes it, in um; text that is no number goes on as it is, for the generator to
    refuse under the parameter's name with its allowed range."""
    if text is None:
        return None
    try:
        return parse_length_um(text)
    except ValueFormatError:
        return text


def _count(text):
    try:
        value = parse(text)
    except ValueFormatError:
        return text
    return int(value) if value == int(value) else value


def _ratio(text):
    """Terms of a ratio such as 1:4; an empty term is refused here, every other term by the generator."""
    terms = text.split(":")
    if len(terms) > 1 and any(term == "" for term in terms):
        raise Refusal(f"--ratio: '{text}' has an empty term; give terms such as 1:4 or 1:2:4")
    return [int(term) if term.isdigit() else term for term in terms]


def _output(path):
    if not path.endswith(".gds"):
        raise Refusal(f"-o: '{path}' must name a .gds file")
    folder = os.path.dirname(path) or "."
    if os.path.exists(folder) and not os.path.isdir(folder):
        raise Refusal(f"-o: '{folder}' is not a folder")
    if not os.path.isdir(folder):
        raise Refusal(f"-o: folder '{folder}' does not exist")
    return path, os.path.splitext(os.path.basename(path))[0]


def _command_line(argv):
    return "olaprim " + " ".join(argv)


def _mirror(args, argv):
    path, name = _output(args.output)
    cell = mirror_module.mirror(dev=args.dev, w=_length(args.w), l=_length(args.l), ratio=_ratio(args.ratio),
                                dummies=_count(args.dummies), fingers=_count(args.fingers), guard=args.guard,
                                name=name, command=_command_line(argv))
    return cell, path


def _pair(args, argv):
    path, name = _output(args.output)
    cell = pair_module.pair(dev=args.dev, style=args.style, w=_length(args.w), l=_length(args.l),
                            fingers=_count(args.fingers), dummies=_count(args.dummies), guard=args.guard,
                            name=name, command=_command_line(argv))
    return cell, path


def _resarray(args, argv):
    path, name = _output(args.output)
    cell = resarray_module.resarray(dev=args.dev, segments=_count(args.segments), dummies=_count(args.dummies),
                                    strings=_count(args.strings), w=_length(args.w), l=_length(args.l),
                                    name=name, command=_command_line(argv))
    return cell, path


def _caparray(args, argv):
    path, name = _output(args.output)
    cell = caparray_module.caparray(dev=args.dev, units=_count(args.units), w=_length(args.w), l=_length(args.l),
                                    name=name, command=_command_line(argv))
    return cell, path


def _mos(args, argv):
    path, name = _output(args.output)
    cell = mos_module.mos(dev=args.dev, w=_length(args.w), l=_length(args.l), fingers=_count(args.fingers),
                          dummies=_count(args.dummies), guard=args.guard, name=name, command=_command_line(argv))
    return cell, path


def _default(generator, parameter):
    """The generator's default as the command's text, so that the two cannot drift apart."""
    value = inspect.signature(generator).parameters[parameter].default
    if value is None:
        return None
    if isinstance(value, (list, tuple)):
        return ":".join(str(term) for term in value)
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def _positive(option, text, unit):
    try:
        value = parse(text)
    except ValueFormatError:
        raise Refusal(f"{option}: '{text}' is not a number; give a positive value in {unit} (suffixes f p n u m k M meg G)")
    if not value > 0:
        raise Refusal(f"{option}: {text} must be a positive value in {unit}")
    return value


def _fraction(option, text):
    body = text[:-1] if text.endswith("%") else text
    try:
        value = parse(body)
    except ValueFormatError:
        raise Refusal(f"{option}: '{text}' is not a number; give a fraction between 0 and 1, or a percentage such as 0.1%")
    if text.endswith("%"):
        value /= 100
    if not 0 < value < 1:
        raise Refusal(f"{option}: {text} lies outside the open range 0 to 1 (0% to 100%)")
    return value


def _size(args, argv):
    if args.block != "tia":
        raise Refusal(f"size: '{args.block}' is not a block; allowed: tia")
    c0 = _positive("--c0", args.c0, "F")
    r2 = _positive("--r2", args.r2, "Ohm")
    f1 = _positive("--f1", args.f1, "Hz")
    fp1 = None if args.fp1 is None else _positive("--fp1", args.fp1, "Hz")
    r1 = None if args.r1 is None else _positive("--r1", args.r1, "Ohm")
    delta = _fraction("--delta", args.delta)
    return sizing.size_tia(c0, r2, f1, fp1=fp1, delta=delta, r1=r1)


# the worked example of the paper and the figures it quotes
PAPER_EXAMPLE = {"c0": 30e-12, "r1": 10e3, "r2": 10e3, "f1": 800e6, "delta": 1e-4}
PAPER_QUOTES = {"cfb": "about 1.6 pF", "f_co": "about 10 MHz", "tau_eq6": "160 ns",
                "f_co_plain": "about 0.28 MHz", "tau_plain": "about 6 us", "improvement": "about 38 times"}


def _is_paper_example(result):
    values = {"c0": result.c0, "r1": result.r1, "r2": result.r2, "f1": result.f1, "delta": result.delta}
    return all(values[k] is not None and math.isclose(values[k], v, rel_tol=1e-9) for k, v in PAPER_EXAMPLE.items())


def _percent(delta):
    return f"{delta * 100:g}%"


def size_report(result):
    paper = _is_paper_example(result)
    tag = _percent(result.delta)
    rows = [
        ("Cfb", f"{result.cfb * 1e12:.3g} pF", "Eq. (8)" if result.eq8 else "Eq. (4)", "cfb"),
        ("f_co", f"{result.f_co / 1e6:.3g} MHz", "Eq. (8)" if result.eq8 else "Eq. (5)", "f_co"),
        ("k1 = w_p / w_co", f"{result.k1:.3g}", "w_p = w1 Cfb / (Cfb + C0)", None),
        (f"tau_{tag}, single pole", f"{result.tau_eq6 * 1e9:.3g} ns", "Eq. (8)" if result.eq8 else "Eq. (6)", "tau_eq6"),
        (f"tau_{tag}, two poles", f"{result.tau_eq1 * 1e9:.3g} ns", f"Eq. (1) at k1 = {result.k1:.3g}", None),
        ("-3 dB bandwidth", f"{result.f_3db / 1e6:.3g} MHz", "closed loop, two poles", None),
        ("allowed C0", f"{result.c0_min * 1e12:.3g} to {result.c0_max * 1e12:.3g} pF",
         "Cfb (2 w1 / w_p1 - 1) to 2 C0", None),
    ]
    if result.r1 is not None:
        rows += [
            ("T0 = C0 R1 R2 / (R1 + R2)", f"{result.t0 * 1e9:.3g} ns", "without Cfb", None),
            ("f_co without Cfb", f"{result.f_co_plain / 1e6:.3g} MHz", "w_co = 1 / (4 T0)", "f_co_plain"),
            (f"tau_{tag} without Cfb", f"{result.tau_plain * 1e6:.3g} us ({result.tau_plain / result.t0:.3g} T0)",
             "ln(1/delta) / w_co", "tau_plain"),
            ("improvement by Cfb", f"{result.improvement:.3g} times", "tau without / tau with", "improvement"),
        ]
    header = ("quantity", "value", "from")
    if paper:
        header += ("paper",)
    lines = [f"olaprim size tia: C0 = {result.c0 * 1e12:g} pF, R2 = {result.r2 / 1e3:g} kOhm, "
             f"f1 = {result.f1 / 1e6:g} MHz, delta = {tag}"
             + (f", R1 = {result.r1 / 1e3:g} kOhm" if result.r1 is not None else "")]
    if result.fp1_assumed:
        lines.append(f"f_p1 assumed at 8 f_co = {result.fp1 / 1e6:.3g} MHz, the Eq. (7) limit (set it with --fp1)")
    elif result.eq8:
        lines.append(f"f_p1 = {result.fp1 / 1e6:.3g} MHz lies below 8 f_co of Eq. (5), so Eq. (8) applies: Cfb R2 = 8 / w_p1")
    else:
        lines.append(f"f_p1 = {result.fp1 / 1e6:.3g} MHz meets Eq. (7), so Eq. (4) to (6) apply")
    table = [header] + [(a, b, c) + ((PAPER_QUOTES.get(d, ""),) if paper else ()) for a, b, c, d in rows]
    widths = [max(len(row[k]) for row in table) for k in range(len(header))]
    for row in table:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    broken = result.broken_c0_bound()
    if broken == "lower":
        lines.append(f"C0 = {result.c0 * 1e12:.6g} pF lies outside the allowed range, below its lower bound "
                     f"Cfb (2 w1 / w_p1 - 1) = {result.c0_min * 1e12:.6g} pF")
    elif broken == "upper":
        lines.append(f"C0 = {result.c0 * 1e12:.6g} pF lies outside the allowed range, above its upper bound "
                     f"2 C0 = {result.c0_max * 1e12:.6g} pF")
    if paper:
        lines.append("the paper's 160 ns is quoted beside Eq. (6) and is not a pass mark")
    return "\n".join(lines)


def build_parser():
    parser = Parser(prog="olaprim", description="SKY130 analog layout primitives")
    commands = parser.add_subparsers(dest="command", parser_class=Parser)

    generator = mirror_module.mirror
    mirror = commands.add_parser("mirror", help="current mirror 1:N or 1:N:M...")
    mirror.add_argument("--dev", default=_default(generator, "dev"))
    mirror.add_argument("--w", default=_default(generator, "w"), help="width of one finger, um")
    mirror.add_argument("--l", default=_default(generator, "l"), help="gate length, um")
    mirror.add_argument("--ratio", default=_default(generator, "ratio"))
    mirror.add_argument("--dummies", default=_default(generator, "dummies"), help="dummy fingers at each end")
    mirror.add_argument("--fingers", default=_default(generator, "fingers"), help="fingers a unit, even")
    mirror.add_argument("--guard", default=_default(generator, "guard"), help="ptap for nfet, ntap for pfet")
    mirror.add_argument("-o", "--output", required=True)

    generator = pair_module.pair
    pair = commands.add_parser("pair", help="differential pair")
    pair.add_argument("--dev", default=_default(generator, "dev"))
    pair.add_argument("--style", default=_default(generator, "style"))
    pair.add_argument("--w", default=_default(generator, "w"), help="width of one finger, um")
    pair.add_argument("--l", default=_default(generator, "l"), help="gate length, um")
    pair.add_argument("--fingers", default=_default(generator, "fingers"), help="fingers of each device")
    pair.add_argument("--dummies", default=_default(generator, "dummies"), help="dummy fingers at each end")
    pair.add_argument("--guard", default=_default(generator, "guard"), help="ntap for pfet, ptap for nfet")
    pair.add_argument("-o", "--output", required=True)

    generator = resarray_module.resarray
    resarray = commands.add_parser("resarray", help="res_xhigh_po array: strings of segments with dummies")
    resarray.add_argument("--dev", default=_default(generator, "dev"))
    resarray.add_argument("--segments", default=_default(generator, "segments"))
    resarray.add_argument("--dummies", default=_default(generator, "dummies"), help="dummy segments at each end")
    resarray.add_argument("--strings", default=_default(generator, "strings"),
                          help="parallel strings of segments / strings in series")
    resarray.add_argument("--w", default=_default(generator, "w"), help="segment width, um")
    resarray.add_argument("--l", default=_default(generator, "l"), help="body length of a segment, um")
    resarray.add_argument("-o", "--output", required=True)

    generator = caparray_module.caparray
    caparray = commands.add_parser("caparray", help="cap_mim_m3_1 array of equal units")
    caparray.add_argument("--dev", default=_default(generator, "dev"))
    caparray.add_argument("--units", default=_default(generator, "units"))
    caparray.add_argument("--w", default=_default(generator, "w"),
                          help="unit width, um (default: the square unit of 155 fF)")
    caparray.add_argument("--l", default=_default(generator, "l"), help="unit length, um (default: the square unit)")
    caparray.add_argument("-o", "--output", required=True)

    generator = mos_module.mos
    mos = commands.add_parser("mos", help="one multi-finger MOS device with its dummies in its own ring")
    mos.add_argument("--dev", default=_default(generator, "dev"))
    mos.add_argument("--w", default=_default(generator, "w"), help="width of one finger, um")
    mos.add_argument("--l", default=_default(generator, "l"), help="gate length, um")
    mos.add_argument("--fingers", default=_default(generator, "fingers"), help="fingers of the device")
    mos.add_argument("--dummies", default=_default(generator, "dummies"), help="dummy fingers at each end")
    mos.add_argument("--guard", default=_default(generator, "guard"), help="ptap for nfet, ntap for pfet")
    mos.add_argument("-o", "--output", required=True)

    check = commands.add_parser("check", help="signoff DRC, LVS and extraction of one cell")
    check.add_argument("gds")

    tapring = commands.add_parser("tapring", help="every MOS diffusion in a closed guard ring of its own")
    tapring.add_argument("gds")

    size = commands.add_parser("size", help="sizing of a block from the paper's equations")
    size.add_argument("block")
    size.add_argument("--c0", required=True, help="sensor capacitance")
    size.add_argument("--r2", required=True, help="feedback resistor")
    size.add_argument("--f1", required=True, help="unity-gain frequency of A1")
    size.add_argument("--fp1", default=None, help="second pole of A1 (default 8 f_co, the Eq. (7) limit)")
    size.add_argument("--r1", default=None, help="source resistance, for the figures without Cfb")
    delta = inspect.signature(sizing.size_tia).parameters["delta"].default
    size.add_argument("--delta", default=f"{delta * 100:g}%", help="settling band, fraction or percentage")

    # each generator option's help ends with its default
    for command in (mirror, pair, resarray, caparray, mos):
        for action in command._actions:
            if action.option_strings and not action.required and action.default not in (None, argparse.SUPPRESS):
                action.help = f"{action.help}, default %(default)s" if action.help else "default %(default)s"
    return parser


BUILDERS = {"mirror": _mirror, "pair": _pair, "resarray": _resarray, "caparray": _caparray, "mos": _mos,
            "size": _size}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
        if args.command is None:
            raise Refusal("a command is needed: " + ", ".join(sorted(BUILDERS) + ["check", "tapring"]))
        if args.command == "check":
            return check_module.run(args.gds)
        if args.command == "tapring":
            rings = tapring_module.check_taprings(args.gds)
            print("\n".join(rings.lines()))
            return 0 if rings.passed else 1
        if args.command == "size":
            report = size_report(_size(args, argv))
        else:
            cell, path = BUILDERS[args.command](args, argv)
    except Refusal as refusal:
        print(f"olaprim: {refusal}", file=sys.stderr)
        return 2
    except ParameterError as error:
        print(f"olaprim: {_option(error.name)}: {error.detail}", file=sys.stderr)
        return 2
    except check_module.CheckInputError as error:
        print(f"olaprim: {error}", file=sys.stderr)
        return 2
    except sizing.SizingError as error:
        print(f"olaprim: {error}", file=sys.stderr)
        return 2
    if args.command == "size":
        print(report)
        return 0
    try:
        written = cell.write(path)
    except WriteError as error:
        print(f"olaprim: -o: {error}", file=sys.stderr)
        return 2
    print("\n".join(written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
