"""SKY130 analog layout primitives and the shunt-feedback TIA built from them."""

from .primitives.caparray import caparray
from .primitives.mirror import mirror
from .primitives.mos import mos
from .primitives.pair import pair
from .primitives.resarray import resarray
from .sizing import size_tia
from .tapring import check_taprings

__all__ = ["caparray", "check_taprings", "mirror", "mos", "pair", "resarray", "size_tia"]
__version__ = "0.1.0"
