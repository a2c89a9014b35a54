#!/usr/bin/env python3
"""Parasitics bench: alpha of the extracted block at one corner, and its coupling report."""

import argparse
import os
import sys
from pathlib import Path

from cdac import parasitics
from cdac.measure import require_options, signoff_options


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_options(parser, netlist=Path, header=Path, dir=Path, cap=str, vdd=float, vref=float)
    parser.add_argument("--cell", default="cdac8")
    args = parser.parse_args(argv)

    try:
        require_options(args, ("netlist", "header", "dir", "cap", "vdd", "vref"))
        # A mismatch sample moves every MIM unit, which the netlist's sum can't follow
        if os.environ.get("SIGNOFF_SEED"):
            raise parasitics.ParasiticsError("the bench reads nominal units, so it takes no mismatch sample")
        figures = parasitics.measure(args.netlist, args.header, args.dir, args.cell,
                                     parasitics.cap_setting(args.cap), args.vdd, args.vref)
    except (OSError, ValueError) as error:
        print(f"parasitics bench failed: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"{args.netlist}" + f" at {corner}" * bool(corner))
    print("\n".join(parasitics.lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
