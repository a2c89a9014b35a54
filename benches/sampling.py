#!/usr/bin/env python3
"""Sampling bench post script: the largest sampling error over the input levels."""

import sys
from pathlib import Path

from cdac.measure import MeasureError, post_script, read_named

# as in the deck's foreach
LEVELS_MV = (900, 950, 1000, 1050, 1100)


def read_log(text, levels=LEVELS_MV):
    """V(TOP) of each level after 100 ns of sampling and after 1 us, as two dicts by level."""
    sampled = read_named(text, "sampled_top_v_", [f"sampled_top_v_{mv}" for mv in levels])
    settled = read_named(text, "settled_top_v_", [f"settled_top_v_{mv}" for mv in levels])
    return ({mv: sampled[f"sampled_top_v_{mv}"] for mv in levels},
            {mv: settled[f"settled_top_v_{mv}"] for mv in levels})


def sampling_error(sampled, settled, vref):
    """Largest |sampled - settled| in LSB (VREF/255), and its level."""
    if set(sampled) != set(settled):
        raise MeasureError(f"levels {sorted(sampled)} were sampled but {sorted(settled)} settled")
    if not sampled:
        raise MeasureError("no level was sampled")
    lsb = vref / 255
    errors = {level: abs(sampled[level] - settled[level]) / lsb for level in sampled}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def figures(folder, vref):
    sampled, settled = read_log((Path(folder) / "run.log").read_text())
    return {"sampling_error_lsb": sampling_error(sampled, settled, vref)[0]}


def main(argv=None):
    return post_script(argv, __doc__, "sampling bench", figures, needs=("vref",))


if __name__ == "__main__":
    sys.exit(main())
