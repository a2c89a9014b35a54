#!/usr/bin/env python3
"""Boot bench post script: the driver's sampling, stress, start-up and hold figures."""

import sys

from cdac.boot import figures
from cdac.measure import post_script


def main(argv=None):
    # six places, so that a peak a fraction of a mV over 1.95 V still reads over
    return post_script(argv, __doc__, "boot bench", figures, places=6, notes=True)


if __name__ == "__main__":
    sys.exit(main())
