"""Reusable SKY130 layout tiles drawn with gdstk."""

from .array import Group, Node, RouteError, cc_array
from .bootstrap import bootstrap
from .cell import Cell, Device, Pin
from .kit import RuleError
from .mim import mim_capacitance, mim_unit
from .mos import inverter, mos, pair, reset, tgate
from .ring import guard_ring
from .switch import switch_slice
from .vias import strap, via_stack

__all__ = ["Cell", "Device", "Group", "Node", "Pin", "RouteError", "RuleError", "bootstrap", "cc_array",
           "guard_ring", "inverter", "mim_capacitance", "mim_unit", "mos", "pair", "reset", "strap", "switch_slice",
           "tgate", "via_stack"]
