import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from cdac import plan
from cdac.boot import BITS
from cdac.measure import SPICEINIT, read_named
from tiles import mim_capacitance

from conftest import signoff_sim

VDD = 1.8
# The boost ratio by hand, from the charge that UP and SAMPX hold before and after
# SAMP rises, against the boot bench on the extracted driver at tt 27 C. The hand
# figure leaves out XMC's drain and the junctions of XMV and XMX, and takes P to VIN
# and CAS to stand still, about 2 fF in all, so it reads up to 1% high; 3% still
# catches a capacitor of half its size or a load of twice its width.
TOLERANCE = 0.03

# Before and after: each net's voltage, VIN given, while the driver's nets go from
# UP at VDD and SAMPX at VSS to both at V
def far_levels(vin):
    return {"VSS": (0, 0), "VDD": (VDD, VDD), "VIN": (vin, vin), "SAMP": (0, VDD), "sampb": (VDD, 0),
            "sampd": (0, VDD), "sampbd": (VDD, 0), "lp": (0, vin), "p": (VDD, vin), "cas": (0, 0)}


BOOSTED = {"up": VDD, "SAMPX": 0.0}


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name} in the run's cells"
    return match.group(0).splitlines()


def wiring(lines):
    """(boosted net, far net, F) of every extracted capacitor on UP or SAMPX but between them."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].startswith("C"):
            continue
        first, second, value = fields[1], fields[2], float(fields[3])
        if first in BOOSTED and second in BOOSTED:
            continue
        if first in BOOSTED or second in BOOSTED:
            boosted, far = (first, second) if first in BOOSTED else (second, first)
            found.append((boosted, far, value))
    return found


def boot_capacitor(lines):
    for line in lines:
        fields = line.split()
        if fields and "cap_mim_m3_1" in line and fields[1:3] == ["up", "lp"]:
            size = dict(field.split("=") for field in fields[4:])
            return mim_capacitance(float(size["w"]), float(size["l"]))[0]
    raise AssertionError("no MIM from up to lp in the extracted driver")


def gate_charge(folder, unit, vin):
    """Charge into SAMPX's gates as it rises from 0 to 3 V with their channels at VIN: the
    VIN nfets, XMI and XMV. Returns (volts, coulombs)."""
    finger = plan.SWITCH_FINGERS[unit]["vin_n"]
    units = sum(plan.bit_units(bit) for bit in BITS)
    load = [f"xn{number} d g d 0 sky130_fd_pr__nfet_01v8 W={finger:g} L={plan.SWITCH_L:g}"
            for number in range(1, units + 1)]
    deck = [
        "gate charge of SAMPX's load",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        *load,
        "xmi d g d 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15",
        "xmv vdd g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5",
        f"vdd vdd 0 {VDD}",
        f"vd d 0 {vin}",
        "vg g 0 pwl(0 0 30n 3)",
        ".control",
        "tran 0.01n 30n",
        "let q = integ(-i(vg))",
        "wrdata charge.txt v(g) q",
        ".endc",
        ".end",
    ]
    (folder / "charge.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(folder / "charge.txt")
    return table[:, 1], table[:, 3]


def by_hand(boot, caps, charge, vin):
    """V(SAMPX) - VIN over VDD where UP and SAMPX together end with the charge they began with."""
    levels = far_levels(vin)
    volts, coulombs = charge

    def change(level):
        total = boot * ((level - vin) - VDD)
        for boosted, far, value in caps:
            before, after = levels[far]
            total += value * ((level - after) - (BOOSTED[boosted] - before))
        return total + np.interp(level, volts, coulombs)

    low, high = vin, vin + VDD
    assert change(low) < 0 < change(high)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if change(middle) < 0 else (low, middle)
    return (low - vin) / VDD


@pytest.fixture(scope="module", params=sorted(plan.UNITS))
def extracted_run(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    unit = request.param
    folder = tmp_path_factory.mktemp(f"boot_hand_{unit}")
    run = signoff_sim("boot", ["tt_27"], folder / "out", unit, schematic=False)["tt_27"]
    assert (run / "post.log").is_file(), f"no boot run on the extracted {unit} driver"
    return unit, folder, run


@pytest.mark.parametrize("vin, figure", [(0.0, "boost_ratio_0v"), (1.2, "boost_ratio_1v2")])
def test_boost_against_the_charge_by_hand(extracted_run, vin, figure):
    unit, folder, run = extracted_run
    simulated = read_named((run / "post.log").read_text(), figure, [figure])[figure]
    lines = subcircuit((run / "cells.spice").read_text(), plan.boot_name(unit))
    caps = wiring(lines)
    assert {far for _, far, _ in caps} <= set(far_levels(vin)), "a capacitor on UP or SAMPX to a net of no level"
    hand = by_hand(boot_capacitor(lines), caps, gate_charge(folder, unit, vin), vin)
    print(f"{unit} VIN = {vin} V: boost {simulated:.4f} simulated, {hand:.4f} by hand")
    assert hand == pytest.approx(simulated, rel=TOLERANCE)
