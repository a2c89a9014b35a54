#!/usr/bin/env python3
"""Model bench: the charge model against ngspice on ideal capacitors, every code."""

import argparse
import os
import sys
from fractions import Fraction
from pathlib import Path

from cdac import model, plan, spice, vxx
from cdac.measure import MeasureError, model_error, read_printed, run_ngspice
from tiles import mim_capacitance

CASES = {
    "alpha_0": {},
    "alpha_0p5": {"alpha": 0.5},
    "cs_plus_5pct": {"cs_error": 0.05},
    "alpha_0p1_beta_0p2_bit1_minus_2pct": {"alpha": 0.1, "beta": 0.2, "errors": {1: -0.02}},
}



def planned_array(unit="u6"):
    """The plan's array in F, for runs without a netlist of the block."""
    side = plan.unit_size(unit)
    return plan.block_array(cu=Fraction(mim_capacitance(side, side)[0]))


def deck(name, array, vref):
    """Every code of the array at once, each on its own copy started from no charge."""
    bits = array.bits
    plates = " ".join(f"b{bit}" for bit in range(bits))
    low = len(array.lsb)
    lines = [
        f"* model bench {name}: ideal split array, {2 ** bits} codes",
        f".subckt split {plates} top mid",
    ]
    for bit, value in enumerate(array.lsb):
        lines.append(f"c{bit} mid b{bit} {float(value):.15e}")
    for bit, value in enumerate(array.msb):
        lines.append(f"c{low + bit} top b{low + bit} {float(value):.15e}")
    lines.append(f"cs mid top {float(array.cs):.15e}")
    if array.cp_mid:
        lines.append(f"cpmid mid 0 {float(array.cp_mid):.15e}")
    if array.cp_top:
        lines.append(f"cptop top 0 {float(array.cp_top):.15e}")
    lines += [".ends split", "", f"vref ref 0 pwl(0 0 1n {vref:g})"]

    width = len(str(2 ** bits - 1))
    for code in array.codes:
        nodes = " ".join("ref" if code >> bit & 1 else "0" for bit in range(bits))
        lines.append(f"x{code:0{width}d} {nodes} t{code:0{width}d} m{code:0{width}d} split")

    lines += ["", ".control", "tran 10p 2n uic", "let last = length(time) - 1"]
    for code in array.codes:
        lines.append(f"let vxx{code:0{width}d} = v(t{code:0{width}d})[last]")
        lines.append(f"print vxx{code:0{width}d}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, array, vref, folder):
    """ngspice's V(TOP) for every code; raises when the run fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck(name, array, vref))
    return read_printed(run_ngspice(folder, f"{name}.sp"), "vxx", 2 ** array.bits)


def modelled(array, vref):
    return [float(value) for value in model.transfer(array, vref)]


def linearity(array, simulated, vref):
    """The vxx bench's figures of a simulated transfer on the vxx codes, the general formula
    taking alpha and Cs/C from the array."""
    if (len(array.lsb), len(array.msb)) != (vxx.SPLIT, vxx.BITS - vxx.SPLIT):
        return f"no vxx figures, which need {vxx.SPLIT} bits on each side"
    unit = float(array.lsb[0])
    volts = {code: simulated[code] for code in vxx.DECKS["vxx"][0]}
    steps = tuple(simulated[2 ** bit] - simulated[0] for bit in range(array.bits))
    netlist = vxx.Netlist(float(array.cp_mid), unit, unit, float(array.cs), steps)
    result = vxx.figures(volts, vref, netlist)
    (inl_code, inl), (dnl_code, dnl) = result.measured.worst_inl, result.measured.worst_dnl
    error_code, error = vxx.prediction_error(result.measured, result.predicted()["general"])
    return (f"vxx codes, INL {inl:+.5f} LSB at code {inl_code}, DNL {dnl:+.5f} LSB at step {dnl_code}, "
            f"general formula off by {error:+.5f} LSB at code {error_code}, "
            f"corrected INL {result.corrected.worst_inl[1]:+.5f} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/bench/model")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "1.2")))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="read the array's groups from this netlist; the plan's array without one")
    parser.add_argument("--cell", default="cdac8")
    args = parser.parse_args(argv)

    worst = 0.0
    try:
        if args.netlist:
            base = spice.split_array(Path(args.netlist).read_text(), args.cell)
            print(f"array of {args.cell} read from {args.netlist}")
        else:
            base = planned_array()
            print("array of the sizing plan, u6 units")
        for name, case in CASES.items():
            array = model.perturbed(base, **case)
            simulated = simulate(name, array, args.vref, args.dir)
            error, code = model_error(modelled(array, args.vref), simulated)
            print(f"{name}: largest error {error:.3e} at code {code}")
            print(f"{name}: {linearity(array, simulated, args.vref)}")
            worst = max(worst, error)
    except (OSError, MeasureError, model.ModelError, spice.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"max_rel_error = {worst:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
