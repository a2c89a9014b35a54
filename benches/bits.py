#!/usr/bin/env python3
"""Per-bit study post script: each bit's VREF and VSS switch settling, and VIN sampling."""

import sys
from pathlib import Path

from cdac.measure import post_script
from cdac.settle import read_trace, rising_edge, settle_time, value_at

STEP_WINDOW = 200e-9
SAMPLE_WINDOW = 400e-9
SAMPLED_BITS = (7, 6, 5, 4)


def figures(folder, vdd, vref):
    folder = Path(folder)
    band = 0.5 * vref / 255
    values = {}
    for bit in range(8):
        trace = read_trace(folder / f"bits_b{bit}.txt")
        for name, drive in (("up", f"v(dp{bit})"), ("down", f"v(dn{bit})")):
            edge = rising_edge(trace, drive, vdd / 2)
            values[f"{name}_settle_ns_b{bit}"] = settle_time(trace, "v(top)", edge, band, STEP_WINDOW) * 1e9

    # plates settle to VIN itself
    trace = read_trace(folder / "bits_sampling.txt")
    edge = rising_edge(trace, "v(samp)", vdd / 2)
    vin = value_at(trace, "v(vin)", edge)
    for bit in SAMPLED_BITS:
        plate = f"v(xdut.b{bit})"
        values[f"sample_settle_ns_b{bit}"] = settle_time(trace, plate, edge, band, SAMPLE_WINDOW, target=vin) * 1e9
    return values


def main(argv=None):
    return post_script(argv, __doc__, "bits study", figures)


if __name__ == "__main__":
    sys.exit(main())
