import os

import numpy as np
import pytest

from cdac import coupling, plan
from cdac.boot import BITS
from cdac.measure import read_named, run_ngspice
from cdac.schematics import FET

from conftest import signoff_sim

VDD = 1.8
# The boost ratio by hand, from the charge that UP and SAMPX hold before and after
# SAMP rises, against the boot bench on the extracted driver at tt 27 C. The hand
# figure leaves out XMC's drain and the junctions of XMV and XMX, takes XMV's channel
# to stand at VDD, P to follow VIN and CAS to stand still, and reads within 1.2% of
# the bench either way; 3% still catches a capacitor of half its size or a load of
# twice its width.
TOLERANCE = 0.03


def far_levels(vin):
    """Each net's voltage before and after, while UP goes from VDD and SAMPX from VSS to V."""
    return {"VSS": (0, 0), "VDD": (VDD, VDD), "VIN": (vin, vin), "SAMP": (0, VDD), "SAMPB": (VDD, 0),
            "SAMPD": (0, VDD), "SAMPBD": (VDD, 0), "LP": (0, vin), "P": (VDD, vin), "CAS": (0, 0)}


BOOSTED = {"UP": VDD, "SAMPX": 0.0}


def driver_capacitance(text, unit):
    """C_boot, and (boosted net, far net, F) of every extracted capacitor on UP or SAMPX
    but the one between them."""
    units, couplings = coupling.read(text, plan.boot_name(unit))
    boot = [value for capm, met3, value in units if (capm, met3) == ("UP", "LP")]
    assert len(boot) == 1, f"{len(boot)} MIMs from UP to LP in the extracted driver"
    caps = []
    for pair, value in couplings.items():
        boosted = pair & set(BOOSTED)
        if len(boosted) == 1:
            (near,), (far,) = boosted, pair - boosted
            caps.append((near, far, value))
    return boot[0], caps


def gate_line(name, device, nets):
    """The plan's device of that name with its gate on SAMPX's node g."""
    kind, w, l, *_ = plan.BOOT_DEVICES[device]
    return f"{name} {nets} {FET[kind]} W={w:g} L={l:g}"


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
        gate_line("xmi", "XMI", "d g d 0"),
        gate_line("xmv", "XMV", "vdd g vdd vdd"),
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
    run_ngspice(folder, "charge.sp")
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
    unit = request.param
    folder = tmp_path_factory.mktemp(f"boot_hand_{unit}")
    run = signoff_sim("boot", ["tt_27"], folder / "out", unit, schematic=False)["tt_27"]
    assert (run / "post.log").is_file(), f"no boot run on the extracted {unit} driver"
    return unit, folder, run


@pytest.mark.parametrize("vin, figure", [(0.0, "boost_ratio_0v"), (1.2, "boost_ratio_1v2")])
def test_boost_against_the_charge_by_hand(extracted_run, vin, figure):
    unit, folder, run = extracted_run
    simulated = read_named((run / "post.log").read_text(), figure, [figure])[figure]
    boot, caps = driver_capacitance((run / "cells.spice").read_text(), unit)
    assert {far for _, far, _ in caps} <= set(far_levels(vin)), "a capacitor on UP or SAMPX to a net of no level"
    hand = by_hand(boot, caps, gate_charge(folder, unit, vin), vin)
    print(f"{unit} VIN = {vin} V: boost {simulated:.4f} simulated, {hand:.4f} by hand")
    assert hand == pytest.approx(simulated, rel=TOLERANCE)
