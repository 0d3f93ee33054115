"""Checks of the generators' parameters, kept beside the generators that call them.

Each refusal is a ParameterError, a ValueError whose message starts with the parameter's name and says what the
parameter allows.  The olaprim command prints the same message under the option's name and exits with status 2.
"""

import math
import numbers
import re

from . import tech

# a length within this many nm of a limit or of the 5 nm grid counts as on it; this absorbs the rounding of
# decimal values such as 0.42 um * 1000 and is far below anything drawn
TOLERANCE_NM = 1e-6
DUMMIES_MAX = 8
RATIO_TERM_MAX = 64
CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class ParameterError(ValueError):
    """A value that a generator refuses; `name` is the parameter's name and `detail` the rest of the message."""

    def __init__(self, name, detail):
        super().__init__(f"{name}: {detail}")
        self.name = name
        self.detail = detail


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def shown(value):
    """A value as the message shows it: numbers in full, anything else quoted."""
    return f"{value:.10g}" if is_number(value) else repr(value)


def length(name, value, low_nm, high_nm):
    """A length in um from low_nm to high_nm on the grid; returns it snapped to the grid, in um."""
    span = f"{low_nm / 1000:g} to {high_nm / 1000:g} um"
    if not is_number(value):
        raise ParameterError(name, f"{shown(value)} is not a number; give a length in um from {span}")
    nm = value * 1000
    if not low_nm - TOLERANCE_NM <= nm <= high_nm + TOLERANCE_NM:
        raise ParameterError(name, f"{shown(value)} um is outside {span}")
    if abs(nm - tech.snap(nm)) > TOLERANCE_NM:
        raise ParameterError(name, f"{shown(value)} um is off the {tech.GRID} nm grid; give {span} on the "
                                   f"{tech.GRID} nm grid")
    return tech.snap(nm) / 1000


def integer(name, value, low, high):
    """An integer from low to high; a float of integral value is taken as that integer."""
    if not is_number(value) or value != int(value) or not low <= value <= high:
        raise ParameterError(name, f"{shown(value)} is not an integer from {low} to {high}")
    return int(value)


def choice(name, value, allowed, what):
    if not isinstance(value, str) or value not in allowed:
        raise ParameterError(name, f"unknown {what} {shown(value)}; allowed: {', '.join(allowed)}")
    return value


def guard(dev, value):
    """The guard ring for the device: None gives the one that suits it, any other type is refused."""
    allowed = tech.DEVICES[dev]["guard"]
    if value is None:
        return allowed
    if value not in ("ntap", "ptap"):
        raise ParameterError("guard", f"{shown(value)} is not a guard ring; allowed: ntap, ptap")
    if value != allowed:
        raise ParameterError("guard", f"{value} does not suit {dev}; allowed: {allowed}")
    return value


def ratio(value):
    """Two or more terms, each an integer from 1 to RATIO_TERM_MAX."""
    allowed = f"two or more terms, each an integer from 1 to {RATIO_TERM_MAX}"
    if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)):
        raise ParameterError("ratio", f"{shown(value)} is not a list of terms; give {allowed}")
    if len(value) < 2:
        raise ParameterError("ratio", f"{shown(value)} has {len(value)} term; give {allowed}")
    for term in value:
        if not is_number(term) or term != int(term) or not 1 <= term <= RATIO_TERM_MAX:
            raise ParameterError("ratio", f"term {shown(term)} is not an integer from 1 to {RATIO_TERM_MAX}")
    return [int(term) for term in value]


def cell_name(value):
    if not isinstance(value, str) or not CELL_NAME.match(value):
        raise ParameterError("name", f"{shown(value)} is not a cell name; give a letter followed by letters, "
                                     "digits or _")
    return value
