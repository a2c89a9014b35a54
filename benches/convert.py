#!/usr/bin/env python3
"""Conversion bench post script: the code against the ideal code, TOP's and MID's excursions and TOP's drift."""

import argparse
import sys
from pathlib import Path

from cdac import convert
from cdac.measure import require_options, signoff_options


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    signoff_options(parser, dir=Path)
    args = parser.parse_args(argv)
    try:
        require_options(args, ("dir",))
        lines = convert.report(convert.figures(args.dir))
    except (OSError, ValueError) as error:
        print(f"convert bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
