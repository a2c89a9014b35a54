"""Code sets of the V_xx benches and their INL and DNL, end-point fit."""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

from .measure import MeasureError

BITS = 8
SPLIT = 4

# The vxx bench reads the first and last 17 codes beside the carries. With fewer,
# an LSB-side weight error hides, because a missing LSB-side unit also shrinks
# MID's total, and the two nearly cancel at the carry codes.
VXX_ENDS = 17

# a measured step at or below this DNL is a missing code
MISSING_DNL = -1


def whole(label, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise MeasureError(f"{label} must be a whole number from {low} to {high}, not {value!r}")
    return value


def carry_codes(bits=BITS, split=SPLIT):
    """16k - 1, 16k and 16k + 1 for every carry into the MSB side, in order."""
    whole("bits", bits, 2, 16)
    whole("split", split, 1, bits - 1)
    step = 2 ** split
    return [code for k in range(1, 2 ** (bits - split)) for code in (step * k - 1, step * k, step * k + 1)]


def code_set(ends, bits=BITS, split=SPLIT):
    """The carry codes and the first and last `ends` codes, in order."""
    full = 2 ** whole("bits", bits, 2, 16) - 1
    whole("ends", ends, 1, 2 ** (bits - 1))
    return sorted({*carry_codes(bits, split), *range(ends), *range(full - ends + 1, full + 1)})


@dataclass(frozen=True)
class Linearity:
    """INL by code and DNL by the lower code of each measured step, in LSB."""

    lsb: float
    inl: dict
    dnl: dict

    @property
    def worst_inl(self):
        return worst(self.inl)

    @property
    def worst_dnl(self):
        return worst(self.dnl)

    @property
    def no_missing_code(self):
        return all(value > MISSING_DNL for value in self.dnl.values())


def worst(values):
    """(code, value) of the largest magnitude, the lowest code on a tie."""
    # Magnitudes are compared to 1e-9 LSB, so rounding noise does not choose
    # between two codes that the array makes equal, such as mirrored codes.
    code = max(values, key=lambda code: (round(abs(values[code]), 9), -code))
    return code, values[code]


def linearity(volts, full=2 ** BITS - 1):
    """INL and DNL of the codes measured, volts mapping each code to V_xx.

    The LSB is (V_full - V_0)/full, so both end codes must be measured. A step
    counts for DNL only where both its codes are.
    """
    whole("full", full, 1, 2 ** 16 - 1)
    if not isinstance(volts, Mapping):
        raise MeasureError(f"give V_xx as a mapping from code to volts, not {type(volts).__name__}")
    for code, value in volts.items():
        whole("a code", code, 0, full)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"V_xx of code {code} is {value!r}")
    for end in (0, full):
        if end not in volts:
            raise MeasureError(f"code {end} is not measured, so the LSB can't be formed")

    lsb = (volts[full] - volts[0]) / full
    if lsb <= 0:
        raise MeasureError(f"the LSB is {lsb} V: V_{full} must lie above V_0")
    inl = {code: (volts[code] - volts[0]) / lsb - code for code in sorted(volts)}
    dnl = {code: (volts[code + 1] - volts[code]) / lsb - 1 for code in sorted(volts) if code + 1 in volts}
    if not dnl:
        raise MeasureError("no two neighbouring codes are measured, so no step gives a DNL")
    return Linearity(lsb, inl, dnl)
