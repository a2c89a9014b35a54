#!/usr/bin/env python3
"""Boot bench post script: the driver's sampling, stress, start-up and hold figures."""

import argparse
import sys
from pathlib import Path

from cdac.boot import figures
from cdac.measure import require_options, signoff_options


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_options(parser, dir=Path, vdd=float, vref=float)
    args = parser.parse_args(argv)
    try:
        require_options(args, ("dir", "vdd", "vref"))
        found, notes = figures(args.dir, args.vdd, args.vref)
    except (OSError, ValueError) as error:
        print(f"boot bench failed: {error}", file=sys.stderr)
        return 1
    # six places, so that a peak a fraction of a mV over 1.95 V still reads over
    for name, value in found.items():
        print(f"{name} = {value:.6f}")
    for line in notes:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
