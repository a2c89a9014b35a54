import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from tiles import mim_capacitance

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=11\n"


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no kit library at {path}"
    return path


def run_mim_deck(folder, section, count, w, l):
    """Capacitance of each of count sky130_fd_pr__cap_mim_m3_1, from an AC run at 1 MHz."""
    lines = [f"MIM capacitance, {count} instances, {section}", f".lib {kit_library()} {section}"]
    for index in range(count):
        lines.append(f"V{index} n{index} 0 dc 0 ac 1")
        lines.append(f"X{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l}")
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"print abs(i(V{index}))/(2*pi*1e6)" for index in range(count)]
    lines += [".endc", ".end"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "mim.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(value) for value in re.findall(r"^abs\(i\(v\d+\)\)/\(2\*pi\*1e6\) = (\S+)", result.stdout, re.M)]
    assert len(values) == count, result.stdout[-2000:]
    return values


def test_hand_calculation_of_the_u6_unit():
    # 2.00 fF/um2 x 6.15 um x 6.15 um, and 0.0047 / 6.15
    capacitance, sigma = mim_capacitance(6.0, 6.0)
    assert capacitance == pytest.approx(75.645e-15, rel=1e-9)
    assert sigma == pytest.approx(7.642e-4, rel=1e-3)
    # low cap: 1.78 x 6.055^2, high cap: 2.23 x 6.245^2
    assert mim_capacitance(6.0, 6.0, "low")[0] == pytest.approx(65.26e-15, rel=1e-3)
    assert mim_capacitance(6.0, 6.0, "high")[0] == pytest.approx(86.97e-15, rel=1e-3)


@pytest.mark.parametrize("section, cap", [("tt", "nom"), ("hh", "high"), ("ll", "low")])
@pytest.mark.parametrize("side", [6.0, 8.0])
def test_model_formula_against_ngspice(tmp_path, section, cap, side):
    (simulated,) = run_mim_deck(tmp_path, section, 1, side, side)
    expected, _ = mim_capacitance(side, side, cap)
    assert simulated == pytest.approx(expected, rel=0.01)


def test_mismatch_sigma_against_ngspice(tmp_path):
    # 400 instances give the sigma to about 3.5%, so a factor of sqrt(2) shows
    values = run_mim_deck(tmp_path, "tt_mm", 400, 6.0, 6.0)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean
    assert mean == pytest.approx(mim_capacitance(6.0, 6.0)[0], rel=0.001)
    assert sigma == pytest.approx(mim_capacitance(6.0, 6.0)[1], rel=0.15)


@pytest.mark.parametrize("args", [(6.0, 6.0, "typical"), (0.0, 6.0), (-6.0, 6.0), ("6", 6.0), (6.0, math.nan), (True, 6.0)])
def test_bad_model_inputs_fail(args):
    with pytest.raises(ValueError):
        mim_capacitance(*args)
