#!/usr/bin/env python3
"""Parasitics bench: alpha of the extracted block at one corner, and its coupling report."""

import argparse
import os
import sys
from pathlib import Path

from cdac import parasitics


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cap", default=os.environ.get("SIGNOFF_CAP"),
                        help="the corner's cap setting as signoff words it: typ, low or high")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF"))
    parser.add_argument("--cell", default="cdac8")
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("netlist", "header", "dir", "cap", "vdd", "vref") if getattr(args, name) is None]
        if missing:
            raise parasitics.ParasiticsError(f"give --{', --'.join(missing)}, or run under signoff")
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
