"""Numbers with engineering suffixes: f p n u m k M meg G (m is milli, M and meg are mega)."""

import math
import re

SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "M": 1e6, "meg": 1e6, "Meg": 1e6, "MEG": 1e6, "G": 1e9,
}

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|Meg|MEG|[fpnumkMG])?$")


class ValueFormatError(ValueError):
    pass


def parse(text):
    """Value of a number such as 400M, 10p, 1.5k or 2e-3; refuses anything else."""
    match = _NUMBER.match(str(text).strip())
    if not match:
        raise ValueFormatError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueFormatError(f"'{text}' is not a finite number")
    return value


def parse_length_um(text):
    """A length in um: a bare number is um, a suffixed one is metres (2u = 2 um)."""
    match = _NUMBER.match(str(text).strip())
    if not match:
        raise ValueFormatError(f"'{text}' is not a number")
    value = parse(text)
    return value * 1e6 if match.group(2) else value


def um_text(nm):
    """A length in nm written in um for a netlist: three decimals at most, no trailing zeros (1410 is 1.41)."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
