"""Boot bench of the bootstrap driver: the deck writer and the figures of a run."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import plan
from .measure import MeasureError
from .schematics import FET, MIM
from .settle import column, read_trace, value_at
from .vxx import RELTOL, check_timing

LEVELS = (0.9, 0.95, 1.0, 1.05, 1.1)
STARTS = (0.0, 1.2)
# full-scale steps, printed beside the row's cases; 1.2 V to 0 V is the reset nfet's
# worst case, where every plate falls from VREF while TOP is held at VCM
FULL_STEPS = ((0.0, 1.2), (1.2, 0.0))
VCM = 0.6
# TOP's wiring and the comparator's input, in units
TOP_EXTRA = 0.3
TRACE = "boot.txt"
BITS = (7, 6, 5, 4)
PS = 1e-12
# SAMP below this share of VDD counts as low
LOW_SHARE = 0.01


@dataclass(frozen=True)
class Timing:
    """Times in ps. SAMP is low for low between samples and high for sample; VIN moves
    half way through each low phase. The start-up cases ramp their supply over ramp,
    hold SAMP high for settle more, and let it fall for each of pulses; the hold case
    keeps SAMP high for hold, with VIN stepped step before its end."""

    edge: int = 100
    low: int = 20000
    sample: int = 100000
    vin_edge: int = 1000
    ramp: int = 1000000
    settle: int = 100000
    pulses: tuple = (10000, 2000)
    hold: int = 10000000
    step: int = 100000
    # the stress window reaches this far past each fall of SAMP
    after: int = 10000

    def __post_init__(self):
        check_timing(self, ("low", "sample", "pulses"))
        if len(set(self.pulses)) != len(self.pulses) or any(pulse % 1000 for pulse in self.pulses):
            raise ValueError(f"the start-up pulses must be distinct whole ns, not {self.pulses!r}")
        if min(self.low, self.sample) <= 2 * self.vin_edge or not self.vin_edge < self.step < self.hold:
            raise ValueError("each phase must be longer than its edges, and the hold's step longer than "
                             "VIN's edge and shorter than the hold")


def sampling_cases():
    """(from, to) of every sample of the main run, in order: each row's case after its start value."""
    cases = [(start, level) for start in STARTS for level in LEVELS]
    return cases + list(FULL_STEPS)


def pwl(points):
    return "pwl(" + " ".join(f"{time}p {value}" for time, value in points) + ")"


def main_waves(timing=Timing()):
    """SAMP and VIN of the main run, every sample's (from, to, VIN, read time) and the run's end."""
    samp, vin, samples = [(0, 0)], [(0, 0.0)], []
    time = timing.low
    level = 0.0
    for start, target in sampling_cases():
        for value in (start, target):
            if value != level:
                middle = time - timing.low // 2
                vin += [(middle, level), (middle + timing.vin_edge, value)]
                level = value
            samp += [(time, 0), (time + timing.edge, "{vdd}")]
            time += timing.edge + timing.sample
            samp += [(time, "{vdd}"), (time + timing.edge, 0)]
            samples.append((start, target, value, time))
            time += timing.edge + timing.low
    return samp, vin, samples, time


def startup_waves(pulse, timing=Timing()):
    """Supply and SAMP of a start-up case, and its read time."""
    top = timing.ramp + timing.settle
    supply = [(0, 0), (timing.ramp, "{vdd}")]
    samp = [(0, 0), (timing.ramp, "{vdd}"), (top, "{vdd}"), (top + timing.edge, 0),
            (top + pulse, 0), (top + pulse + timing.edge, "{vdd}")]
    return supply, samp, top + pulse + timing.edge + timing.sample


def hold_waves(timing=Timing()):
    """SAMP and VIN of the hold case, and its read time."""
    rise = timing.low
    end = rise + timing.edge + timing.hold
    samp = [(0, 0), (rise, 0), (rise + timing.edge, "{vdd}")]
    vin = [(0, 1.2), (end - timing.step, 1.2), (end - timing.step + timing.vin_edge, 1.1)]
    return samp, vin, end


def load_lines(unit, prefix, sampx, vin, rst, vss="0"):
    """The block's bits 7 to 4 on SAMPX: each bit's VIN nfets on its plate, its units to
    TOP, Cs to MID with the LSB side's 15 units on VSS, 0.3 Cu more on TOP, and the
    reset nfets of TOP and MID to VCM."""
    side = plan.unit_size(unit)
    finger = plan.SWITCH_FINGERS[unit]["vin_n"]
    l = plan.SWITCH_L
    top, mid = f"{prefix}top", f"{prefix}mid"
    lines = []
    for bit in BITS:
        plate = f"{prefix}b{bit}"
        for number in range(1, plan.bit_units(bit) + 1):
            lines.append(f"x{prefix}n{bit}_{number} {plate} {sampx} {vin} {vss} {FET['nfet']} W={finger:g} L={l:g}")
            lines.append(f"x{prefix}c{bit}_{number} {top} {plate} {MIM} W={side:g} L={side:g}")
    lines.append(f"x{prefix}cs {mid} {top} {MIM} W={side:g} L={side:g}")
    for number in range(1, sum(plan.LSB_UNITS) + 1):
        lines.append(f"x{prefix}cl{number} {mid} {vss} {MIM} W={side:g} L={side:g}")
    lines.append(f"c{prefix}top {top} {vss} {{{TOP_EXTRA:g} * cu}}")

    w_top, w_mid = plan.RESET[unit]
    finger_reset = w_mid / 2
    for number in range(1, round(w_top / finger_reset) + 1):
        lines.append(f"x{prefix}rt{number} {top} {rst} vcm {vss} {FET['nfet']} W={finger_reset:g} L={l:g}")
    for number in (1, 2):
        lines.append(f"x{prefix}rm{number} {mid} {rst} vcm {vss} {FET['nfet']} W={finger_reset:g} L={l:g}")
    return lines


# nets of the main run that the stress figure reads, by the driver's port
PORT_NETS = {"VDD": "vdd", "VSS": None, "VIN": "vin", "SAMP": "samp", "SAMPX": "sampx"}
DRIVER = "xa"


def driver_net(net):
    """The main run's trace name of a net of the driver; None for ground."""
    if net in PORT_NETS:
        name = PORT_NETS[net]
        return None if name is None else f"v({name})"
    return f"v({DRIVER}.{net.lower()})"


def stress_devices():
    """Every device whose terminal pairs the stress figure reads: (name, model kind, drain,
    gate, source), each net a trace name or None for ground."""
    devices = [(name, kind, *(driver_net(net) for net in (drain, gate, source)))
               for name, (kind, w, l, drain, gate, source, body) in plan.BOOT_DEVICES.items()]
    for bit in BITS:
        devices.append((f"vin_n{bit}", "nfet", f"v(ab{bit})", "v(sampx)", "v(vin)"))
    devices.append(("reset_top", "nfet", "v(atop)", "v(rst)", "v(vcm)"))
    devices.append(("reset_mid", "nfet", "v(amid)", "v(rst)", "v(vcm)"))
    return devices


def traced():
    names = ["v(samp)", "v(vin)"]
    for _, _, *nets in stress_devices():
        names += [net for net in nets if net and net not in names]
    return names


def deck(unit, timing=Timing(), reltol=RELTOL):
    cell = plan.boot_name(unit)
    side = plan.unit_size(unit)
    samp, vin, _, main_end = main_waves(timing)
    hold_samp, hold_vin, hold_end = hold_waves(timing)
    lines = [
        f"{cell} boot bench with the block's bits 7 to 4 as its load, generated by cdac/boot.py",
        "",
        f".option reltol={reltol:g}",
        f".param cu = {{{side + 0.15:g} * {side + 0.15:g} * 2f}}",
        "",
        "vdd vdd 0 {vdd}",
        f"vcm vcm 0 {VCM:g}",
        "vrst rst 0 {vdd}",
        "",
        "* main run: every sampling case, from SAMP's first rise",
        f"xa vdd 0 vin samp sampx {cell}",
        f"vsamp samp 0 {pwl(samp)}",
        f"vvin vin 0 {pwl(vin)}",
        *load_lines(unit, "a", "sampx", "vin", "rst"),
    ]
    for index, pulse in enumerate(timing.pulses):
        supply, pulse_samp, _ = startup_waves(pulse, timing)
        name = f"s{index}"
        lines += [
            "",
            f"* start-up, SAMP and RST high through the supply's ramp, then low for {pulse / 1000:g} ns",
            f"v{name}dd {name}dd 0 {pwl(supply)}",
            f"v{name}samp {name}samp 0 {pwl(pulse_samp)}",
            f"v{name}rst {name}rst 0 {pwl(supply)}",
            f"v{name}vin {name}vin 0 1.0",
            f"x{name} {name}dd 0 {name}vin {name}samp {name}sampx {cell}",
            *load_lines(unit, name, f"{name}sampx", f"{name}vin", f"{name}rst"),
        ]
    lines += [
        "",
        f"* hold: SAMP high for {timing.hold / 1e6:g} us, VIN stepped in its last {timing.step / 1000:g} ns",
        f"vhsamp hsamp 0 {pwl(hold_samp)}",
        f"vhvin hvin 0 {pwl(hold_vin)}",
        f"xh vdd 0 hvin hsamp hsampx {cell}",
        *load_lines(unit, "h", "hsampx", "hvin", "rst"),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {max(main_end, hold_end, *(startup_waves(p, timing)[2] for p in timing.pulses)) + 1000}p "
        f"0 {timing.edge * 20}p",
        f"wrdata {TRACE} {' '.join(traced())} "
        + " ".join(f"v(s{index}vin) v(s{index}dd) " + " ".join(f"v(s{index}b{bit})" for bit in BITS)
                   for index in range(len(timing.pulses)))
        + " v(hvin) " + " ".join(f"v(hb{bit})" for bit in BITS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures of one run


def plate_error(trace, prefix, vin, at, lsb):
    """Largest |V(plate) - V(VIN)| of bits 7 to 4 at a time, in LSB."""
    target = value_at(trace, vin, at)
    return max(abs(value_at(trace, f"v({prefix}b{bit})", at) - target) for bit in BITS) / lsb


def boot_errors(trace, vref, timing=Timing()):
    """The plate error of every case of the main run, {(from, to): LSB}."""
    lsb = vref / 255
    _, _, samples, _ = main_waves(timing)
    return {(start, target): plate_error(trace, "a", "v(vin)", at * PS, lsb)
            for start, target, value, at in samples[1::2]}


def boost_ratios(trace, vdd, timing=Timing()):
    """(V(SAMPX) - V(VIN))/VDD at the end of the first sample at VIN = 0 and at 1.2 V."""
    _, _, samples, _ = main_waves(timing)
    ratios = {}
    for _, _, value, at in samples:
        if value in STARTS and value not in ratios:
            ratios[value] = (value_at(trace, "v(sampx)", at * PS) - value_at(trace, "v(vin)", at * PS)) / vdd
    return ratios


def stress_windows(trace, vdd, after):
    """(start, end) of every span from SAMP's rise to after seconds past its fall.

    A span opens at the last sample of SAMP at VSS before it crosses VDD/2, and the
    fall counts from the first sample back at VSS, so neither edge is cut short.
    """
    time, samp = trace["time"], column(trace, "v(samp)")
    high = samp > vdd / 2
    low = np.flatnonzero(samp <= LOW_SHARE * vdd)
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = [index + 1 for index in edges if high[index + 1]]
    falls = [index + 1 for index in edges if not high[index + 1]]
    if not rises or len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"SAMP rises {len(rises)} and falls {len(falls)} times, not in pairs")
    windows = []
    for rise, fall in zip(rises, falls):
        before, after_fall = low[low < rise], low[low >= fall]
        start = time[before[-1]] if len(before) else time[0]
        if not len(after_fall):
            raise MeasureError(f"SAMP never returns to VSS after its fall at {time[fall] * 1e9:.3f} ns")
        windows.append((start, time[after_fall[0]] + after))
    return windows


def stress(trace, devices, windows):
    """The largest |Vgs|, |Vgd| or |Vds| over the windows, per device: {name: (volts, pair, time)}."""
    if not devices:
        raise MeasureError("no device to read")
    time = trace["time"]
    inside = np.zeros(len(time), dtype=bool)
    for start, end in windows:
        inside |= (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError("no sample lies inside the stress windows")

    def volts(net):
        return np.zeros(len(time)) if net is None else column(trace, net)

    peaks = {}
    for name, _, drain, gate, source in devices:
        d, g, s = volts(drain), volts(gate), volts(source)
        pairs = {"gs": g - s, "gd": g - d, "ds": d - s}
        best = None
        for pair, values in pairs.items():
            magnitude = np.where(inside, np.abs(values), -1.0)
            index = int(np.argmax(magnitude))
            if best is None or magnitude[index] > best[0]:
                best = (float(magnitude[index]), pair, float(time[index]))
        peaks[name] = best
    return peaks


def worst(peaks, kinds, devices):
    """The device of the largest peak among the kinds given: (name, volts, pair, time)."""
    chosen = [name for name, kind, *_ in devices if kind in kinds]
    if not chosen:
        raise MeasureError(f"no device of {', '.join(kinds)}")
    name = max(chosen, key=lambda key: peaks[key][0])
    return (name, *peaks[name])


def startup_errors(trace, vref, timing=Timing()):
    lsb = vref / 255
    errors = {}
    for index, pulse in enumerate(timing.pulses):
        _, _, at = startup_waves(pulse, timing)
        errors[pulse] = plate_error(trace, f"s{index}", f"v(s{index}vin)", at * PS, lsb)
    return errors


def hold_error(trace, vref, timing=Timing()):
    _, _, at = hold_waves(timing)
    return plate_error(trace, "h", "v(hvin)", at * PS, vref / 255)


def figures(folder, vdd, vref, timing=Timing()):
    """The bench's figures, and lines that name the stress peaks and every case."""
    trace = read_trace(Path(folder) / TRACE)
    reads = boot_errors(trace, vref, timing)
    devices = stress_devices()
    peaks = stress(trace, devices, stress_windows(trace, vdd, timing.after * PS))
    thin = worst(peaks, ("nfet", "pfet"), devices)
    thick = worst(peaks, ("nfet_g5v0d10v5",), devices)
    ratios = boost_ratios(trace, vdd, timing)
    startup = startup_errors(trace, vref, timing)
    found = {
        "boot_error_lsb": max(error for case, error in reads.items() if case not in FULL_STEPS),
        "boot_error_full_lsb": max(reads[case] for case in FULL_STEPS),
        "boost_ratio_0v": ratios[0.0],
        "boost_ratio_1v2": ratios[1.2],
        "stress_v": thin[1],
        "stress_thick_v": thick[1],
        "startup_error_lsb": startup[timing.pulses[0]],
        "hold_error_lsb": hold_error(trace, vref, timing),
    }
    for pulse in timing.pulses[1:]:
        found[f"startup_error_{pulse // 1000}ns_lsb"] = startup[pulse]
    notes = [f"stress peak {name} v{pair} at {at * 1e9:.2f} ns" for name, _, pair, at in (thin, thick)]
    notes += [f"device {name} v{pair} {volts:.4f} V at {at * 1e9:.2f} ns" for name, (volts, pair, at) in peaks.items()]
    notes += [f"case {start:g} V to {level:g} V: {error:.4f} LSB" for (start, level), error in reads.items()]
    return found, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the boot bench's deck of each unit size.")
    parser.add_argument("--out", type=Path, default=Path("benches"))
    args = parser.parse_args(argv)
    for unit in plan.UNITS:
        (args.out / f"boot_{unit}.sp").write_text(deck(unit))


if __name__ == "__main__":
    main()
