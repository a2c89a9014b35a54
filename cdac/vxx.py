"""V_xx benches of the block: the deck writer and the figures of a run."""

import argparse
from collections import Counter
from dataclasses import dataclass, fields
from pathlib import Path

from . import codes, coupling, parasitics, spice
from .codes import BITS, SPLIT, VXX_ENDS, code_set
from .measure import MeasureError, read_named

# ngspice's tolerance on the floating nodes; the default 1e-3 drifts by about 0.02 LSB
RELTOL = 1e-5


def check_timing(timing, phases):
    """Every time of a timing dataclass a whole number of ps above 0, and each of
    phases longer than one edge. A field may hold a tuple of times, which must not be
    empty, and each of them is checked."""
    times = {}
    for field in fields(timing):
        value = getattr(timing, field.name)
        values = value if isinstance(value, tuple) else (value,)
        if not values or any(isinstance(time, bool) or not isinstance(time, int) or time <= 0 for time in values):
            raise ValueError(f"{field.name} must be a whole number of ps above 0, or a tuple of them, "
                             f"not {value!r}")
        times[field.name] = values
    if min(min(times[phase]) for phase in phases) <= timing.edge:
        raise ValueError("each phase must be longer than one edge")


@dataclass(frozen=True)
class Timing:
    """Times of one code's transient, in ps. The operating point at its start is the
    code's reset: RST and every DN high, every DP low, TOP and MID at VCM."""

    edge: int = 100
    # RST falls
    release: int = 100
    # the code's DN fall
    break_: int = 1000
    # break-before-make gap of the driving logic, before the code's DP rise
    gap: int = 2000
    # from the DP rise to the reading of V(TOP)
    read: int = 20000
    # largest time step
    step: int = 1000

    def __post_init__(self):
        check_timing(self, ("break_", "gap"))

    @property
    def dn_fall(self):
        return self.release + self.edge + self.break_

    @property
    def dp_rise(self):
        return self.dn_fall + self.edge + self.gap

    @property
    def stop(self):
        return self.dp_rise + self.edge + self.read


def check_codes(chosen):
    chosen = list(chosen)
    if not chosen or len(set(chosen)) != len(chosen):
        raise ValueError("give each code once, at least one")
    for code in chosen:
        codes.whole("a code", code, 0, 2 ** BITS - 1)
    return chosen


def deck(chosen, title, timing=Timing(), reltol=RELTOL):
    """One transient per code. Each bit's DP and DN follow two shared ramps through a
    controlled source whose gain is the bit, so a code changes gains and no edge time."""
    chosen = check_codes(chosen)
    edge = timing.edge
    lines = [
        title,
        "",
        f".option reltol={reltol:g}",
        "",
        "xdut vdd 0 vref vin vcm top rst samp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0",
        "+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac8",
        "",
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vref}",
        "vin vin 0 0",
        "vcm vcm 0 0",
        "vsamp samp 0 0",
        f"vrst rst 0 pwl(0 {{vdd}} {timing.release}p {{vdd}} {timing.release + edge}p 0)",
        "",
        "* ramps of the code's DN fall and DP rise",
        f"vbreak break 0 pwl(0 0 {timing.dn_fall}p 0 {timing.dn_fall + edge}p {{vdd}})",
        f"vmake make 0 pwl(0 0 {timing.dp_rise}p 0 {timing.dp_rise + edge}p {{vdd}})",
        "",
        "* gain 1 on a bit that is set, 0 otherwise",
    ]
    for bit in range(BITS):
        lines += [f"edp{bit} dp{bit} 0 make 0 0", f"edn{bit} dn{bit} vdd break 0 0"]

    lines += ["", ".control"]
    state = 0
    for code in chosen:
        lines.append(f"* code {code}")
        for bit in range(BITS):
            level = code >> bit & 1
            if level != state >> bit & 1:
                lines += [f"alter @edp{bit}[gain] = {level}", f"alter @edn{bit}[gain] = {-level}"]
        state = code
        lines += [f"tran {timing.step}p {timing.stop}p 0 {timing.step}p",
                  f"meas tran vtop{code:03d} find v(top) at={timing.stop}p",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# figures of a run

FULL = 2 ** BITS - 1
# units on the MSB side
MSB_UNITS = 2 ** (BITS - SPLIT) - 1
PREFIX = "vtop"
LSB_BITS = tuple(f"B{bit}" for bit in range(SPLIT))
BIT_NETS = {f"B{bit}": bit for bit in range(BITS)}


def printed_name(code):
    return f"{PREFIX}{code:03d}"


def read_volts(log, chosen):
    """V(TOP) of each code, as the deck's measures print it; a missing, doubled or
    unreadable code raises."""
    names = [printed_name(code) for code in check_codes(chosen)]
    values = read_named(log, PREFIX, names)
    return {code: values[printed_name(code)] for code in chosen}


def ends(volts):
    for code in (0, 1, FULL):
        if code not in volts:
            raise MeasureError(f"code {code} is not measured")
    step = volts[1] - volts[0]
    if step <= 0:
        raise MeasureError(f"code 1 lies {step:.3e} V from code 0, so no alpha can be read")
    return step


def endpoint_alpha(volts):
    """Alpha from the end points, ((V_255 - V_0)/(V_1 - V_0) - 255)/15, which cancels
    TOP's own capacitance and the reset offset."""
    step = ends(volts)
    return ((volts[FULL] - volts[0]) / step - FULL) / MSB_UNITS


def v01_alpha(volts, vref):
    """Alpha as section 4.4 reads it, from code 1 alone with Cs/C = 1. It also counts
    TOP's own capacitance."""
    step = ends(volts)
    return (vref / step - FULL) / (MSB_UNITS + 1)


def general(code, alpha, cs_ratio=1.0):
    """V_xx/Vref of the binary split array with Cp = alpha C on MID and Cs = cs_ratio C,
    from the two charge equations. At cs_ratio 1 this is Eq. 22,
    (xx + floor(xx/16) alpha)/(255 + 16 alpha). Eq. 22 itself holds only there: with
    Cs/C in its numerator and denominator it would scale alpha alone."""
    side = 2 ** SPLIT - 1
    on_top, on_mid = code >> SPLIT, code & side
    mid_total = side + alpha + cs_ratio
    return ((on_top * mid_total + cs_ratio * on_mid)
            / ((MSB_UNITS + cs_ratio) * mid_total - cs_ratio ** 2))


def corrected(volts, alpha):
    """Each measured V_xx mapped through Eq. 22 with alpha, the factor Y of section 6.
    The factor acts on V_xx - V_0, because the reset leaves an offset on TOP."""
    base = volts[0]
    return {code: base + (value - base) * (code / (FULL * general(code, alpha)) if code else 0)
            for code, value in volts.items()}


def prediction_error(measured, predicted):
    """(code, measured less predicted INL) of the largest difference over the carry codes."""
    carries = [code for code in codes.carry_codes() if code in measured.inl]
    if not carries:
        raise MeasureError("no carry code is measured")
    return codes.worst({code: measured.inl[code] - predicted.inl[code] for code in carries})


@dataclass(frozen=True)
class Netlist:
    """What the prediction reads from the run's netlist: Cp on the LSB-side node, the
    unit Cu at the corner, the LSB-side unit C with its couplings, Cs with the extra
    MID-to-TOP capacitance, and TOP's step per volt on each bit's plates (bit 0 first)
    from every extracted capacitance of the array's nets."""

    cp: float
    cu: float
    c: float
    cs: float
    weights: tuple

    @property
    def alpha(self):
        return self.cp / self.c

    @property
    def cs_ratio(self):
        return self.cs / self.c

    def model(self, code):
        return sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)


def lsb_node(text, cell):
    """The net on which the bit 0 to 3 units have their top plates."""
    nets = {capm for capm, met3, _, _ in spice.mim_devices(text, cell) if met3 in LSB_BITS}
    if len(nets) != 1:
        raise MeasureError(f"the bit 0 to 3 units of {cell} have their top plates on "
                           f"{len(nets)} nets ({', '.join(sorted(nets))}), not one")
    return nets.pop()


def unit_counts(text, cell, node):
    """Units of each bit and of Cs as the netlist holds them."""
    devices = spice.mim_devices(text, cell)
    counts = Counter(met3 for capm, met3, _, _ in devices if capm in (node, parasitics.TOP))
    return {"lsb_units": tuple(counts[f"B{bit}"] for bit in range(SPLIT)),
            "msb_units": tuple(counts[f"B{bit}"] for bit in range(SPLIT, BITS)),
            "cs_units": sum(1 for capm, met3, _, _ in devices if (capm, met3) == (node, parasitics.TOP))}


def read_netlist(netlist, header, folder, cell, cap, vdd, vref):
    """The Netlist of the run, or None where the bit 0 to 3 units sit on TOP itself
    (MID merged into TOP), which leaves no split capacitor to predict with."""
    text = Path(netlist).read_text()
    node = lsb_node(text, cell)
    if node == parasitics.TOP:
        return None
    figures = parasitics.measure(netlist, header, folder, cell, cap, vdd, vref, BIT_NETS, node,
                                 **unit_counts(text, cell, node))
    report = figures.block.report
    lsb = report.bits[:SPLIT]
    c = sum(bit.capacitance + bit.to_mid for bit in lsb) / sum(bit.units for bit in lsb)
    weights = coupling.weights(report.bits, report.cs, report.cs_extra,
                               figures.held(parasitics.TOP), figures.held(parasitics.MID))
    return Netlist(figures.cp, figures.block.cu, c, report.cs + report.cs_extra, tuple(weights))


def run_header(deck_text):
    """The corner's part of the deck that signoff ran, ahead of its netlist."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:2] == [".include", "cells.spice"]:
            return "\n".join(lines[1:index]) + "\n"
    raise MeasureError("the run's deck includes no cells.spice")


@dataclass(frozen=True)
class Figures:
    measured: codes.Linearity
    alpha_endpoint: float
    alpha_v01: float
    corrected: codes.Linearity
    netlist: Netlist = None

    def predicted(self):
        """INL of each code by the general formula, Eq. 22 with alpha alone, and the model."""
        netlist, chosen = self.netlist, sorted(self.measured.inl)
        formula = {code: general(code, netlist.alpha, netlist.cs_ratio) for code in chosen}
        alone = {code: general(code, netlist.cp / netlist.cu) for code in chosen}
        model = {code: netlist.model(code) for code in chosen}
        return {name: codes.linearity(values) for name, values in
                (("general", formula), ("alpha", alone), ("model", model))}


def figures(volts, vref, netlist=None):
    measured = codes.linearity(volts)
    alpha = endpoint_alpha(volts)
    return Figures(measured, alpha, v01_alpha(volts, vref), codes.linearity(corrected(volts, alpha)), netlist)


def report(result):
    """Lines the post script prints: a sentence for each worst case, then the figures."""
    measured, fixed = result.measured, result.corrected
    inl_code, inl = measured.worst_inl
    dnl_code, dnl = measured.worst_dnl
    corrected_code, corrected_inl = fixed.worst_inl
    lines = [
        f"worst INL {inl:+.5f} LSB at code {inl_code}",
        f"worst DNL {dnl:+.5f} LSB at step {dnl_code} to {dnl_code + 1}",
        f"corrected with alpha {result.alpha_endpoint:.5f}: worst INL {corrected_inl:+.5f} LSB at code {corrected_code}",
        f"inl_lsb = {abs(inl):.5f}",
        f"inl_code = {inl_code}",
        f"dnl_lsb = {abs(dnl):.5f}",
        f"dnl_code = {dnl_code}",
        f"no_missing_code = {int(measured.no_missing_code)}",
        f"alpha_endpoint = {result.alpha_endpoint:.5f}",
        f"alpha_v01 = {result.alpha_v01:.5f}",
        f"inl_corrected_lsb = {abs(corrected_inl):.5f}",
    ]
    if result.netlist is None:
        return lines
    netlist = result.netlist
    predicted = result.predicted()
    errors = {name: prediction_error(measured, found) for name, found in predicted.items()}
    lines[3:3] = [f"prediction {name}: INL {predicted[name].inl[128]:+.5f} LSB at code 128, "
                  f"largest error {error:+.5f} LSB at code {code}" for name, (code, error) in errors.items()]
    lines += [
        f"alpha_netlist = {netlist.alpha:.5f}",
        f"cs_ratio = {netlist.cs_ratio:.5f}",
        f"inl_error_lsb = {abs(errors['general'][1]):.5f}",
        f"inl_error_alpha_lsb = {abs(errors['alpha'][1]):.5f}",
        f"inl_error_model_lsb = {abs(errors['model'][1]):.5f}",
    ]
    return lines


DECKS = {
    "vxx": (code_set(VXX_ENDS), "cdac8 V_xx at the carry and end codes, generated by cdac/vxx.py"),
    "vxx_full": (list(range(FULL + 1)), "cdac8 V_xx at all 256 codes, generated by cdac/vxx.py"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the V_xx decks under benches/.")
    parser.add_argument("--out", type=Path, default=Path("benches"))
    args = parser.parse_args(argv)
    for name, (chosen, title) in DECKS.items():
        (args.out / f"{name}.sp").write_text(deck(chosen, title))


if __name__ == "__main__":
    main()
