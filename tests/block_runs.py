import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def signoff_sim(bench, corners, out, unit="u6"):
    """Run folders by corner of one bench of signoff/cdac.toml on cdac8's schematic.

    signoff sim also exits 1 when a figure misses its row, so the caller judges the
    run by the figures it reads from the folders.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", "signoff/cdac.toml", bench, "--schematic", "--corner", ",".join(corners),
               "-D", f"unit={unit}", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return {corner: Path(out) / "spec" / bench / corner for corner in corners}
