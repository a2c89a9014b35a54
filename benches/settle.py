#!/usr/bin/env python3
"""Settle bench post script: MSB and carry settling from the deck's traces."""

import argparse
import os
import sys
from pathlib import Path

from cdac.measure import MeasureError
from cdac.settle import read_trace, rising_edge, settle_time

WINDOW = 200e-9

# trace file and the DP input whose rising edge starts the step
CASES = {
    "msb": ("settle_msb.txt", "v(dp7)"),
    "carry_127": ("settle_carry_127.txt", "v(dp7)"),
    "carry_15": ("settle_carry_15.txt", "v(dp4)"),
}


def case_ns(folder, case, vdd, vref):
    path, drive = CASES[case]
    trace = read_trace(Path(folder) / path)
    edge = rising_edge(trace, drive, vdd / 2)
    return settle_time(trace, "v(top)", edge, 0.5 * vref / 255, WINDOW) * 1e9


def figures(folder, vdd, vref):
    times = {case: case_ns(folder, case, vdd, vref) for case in CASES}
    return {
        "msb_settle_ns": times["msb"],
        "carry_settle_ns": max(times["carry_127"], times["carry_15"]),
    }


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
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
