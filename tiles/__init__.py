"""Reusable SKY130 layout tiles drawn with gdstk."""

from .array import Group, Node, RouteError, cc_array
from .cell import Cell, Device, Pin
from .kit import RuleError
from .mim import mim_capacitance, mim_unit
from .mos import mos, pair, tgate
from .ring import guard_ring
from .vias import strap, via_stack

__all__ = ["Cell", "Device", "Group", "Node", "Pin", "RouteError", "RuleError", "cc_array", "guard_ring",
           "mim_capacitance", "mim_unit", "mos", "pair", "strap", "tgate", "via_stack"]
