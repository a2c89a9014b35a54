#!/usr/bin/env python3
"""V_xx bench post script: linearity, prediction and correction figures of one run."""

import argparse
import sys
from pathlib import Path

from cdac import parasitics, vxx
from cdac.measure import require_options, signoff_options


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_options(parser, dir=Path, netlist=Path, cap=str, vdd=float, vref=float, seed=str)
    parser.add_argument("--deck", default="vxx", choices=sorted(vxx.DECKS))
    parser.add_argument("--cell", default="cdac8")
    args = parser.parse_args(argv)

    notes = []
    try:
        require_options(args, ("dir", "netlist", "cap", "vdd", "vref"))
        volts = vxx.read_volts((args.dir / "run.log").read_text(), vxx.DECKS[args.deck][0])

        # The prediction reads nominal units from the netlist, which a mismatch sample has left.
        netlist = None
        if args.seed:
            notes.append(f"mismatch sample {args.seed}: no prediction, which reads nominal units")
        else:
            work = args.dir / "netlist"
            work.mkdir(exist_ok=True)
            header = work / "header.spice"
            header.write_text(vxx.run_header((args.dir / "run.sp").read_text()))
            netlist = vxx.read_netlist(args.netlist, header, work, args.cell, parasitics.cap_setting(args.cap),
                                       args.vdd, args.vref)
            if netlist is None:
                notes.append("the bit 0 to 3 units sit on TOP, so MID has merged into TOP and no prediction is formed")
        lines = vxx.report(vxx.figures(volts, args.vref, netlist))
    except (OSError, ValueError) as error:
        print(f"vxx bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join([*notes, *lines]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
