#!/usr/bin/env python3
"""Transmission-gate on-resistance bench: the extracted tgate cells at tt, ss and ff."""

import argparse
import datetime
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cdac import spice
from cdac.measure import MeasureError, read_named, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ron.sp"
CONFIG = "signoff/cdac.toml"
CELLS = ("tgate_n1_p1_l0p15_f1", "tgate_n4_p8_l0p15_f4")
PORTS = ("A", "B", "EN", "ENB", "VDD", "VSS")
CORNERS = {"tt": 27, "ss": -40, "ff": 85}
CASES = ("tg", "tg_vref", "n", "p", "p_vref")
SIGNALS_MV = (0, 300, 600, 900, 1000, 1200)

# below 1 nS a reading is junction and subthreshold leakage, not a channel
OFF_SIEMENS = 1e-9

# VREF switch of bit 7
SIZING_CORNER = "ss"
SIZING_SIGNAL_MV = 1200
TAU_LIMIT = 1.5e-9
BIT7_UNITS = 8
UNIT_CAPACITANCE = {"u6": (75.6e-15, 87.0e-15), "u8": (132.8e-15, 151e-15)}

HEADINGS = {
    "tg": "Gate, well on VDD",
    "tg_vref": "Gate, well on VREF",
    "n": "nfet alone",
    "p": "pfet alone",
    "p_vref": "pfet alone, well on VREF",
}


def names():
    return [f"ron_{case}_{signal}" for case in CASES for signal in SIGNALS_MV]


def library(corner):
    """The combined kit library, as the .lib line of the corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MeasureError(f"the kit library {path} does not exist")
    return f".lib {path} {corner}"


# netlists

def read_netlist(path, cell):
    """The netlist text, and the total nfet and pfet widths in um of cell in it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text()
    try:
        elements = spice.leaves(text, cell)
        ports = tuple(spice.subcircuits(text)[cell.lower()][0])
    except spice.NetlistError as error:
        raise MeasureError(f"{path}: {error}") from None
    if ports != PORTS:
        raise MeasureError(f"{cell} has the ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")

    kinds = {f"{spice.KIT}nfet_01v8": "nfet", f"{spice.KIT}pfet_01v8": "pfet"}
    widths = {"nfet": 0.0, "pfet": 0.0}
    for number, name, _, model, params, _ in elements:
        if model not in kinds:
            continue
        try:
            widths[kinds[model]] += float(params["w"]) * float(params.get("m", params.get("mult", "1")))
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: line {number}: {name} needs a numeric w") from None
    for kind, width in widths.items():
        if width <= 0:
            raise MeasureError(f"{path} holds no {kind}_01v8 in {cell}")
    return text, widths


def extract(cells, to=None):
    """Runs signoff extract on the cells and returns their netlists."""
    if shutil.which("signoff") is None:
        raise MeasureError("signoff is not on PATH")
    command = ["signoff", "extract", CONFIG, *cells]
    if to:
        command += ["--to", str(to)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"signoff extract failed on {' '.join(cells)}:\n{run.stdout}{run.stderr}")
    folder = Path(to) if to else ROOT / "build" / "extracted"
    return {cell: folder / f"{cell}.spice" for cell in cells}


# one corner

def prepare(folder, cell, netlist, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"{library(corner)}\n.temp {CORNERS[corner]}\n")
    wrapper = f"\n.subckt dut {' '.join(PORTS)}\nx1 {' '.join(PORTS)} {cell}\n.ends dut\n"
    (folder / "dut.spice").write_text(netlist + wrapper)
    shutil.copyfile(DECK, folder / "ron.sp")


def simulate(folder):
    """The printed on-resistances of one run folder."""
    return read_named(run_ngspice(folder, "ron.sp"), "ron_", names())


def judge(values, where):
    """Raises on a gate that does not conduct or a reading that runs backwards."""
    for name, ohm in values.items():
        if ohm == 0:
            raise MeasureError(f"{name} is 0 Ohm in {where}")
        conductance = 1 / ohm
        on = abs(conductance) >= OFF_SIEMENS
        if on and conductance < 0:
            raise MeasureError(f"{name} is {ohm:.4g} Ohm in {where}: current runs from B to A")
        if not on and name.startswith("ron_tg"):
            raise MeasureError(f"{name} is {ohm:.4g} Ohm in {where}: the gate does not conduct")


def run_corner(cell, netlist, corner, folder):
    prepare(folder, cell, netlist, corner)
    values = simulate(folder)
    judge(values, folder)
    return values


# VREF switch

def switch_width(ron_ohm, pfet_um, capacitances, tau=TAU_LIMIT):
    """The pfet width that keeps R C of bit 7 under tau, at the largest unit capacitance."""
    if ron_ohm <= 0 or pfet_um <= 0:
        raise MeasureError(f"no switch width from {ron_ohm} Ohm at {pfet_um} um")
    return ron_ohm * pfet_um * BIT7_UNITS * max(capacitances) / tau


def vref_switch(results, cell):
    """Bit 7's VREF pfet width for each unit size and well, from cell at the sizing corner."""
    values = results[cell]["values"][SIZING_CORNER]
    pfet_um = results[cell]["widths"]["pfet"]
    rows = []
    for unit, capacitances in UNIT_CAPACITANCE.items():
        for case, well in (("tg", "VDD"), ("tg_vref", "VREF")):
            ron = values[f"ron_{case}_{SIZING_SIGNAL_MV}"]
            rows.append((unit, well, ron * pfet_um, max(capacitances) * BIT7_UNITS,
                         switch_width(ron, pfet_um, capacitances)))
    return rows


# table

def kilohm(ohm):
    if abs(1 / ohm) < OFF_SIEMENS:
        return "off"
    value = ohm / 1e3
    if value >= 100:
        return f"{value:,.0f}"
    if value >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def simple_table(title, headings, rows):
    columns = list(zip(headings, *rows))
    sizes = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * size for size in sizes)

    def line(cells):
        return "  ".join(cell.ljust(size) for cell, size in zip(cells, sizes)).rstrip()

    body = [rule, line(headings), rule, *(line(row) for row in rows), rule]
    return [f".. table:: {title}", "", *(f"   {text}" for text in body), ""]


def table(results, run, date):
    lines = [
        ".. generated by benches/ron.py, edit the bench and rerun it instead",
        "",
        f"Figures of ``{run}`` on {date}. On-resistance in kOhm between A and B, from",
        "1 mV across the gate at each signal level. \"off\" marks a reading below 1 nS.",
        "",
    ]
    for cell, result in results.items():
        lines += [f"Netlist of ``{cell}``: {result['source']}.", ""]
        headings = ["Corner", "Signal (V)", *(HEADINGS[case] for case in CASES)]
        rows = []
        for corner, temperature in CORNERS.items():
            values = result["values"][corner]
            for signal in SIGNALS_MV:
                rows.append([f"{corner} {temperature} C", f"{signal / 1000:.1f}",
                             *(kilohm(values[f"ron_{case}_{signal}"]) for case in CASES)])
        lines += simple_table(f"{cell}, kOhm", headings, rows)

    sizing = CELLS[1] if CELLS[1] in results else None
    if sizing:
        temperature = CORNERS[SIZING_CORNER]
        lines += [
            f"Bit 7's VREF switch from ``{sizing}`` at {SIZING_CORNER} {temperature} C and "
            f"{SIZING_SIGNAL_MV / 1000:.1f} V, for R C below {TAU_LIMIT * 1e9:g} ns",
            "at the high-cap unit. The pfet width is given, and the nfet keeps the cell's ratio.",
            "",
        ]
        rows = [[unit, well, f"{ohm_um / 1e3:.1f}", f"{capacitance * 1e15:.0f}", f"{width:.1f}"]
                for unit, well, ohm_um, capacitance, width in vref_switch(results, sizing)]
        headings = ["Unit", "pfet well", "R W (kOhm um)", "Bit 7 (fF)", "pfet width (um)"]
        lines += simple_table("VREF switch of bit 7", headings, rows)
    return "\n".join(lines)


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--netlist", type=Path, action="append", default=[],
                        help="use this netlist, named CELL.spice, instead of extracting CELL")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "bench" / "ron")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "tgate_ron_table.rst")
    parser.add_argument("--run", default="benches/ron.py", help="name of the run in the table")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    if args.netlist and args.cells != list(CELLS):
        parser.error("give either cells to extract or --netlist files, not both")

    try:
        if args.netlist:
            sources = {path.stem: (path, f"``{path}``, given with --netlist") for path in args.netlist}
        else:
            sources = {cell: (path, f"``signoff extract {CONFIG} {cell}``")
                       for cell, path in extract(args.cells).items()}
        results = {}
        for cell, (path, source) in sources.items():
            netlist, device_widths = read_netlist(path, cell)
            results[cell] = {"netlist": netlist, "widths": device_widths, "source": source, "values": {}}

        jobs = [(cell, corner) for cell in results for corner in CORNERS]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {job: pool.submit(run_corner, job[0], results[job[0]]["netlist"], job[1],
                                        args.dir / job[0] / job[1])
                       for job in jobs}
            for (cell, corner), future in futures.items():
                results[cell]["values"][corner] = future.result()
    except (OSError, MeasureError) as error:
        print(f"ron bench failed: {error}", file=sys.stderr)
        return 1

    text = table(results, args.run, datetime.date.today().isoformat())
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
