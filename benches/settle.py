#!/usr/bin/env python3
"""Settle bench post script: MSB and carry settling from the deck's traces."""

import sys
from pathlib import Path

from cdac.measure import post_script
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
    return post_script(argv, __doc__, "settle bench", figures)


if __name__ == "__main__":
    sys.exit(main())
