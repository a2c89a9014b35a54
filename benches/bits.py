#!/usr/bin/env python3
"""Per-bit study post script: each bit's VREF and VSS switch settling, and VIN sampling."""

import argparse
import os
import sys
from pathlib import Path

from cdac.measure import MeasureError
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF"))
    args = parser.parse_args(argv)
    try:
        if None in (args.dir, args.vdd, args.vref):
            raise MeasureError("give --dir, --vdd and --vref, or run under signoff")
        values = figures(args.dir, args.vdd, args.vref)
    except (OSError, ValueError) as error:
        print(f"bits study failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
