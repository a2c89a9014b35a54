"""Charge model of a split binary capacitor array, after "Analysis, Testing and
Calibration of Charge Distribution SAR ADC Architecture with Split Capacitor".

The array starts with no charge. Bottom plates then go to Vref or ground by the code,
and conservation of charge on the two floating nodes gives the MSB-side node's
voltage V_xx. MID is the LSB-side node (the paper's left side of Cs) and TOP the
MSB-side node that drives the comparator (the paper's right side).
"""

import math
from dataclasses import dataclass, replace
from fractions import Fraction
from functools import lru_cache

import sympy as sp


class ModelError(ValueError):
    pass


def _value(label, value, allow_zero=False, kind="a capacitance", signed=False):
    if isinstance(value, (bool, str)) or value is None:
        raise ModelError(f"{label} must be {kind}, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise ModelError(f"{label} must be finite, not {value!r}")
    if isinstance(value, float):
        value = sp.Rational(repr(value))
    elif isinstance(value, Fraction):
        value = sp.Rational(value.numerator, value.denominator)
    elif not isinstance(value, (int, sp.Basic)):
        raise ModelError(f"{label} must be {kind}, not {value!r}")
    value = sp.sympify(value)
    if value.is_real is False:
        raise ModelError(f"{label} must be real, not {value}")
    if signed:
        return value
    if value.is_negative or (value.is_zero and not allow_zero):
        raise ModelError(f"{label} = {value} must be {'at least zero' if allow_zero else 'positive'}")
    return value


@dataclass(frozen=True)
class SplitArray:
    """Capacitors in any one unit, each side least significant first."""

    lsb: tuple
    msb: tuple
    cs: object
    cp_mid: object = 0
    cp_top: object = 0

    def __post_init__(self):
        for side in ("lsb", "msb"):
            values = getattr(self, side)
            if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
                raise ModelError(f"{side} must be a list of capacitors, not {values!r}")
            values = tuple(_value(f"{side}[{index}]", item) for index, item in enumerate(values))
            if not values:
                raise ModelError(f"the {side} side holds no capacitor")
            object.__setattr__(self, side, values)
        object.__setattr__(self, "cs", _value("cs", self.cs))
        object.__setattr__(self, "cp_mid", _value("cp_mid", self.cp_mid, allow_zero=True))
        object.__setattr__(self, "cp_top", _value("cp_top", self.cp_top, allow_zero=True))

    @property
    def bits(self):
        return len(self.lsb) + len(self.msb)

    @property
    def codes(self):
        return range(2 ** self.bits)

    def with_(self, **changes):
        return replace(self, **changes)


def perturbed(array, alpha=0, beta=0, cs_error=0, errors=None):
    """The array with Cp on MID (alpha) and TOP (beta) in units of its smallest
    LSB-side capacitor, and relative errors of Cs and of bits (errors[bit])."""
    errors = errors or {}
    for bit in errors:
        if isinstance(bit, bool) or bit not in range(array.bits):
            raise ModelError(f"bit {bit!r} is not a bit of the {array.bits}-bit array")
    unit = array.lsb[0]
    scale = [1 + _value(f"errors[{bit}]", errors.get(bit, 0), allow_zero=True, signed=True)
             for bit in range(array.bits)]
    low = len(array.lsb)
    return array.with_(
        lsb=[value * scale[bit] for bit, value in enumerate(array.lsb)],
        msb=[value * scale[low + bit] for bit, value in enumerate(array.msb)],
        cs=array.cs * (1 + _value("cs_error", cs_error, allow_zero=True, signed=True)),
        cp_mid=array.cp_mid + _value("alpha", alpha, allow_zero=True) * unit,
        cp_top=array.cp_top + _value("beta", beta, allow_zero=True) * unit,
    )


def check_code(array, code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ModelError(f"code must be an integer, not {code!r}")
    if not 0 <= code < 2 ** array.bits:
        raise ModelError(f"code {code} is out of range 0 to {2 ** array.bits - 1} for {array.bits} bits")
    return code


def plate_symbols(array):
    return sp.symbols(f"b0:{array.bits}", real=True)


def charge_equations(array):
    """Net charge on MID and on TOP after the bottom plates move to b0, b1, ..."""
    plates = plate_symbols(array)
    mid, top = sp.symbols("v_mid v_top", real=True)
    low = len(array.lsb)
    on_mid = sum(c * (mid - plates[i]) for i, c in enumerate(array.lsb))
    on_top = sum(c * (top - plates[low + j]) for j, c in enumerate(array.msb))
    return (
        sp.Eq(on_mid + array.cp_mid * mid + array.cs * (mid - top), 0),
        sp.Eq(on_top + array.cp_top * top + array.cs * (top - mid), 0),
    ), (mid, top)


@lru_cache(maxsize=256)
def node_voltages(array):
    equations, (mid, top) = charge_equations(array)
    solutions = sp.solve(equations, [mid, top], dict=True)
    if len(solutions) != 1:
        raise ModelError(f"the charge equations have {len(solutions)} solutions, not one")
    return sp.cancel(solutions[0][mid]), sp.cancel(solutions[0][top])


def vxx(array, code, vref=1):
    """V_xx of the MSB-side node (TOP) for one code."""
    check_code(array, code)
    vref = _value("vref", vref, kind="a voltage")
    plates = plate_symbols(array)
    levels = {plate: vref if code >> bit & 1 else 0 for bit, plate in enumerate(plates)}
    return sp.cancel(node_voltages(array)[1].subs(levels))


def transfer(array, vref=1):
    return [vxx(array, code, vref) for code in array.codes]


def split_capacitor(lsb, msb):
    """The Cs that makes the array binary, with no parasitic on either node."""
    cs = sp.Symbol("cs", positive=True)
    trial = SplitArray(lsb, msb, cs)
    carry = 2 ** len(trial.lsb)
    roots = [root for root in sp.solve(sp.Eq(vxx(trial, carry), carry * vxx(trial, 1)), cs)
             if root.is_positive]
    if len(roots) != 1:
        raise ModelError(f"no split capacitor makes LSB side {list(trial.lsb)} and MSB side "
                         f"{list(trial.msb)} binary: one LSB-side step can't weigh 1/{carry} "
                         f"of the least MSB-side step")
    array = trial.with_(cs=roots[0])
    step = vxx(array, 1)
    for code in array.codes:
        if sp.cancel(vxx(array, code) - code * step) != 0:
            raise ModelError(f"with Cs = {roots[0]} code {code} is off the line: the two sides "
                             f"{list(trial.lsb)} and {list(trial.msb)} are not binary")
    return roots[0]


def general_formula(array):
    """A of Eq. 23 and B of Eq. 24, each in the array's smallest LSB-side capacitor.

    The paper's minimum capacity is the LSB-side unit: it is also the smallest
    capacitor in each of its three examples.
    """
    unit = array.lsb[0]
    low = len(array.lsb)
    a = sp.cancel((sum(array.msb) + array.cs) / unit)

    def b(code):
        check_code(array, code)
        on = sum(c for j, c in enumerate(array.msb) if code >> (low + j) & 1)
        return sp.cancel(on / unit)

    return a, b


def eq22(array, code, alpha, vref=1):
    """V_xx from Eq. 22 with A and B of Eq. 23 and 24; alpha in the array's unit."""
    a, b = general_formula(array)
    full = 2 ** array.bits - 1
    return sp.cancel((array.cs * code + b(code) * alpha) / (full * array.cs + a * alpha) * vref)


def alpha_from_v01(array, v01, vref=1):
    """Cp on MID, in the array's unit, that puts code 1 at v01 (section 4.4)."""
    v01 = _value("v01", v01, kind="a voltage")
    vref = _value("vref", vref, kind="a voltage")
    alpha = sp.Symbol("alpha")
    roots = sp.solve(sp.Eq(vxx(array.with_(cp_mid=alpha), 1, vref), v01), alpha)
    roots = [root for root in roots if root.is_real and root >= 0]
    if len(roots) != 1:
        raise ModelError(f"no parasitic at least zero puts code 1 at {v01} V: "
                         f"the array gives {vxx(array.with_(cp_mid=0), 1, vref)} V with none")
    return roots[0]


def correction(array, code, vref=1):
    """Factor Y of Eq. 36 that maps the modelled V_xx onto code/full scale."""
    check_code(array, code)
    if code == 0:
        raise ModelError("code 0 needs no factor: V_00 is 0 before and after correction")
    full = 2 ** array.bits - 1
    return sp.cancel(sp.Integer(code) / (full * vxx(array, code, vref)) * vref)
