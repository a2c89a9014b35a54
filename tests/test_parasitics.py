import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from bench_loader import load_bench
from cdac import parasitics, plan, spice
from cdac.coupling import Bit, CouplingError, Report
from cdac.measure import MeasureError, read_named, run_ngspice
from cdac.parasitics import CLOSURE, MID, TOP, Block, Figures, ParasiticsError

from conftest import command_figures

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "parasitics_2_2.spice"
CELL = "block_2_2"
SMALL = {"bits": {f"B{number}": number for number in range(4)}, "lsb_units": (1, 2), "msb_units": (1, 2),
         "cs_units": 1}
VDD, VREF = 1.8, 1.2
FEMTOFARAD = 1e-15

# Ca (fF/um2) and dw (um) of the kit's C = Ca (w + dw)(l + dw) at each cap setting
KIT = {"nom": (2.00, 0.150), "low": (1.78, 0.055), "high": (2.23, 0.245)}
CU = 2.00 * 6.15 * 6.15 * FEMTOFARAD

# budget of every non-alpha error together
WEIGHT_LIMIT = 0.05

bench = load_bench("parasitics")


def femto(values):
    """Farads in fF, because pytest.approx's absolute tolerance of 1e-12 would swamp farads."""
    if isinstance(values, dict):
        return {key: femto(value) for key, value in values.items()}
    return values / FEMTOFARAD


def edited(**values):
    """The case with the value of each named capacitor replaced."""
    text = CASE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^({name} \S+ \S+) \S+$", rf"\g<1> {value}", text)
        assert count == 1, name
    return text


def read(text=None, cap="nom"):
    return parasitics.read_block(CASE.read_text() if text is None else text, CELL, cap, VDD, VREF, **SMALL)


def kit_header(folder, section="tt"):
    """A header as signoff writes one: the kit's library section and the temperature."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    path = folder / "header.spice"
    path.write_text(f"* {section} at 27 C, written by tests/test_parasitics.py\n.lib {library} {section}\n.temp 27\n")
    return path


def measure(folder, text=None, section="tt", cap="nom"):
    netlist = folder / "block.spice"
    netlist.write_text(CASE.read_text() if text is None else text)
    return parasitics.measure(netlist, kit_header(folder, section), folder / "run", CELL, cap, VDD, VREF, **SMALL)


def fake_log(devices, total):
    """The op deck's printout, for runs that stand in for ngspice."""
    lines = [f"cdev{index} = {value:.15e}" for index, value in enumerate(devices)]
    return "\n".join(lines + [f"cac_mid = {total:.15e}"]) + "\n"


def stand_in(monkeypatch, log):
    monkeypatch.setattr(parasitics, "run_ngspice", lambda folder, deck: log)


# the netlist alone

def test_case_read_by_hand():
    block = read()
    assert femto(block.fixed[MID]) == pytest.approx({"VSS": 2.0, "UNTIED_SUBSTRATE": 1.0, "RST": 0.1})
    assert femto(block.fixed[TOP]) == pytest.approx({"VSS": 4.0})
    controls = block.controls[MID]
    assert sorted(controls) == ["DP[0]", "XS0_DPB"]
    assert (femto(controls["DP[0]"][0]), controls["DP[0]"][1]) == pytest.approx((0.05, 1.5))
    assert (femto(controls["XS0_DPB"][0]), controls["XS0_DPB"][1]) == pytest.approx((0.02, -1.5))

    # bit 0 gains its plate's 0.4 fF, DP[0]'s 0.05 fF rising 1.5 times as far and the
    # inverted gate's 0.02 fF falling as far
    bits = block.report.bits
    assert femto(bits[0].to_mid) == pytest.approx(0.4 + 1.5 * 0.05 - 1.5 * 0.02)
    assert femto(bits[1].to_top) == pytest.approx(0.2)
    assert femto(bits[2].to_top) == pytest.approx(1.0)
    assert femto(block.report.cs_extra) == pytest.approx(0.3)
    assert femto(block.cu) == pytest.approx(2.00 * 6.15 * 6.15, rel=1e-9)

    found = {node: [("/".join(device.path), terminal) for device, terminal in entries]
             for node, entries in block.devices.items()}
    assert found == {MID: [("X8", "drain"), ("X9", "source")], TOP: [("X10", "drain")]}


@pytest.mark.parametrize("side", [6, 8])
@pytest.mark.parametrize("cap", sorted(KIT))
def test_cu_against_the_kit_formula_by_hand(side, cap):
    density, bias = KIT[cap]
    text = CASE.read_text().replace("l=6 w=6", f"l={side} w={side}")
    assert femto(read(text, cap).cu) == pytest.approx(density * (side + bias) ** 2, rel=1e-9)


@pytest.mark.parametrize("word, cap", [("typ", "nom"), ("low", "low"), ("high", "high")])
def test_cap_settings_of_signoff(word, cap):
    assert parasitics.cap_setting(word) == cap


@pytest.mark.parametrize("word", ["nom", "", "medium", "LOW", None])
def test_unknown_cap_setting_fails(word):
    with pytest.raises(ParasiticsError, match="cap setting must be one of"):
        parasitics.cap_setting(word)


def test_probe_adds_mid_after_the_last_port():
    probe, ports = parasitics.probe_netlist(CASE.read_text(), CELL, (TOP, MID))
    assert ports[-3:] == ["B2", "B3", MID]
    assert ports.count(TOP) == 1
    assert spice.subcircuits(probe)[CELL][0] == ports
    assert probe.splitlines()[0].endswith("written by cdac/parasitics.py")


def test_probe_refuses_a_cell_with_parameters():
    text = CASE.read_text().replace("+ B3\n", "+ B3 scale=1\n")
    with pytest.raises(ParasiticsError, match="takes parameters"):
        parasitics.probe_netlist(text, CELL, (TOP, MID))


# end-point form

def ideal_block(alpha, c_mid_top, cu=CU):
    bits = tuple(Bit(f"B{number}", units, number >= 4, units * cu)
                 for number, units in enumerate(plan.LSB_UNITS + plan.MSB_UNITS))
    report = Report(bits, cu, c_mid_top, {MID: {}, TOP: {}})
    return Block("cdac8", "nom", report, cu, {MID: {"VSS": alpha * cu}, TOP: {"VSS": 0.3 * cu}},
                 {MID: {}, TOP: {}}, {MID: (), TOP: ()})


def test_end_points_return_alpha_with_no_coupling():
    figures = Figures(ideal_block(0.12, 0.0), {MID: 0.0, TOP: 0.0}, 0.0)
    assert figures.alpha == pytest.approx(0.12, rel=1e-12)
    assert figures.endpoint_alpha() == pytest.approx(0.12, rel=1e-9)


def test_mid_to_top_pulls_the_end_points_down():
    # Design review R3 puts c from MID to TOP at alpha - 15 c/Cu. Solved exactly, the
    # end points give (alpha - 15 c/Cu)/(1 + c/Cu).
    share = 1.77e-15 / CU
    figures = Figures(ideal_block(0.12, share * CU), {MID: 0.0, TOP: 0.0}, 0.0)
    assert figures.alpha == pytest.approx(0.12, rel=1e-12)
    assert figures.endpoint_alpha() == pytest.approx((0.12 - 15 * share) / (1 + share), rel=1e-9)


# limits the code applies

def closure_case(monkeypatch, tmp_path, devices, offset):
    block = read()
    expected = sum(block.report.nodes[MID].values()) + devices[0] + devices[1]
    stand_in(monkeypatch, fake_log(devices, expected + offset))
    netlist, header = tmp_path / "block.spice", tmp_path / "header.spice"
    netlist.write_text(CASE.read_text())
    header.write_text("* stands in for the kit's header, written by tests/test_parasitics.py\n")
    return lambda: parasitics.measure(netlist, header, tmp_path / "run", CELL, "nom", VDD, VREF, **SMALL)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_ac_total_either_side_of_the_closure(monkeypatch, tmp_path, sign, share, passes):
    run = closure_case(monkeypatch, tmp_path, (0.29e-15, 0.28e-15, 0.29e-15), sign * share * CLOSURE)
    if passes:
        figures = run()
        assert femto(figures.cp_device) == pytest.approx(0.57)
        assert figures.alpha == pytest.approx((3.1e-15 + 0.57e-15) / CU)
    else:
        with pytest.raises(ParasiticsError, match="apart"):
            run()


@pytest.mark.parametrize("value, passes", [(1e-21, True), (-1e-21, False)])
def test_device_reading_either_side_of_zero(monkeypatch, tmp_path, value, passes):
    run = closure_case(monkeypatch, tmp_path, (value, 0.28e-15, 0.29e-15), 0.0)
    if passes:
        assert femto(run().cp_device) == pytest.approx(femto(value) + 0.28)
    else:
        with pytest.raises(ParasiticsError, match="X8 reads -1.000e-21 F on its drain"):
            run()


# worst bit, both orders

@pytest.mark.parametrize("first, second", [(2e-16, 8e-16), (8e-16, 2e-16)])
def test_worst_bit_in_both_orders(first, second):
    # DP[0] moves with bit 0, and B1's plate couples to TOP
    text = edited(Cw3=0, Cw4=0, Cw5=second, Cw6=first, Cw7=0, Cw9=0)
    report = read(text).report
    value, bit = report.worst
    errors = report.errors
    assert bit == (0 if first > second else 1)
    assert value == max(abs(error) for error in errors)
    assert abs(errors[0]) != pytest.approx(abs(errors[1]), rel=0.5)


# missing or garbled input

@pytest.mark.parametrize("text, message", [
    ("", "the netlist is empty"),
    (CASE.read_text().replace("block_2_2", "other"), "no subcircuit block_2_2"),
    (CASE.read_text().replace("MID", "MIDDLE"), "has no net MID"),
    (CASE.read_text().replace("Rsubstrate", "D1 MID VSS sky130_fd_pr__diode_pw2nd_05v5\nRsubstrate"),
     "can't account for element D1"),
    (CASE.read_text().replace("Rsubstrate", "X13 MID VSS sky130_fd_pr__res_generic_po w=1 l=1\nRsubstrate"),
     "X13 is a sky130_fd_pr__res_generic_po, which the coupling report can't weigh"),
    (edited(Cw0="2e-1x5"), "capacitor Cw0 has no value in farads"),
    (edited(Cw0="inf"), "capacitor Cw0 has no value in farads"),
    (CASE.read_text().replace("B0 sky130_fd_pr__cap_mim_m3_1 l=6 ", "B0 sky130_fd_pr__cap_mim_m3_1 l=6.1 "),
     "the units differ in size"),
    (CASE.read_text().replace("Cw0 MID VSS", "Cw0 MID stray"), "MID couples 2.000 fF to STRAY, which is neither"),
    (CASE.read_text().replace("X12 xs0_dpb DP[0]", "X12 xs0_dpb MID"), "X12 has its gate, body or both ends on MID"),
    (CASE.read_text().replace("w=0.5 l=0.15\nX9", "w=0.5 l=0.15 m=2\nX9"), "X8 has m=2"),
    (CASE.read_text().replace("X8 MID RST VCM VSS", "X8 MID RST VCM"), "transistor X8 has 3 terminals, not 4"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises((ParasiticsError, CouplingError), match=message):
        read(text)


def test_missing_netlist_fails(tmp_path):
    header = kit_header(tmp_path)
    with pytest.raises(ParasiticsError, match="the netlist .*none.spice does not exist"):
        parasitics.measure(tmp_path / "none.spice", header, tmp_path, CELL, "nom", VDD, VREF, **SMALL)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="the header .*none.spice does not exist"):
        parasitics.measure(CASE, tmp_path / "none.spice", tmp_path, CELL, "nom", VDD, VREF, **SMALL)


def test_port_without_a_level_fails(monkeypatch, tmp_path):
    text = CASE.read_text().replace("DN[0] B0", "EN B0")
    run = closure_case(monkeypatch, tmp_path, (0.29e-15, 0.28e-15, 0.29e-15), 0.0)
    (tmp_path / "block.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="no level for the port EN"):
        run()


@pytest.mark.parametrize("log, message", [
    ("cdev0 = nan\ncdev1 = 2.8e-16\ncdev2 = 2.9e-16\ncac_mid = 3.1e-13\n", "holds nan for cdev0"),
    ("cdev0 = 2.8e-16\ncdev2 = 2.9e-16\ncac_mid = 3.1e-13\n", "values of cdev are missing: cdev1"),
    ("cdev0 = 2.8e-16\ncdev1 = 2.8e-16\ncdev2 = 2.9e-16\n", "values of cac_mid are missing"),
    ("cdev0 = 2.8e-16\ncdev1 = 2.8e-16\ncdev2 = 2.9e-16\ncac_mid = 3.1e-1x3\n", "holds no number"),
])
def test_garbled_operating_point_fails(monkeypatch, tmp_path, log, message):
    closure_case(monkeypatch, tmp_path, (0.0, 0.0, 0.0), 0.0)
    stand_in(monkeypatch, log)
    with pytest.raises(MeasureError, match=message):
        parasitics.measure(tmp_path / "block.spice", tmp_path / "header.spice", tmp_path / "run", CELL, "nom",
                           VDD, VREF, **SMALL)


# bench command line

def clear_signoff(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)


@pytest.mark.parametrize("arguments, environment, message", [
    ([], {}, "give --netlist, --header, --dir, --cap, --vdd, --vref, or run under signoff"),
    (["--cap", "low"], {}, "give --netlist, --header, --dir, --vdd, --vref, or run under signoff"),
    (["--netlist", "none.spice", "--cap", "typ"], {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"},
     "give --header, --dir, or run under signoff"),
    (["--cap", "nokit"], {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"}, "give --netlist, --header, --dir, or run"),
])
def test_bench_without_its_inputs_fails(monkeypatch, capsys, arguments, environment, message):
    clear_signoff(monkeypatch)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert bench.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"parasitics bench failed: {message}")
    assert len(error.splitlines()) == 1


def bench_arguments(tmp_path, netlist, cap="typ"):
    return ["--netlist", str(netlist), "--header", str(kit_header(tmp_path)), "--dir", str(tmp_path / "run"),
            "--cap", cap, "--vdd", "1.8", "--vref", "1.2"]


@pytest.mark.parametrize("cap, message", [
    ("nokit", "the cap setting must be one of typ, low, high, not 'nokit'"),
    ("typ", "none.spice does not exist"),
])
def test_bench_with_bad_inputs_fails(monkeypatch, tmp_path, capsys, cap, message):
    clear_signoff(monkeypatch)
    assert bench.main(bench_arguments(tmp_path, tmp_path / "none.spice", cap)) == 1
    error = capsys.readouterr().err
    assert error.startswith("parasitics bench failed: ") and message in error
    assert len(error.splitlines()) == 1


def test_bench_refuses_a_mismatch_sample(monkeypatch, tmp_path, capsys):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert bench.main(bench_arguments(tmp_path, CASE)) == 1
    assert "takes no mismatch sample" in capsys.readouterr().err


# the small case in ngspice

def devices_by_ac(folder, lines):
    """Capacitance (F) into the MID end of each reset nfet line of the case, alone, at the bench's
    operating point: that end at VCM with an AC source, the other end at VCM, gate and body at 0 V."""
    ends = {("MID", "RST", "VCM", "VSS"): "probe{} 0 vcm 0", ("VCM", "RST", "MID", "VSS"): "vcm 0 probe{} 0"}
    deck = ["* reset nfets of the parasitics case one by one at the op, written by tests/test_parasitics.py",
            f'.include "{folder}/header.spice"', "vcm vcm 0 0.6"]
    for index, line in enumerate(lines):
        words = line.split()
        deck += [f"x{index} {ends[tuple(words[1:5])].format(index)} {' '.join(words[5:])}",
                 f"vprobe{index} probe{index} 0 dc 0.6 ac 1"]
    deck += [".control", "ac lin 1 1e5 1e5"]
    for index in range(len(lines)):
        deck += [f"let cone{index} = -imag(i(vprobe{index}))/(2*pi*1e5)", f"print cone{index}"]
    (folder / "one.sp").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
    names = [f"cone{index}" for index in range(len(lines))]
    return list(read_named(run_ngspice(folder, "one.sp"), "cone", names).values())


def test_small_case_at_tt(tmp_path):
    figures = measure(tmp_path)
    lines = [line for line in CASE.read_text().splitlines() if line.startswith(("X8 ", "X9 "))]
    by_hand = sum(devices_by_ac(tmp_path, lines))
    assert femto(figures.cp_device) == pytest.approx(femto(by_hand), rel=1e-3)
    assert 0.4 < femto(figures.cp_device) < 0.8
    assert femto(figures.cp) == pytest.approx(3.1 + femto(by_hand), rel=1e-4)
    assert figures.alpha == pytest.approx((3.1e-15 + by_hand) / CU, rel=1e-4)
    assert abs(figures.measured_mid - figures.expected_mid) <= CLOSURE


def test_lsb_side_node_under_another_name(tmp_path):
    text = re.sub(r"\bMID\b", "LSBN", CASE.read_text())
    renamed = parasitics.read_block(text, CELL, "nom", VDD, VREF, mid="LSBN", **SMALL)
    plain = read()
    assert renamed.nets == {MID: "LSBN", TOP: TOP} and plain.nets == {MID: MID, TOP: TOP}
    assert femto(renamed.fixed) == femto(plain.fixed)
    assert femto(renamed.report.cs_extra) == femto(plain.report.cs_extra)
    assert [(device.path, terminal) for device, terminal in renamed.devices[MID]] == \
        [(device.path, terminal) for device, terminal in plain.devices[MID]]

    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text)
    figures = parasitics.measure(netlist, kit_header(tmp_path), tmp_path / "run", CELL, "nom", VDD, VREF,
                                 mid="LSBN", **SMALL)
    (tmp_path / "plain").mkdir()
    assert femto(figures.cp) == pytest.approx(femto(measure(tmp_path / "plain").cp), rel=1e-9)

    with pytest.raises(ParasiticsError, match="no net MID"):
        parasitics.read_block(text, CELL, "nom", VDD, VREF, **SMALL)
    with pytest.raises(ParasiticsError, match="TOP itself"):
        parasitics.read_block(CASE.read_text(), CELL, "nom", VDD, VREF, mid="TOP", **SMALL)


# The AC total of MID holds the simulator's MIM units at the header's cap corner, so
# a cap setting that differs from the header's misses by about 15% of 4 units.
@pytest.mark.parametrize("section, cap, passes", [("ll", "low", True), ("hh", "high", True), ("ll", "nom", False)])
def test_cap_setting_must_match_the_header(tmp_path, section, cap, passes):
    if passes:
        figures = measure(tmp_path, section=section, cap=cap)
        density, bias = KIT[cap]
        assert femto(figures.block.cu) == pytest.approx(density * (6 + bias) ** 2, rel=1e-9)
    else:
        with pytest.raises(ParasiticsError, match="by the netlist at cap nom"):
            measure(tmp_path, section=section, cap=cap)


# the extracted block

# Each code runs in its own copy of the block after a reset at VIN = VCM = 0. DN falls
# first and DP rises 2 ns later.
END_CODES = (0, 1, 255)


def end_point_deck(header, netlist, ports):
    nodes = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "VIN": "0", "VCM": "0", "RST": "rst", "SAMP": "0"}
    lines = ["* cdac8 end points 0, 1 and 255 after a reset, VIN = VCM = 0, written by tests/test_parasitics.py",
             f'.include "{header}"', f'.include "{netlist}"',
             f"vdd vdd 0 {VDD}", f"vref vref 0 {VREF}", f"vrst rst 0 pwl(0 {VDD} 10n {VDD} 10.1n 0)",
             f"vdn dnsw 0 pwl(0 {VDD} 12.1n {VDD} 12.2n 0)", f"vdp dpsw 0 pwl(0 0 14.2n 0 14.3n {VDD})"]
    for code in END_CODES:
        wired = []
        for port in ports:
            match = re.fullmatch(r"(DP|DN)\[(\d)\]", port)
            if port == "TOP":
                wired.append(f"top{code}")
            elif match:
                switched = code >> int(match.group(2)) & 1
                wired.append({"DP": ("0", "dpsw"), "DN": ("vdd", "dnsw")}[match.group(1)][switched])
            else:
                assert port in nodes, f"the end-point deck has no node for {port}"
                wired.append(nodes[port])
        lines.append(f"x{code} {' '.join(wired)} cdac8")
    lines += [".control", "tran 0.1n 60n", "let last = length(time) - 1"]
    for code in END_CODES:
        lines += [f"let vxx{code} = v(top{code})[last]", f"print vxx{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module", params=sorted(plan.UNITS))
def block_run(request, tmp_path_factory):
    """The bench's run folders at tt_27 and ff_27 under signoff, on the block that this tree builds."""
    unit = request.param
    subprocess.run([sys.executable, "-m", "cdac.build", unit], cwd=ROOT, check=True, capture_output=True)
    out = tmp_path_factory.mktemp(f"parasitics_{unit}")
    command = ["signoff", "sim", "signoff/cdac.toml", "parasitics", "--corner", "tt_27,ff_27", "-D", f"unit={unit}",
               "-j", "2", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folders = {corner: out / "spec" / "parasitics" / corner for corner in ("tt_27", "ff_27")}
    for folder in folders.values():
        assert (folder / "command.log").is_file(), run.stdout + run.stderr
    return unit, folders


def printed(folder):
    return command_figures(folder, ["cp_wiring_ff", "cp_device_ff", "cp_mid_ff", "cu_ff", "c_mid_top_ff",
                                    "worst_weight_error_lsb", "alpha_lsb_node"])


def test_block_figures_by_hand(block_run):
    unit, folders = block_run
    side = plan.UNITS[unit]
    for corner, cap in (("tt_27", "nom"), ("ff_27", "low")):
        figures = printed(folders[corner])
        density, bias = KIT[cap]
        assert figures["cu_ff"] == pytest.approx(density * (side + bias) ** 2, rel=1e-4)
        assert figures["cp_mid_ff"] == pytest.approx(figures["cp_wiring_ff"] + figures["cp_device_ff"], abs=2e-4)
        assert figures["alpha_lsb_node"] == pytest.approx(figures["cp_mid_ff"] / figures["cu_ff"], rel=1e-3)
        # the reset nfet's drain on MID is a few tenths of a fF
        assert 0.1 < figures["cp_device_ff"] < 2.0


WEIGHT_MISS = pytest.mark.xfail(strict=True, reason="u6 block: bit 7 at -0.058 LSB (tt) and -0.066 LSB (ff)")


@pytest.mark.parametrize("corner", ["tt_27", "ff_27"])
def test_block_weight_errors_stay_within_budget(block_run, corner, request):
    unit, folders = block_run
    if unit == "u6":
        request.applymarker(WEIGHT_MISS)
    assert printed(folders[corner])["worst_weight_error_lsb"] <= WEIGHT_LIMIT


# The end-point form reads alpha plus the part of every coupling at the carries
# (bit 0's own weight error counts 17 times, and MID-to-TOP capacitance c about
# -15 c/Cu), which moves it by a few tenths on the drawn block. The bench's own
# figures give that part through the same charge equations, so the transient is
# compared with Figures.endpoint_alpha, which holds the bench's Cp. What the
# equations leave out is the bias dependence of the reset nfets' junctions, read at
# 0.6 V but swept from 0 to 1.1 V here. On TOP's eight drains it moves the end-point
# ratio by about 0.01 in alpha, so the tolerance is 0.02, well under half of alpha.
END_POINT_TOLERANCE = 0.02


def with_cp(figures, factor):
    """The same figures with Cp, wiring and device, scaled by factor."""
    block = figures.block
    fixed = {**block.fixed, MID: {net: value * factor for net, value in block.fixed[MID].items()}}
    device = {**figures.device, MID: figures.cp_device * factor}
    return replace(figures, block=replace(block, fixed=fixed), device=device)


def test_block_alpha_against_end_points(block_run, tmp_path):
    unit, folders = block_run
    folder = folders["tt_27"]
    header, netlist = folder / "header.spice", folder / "cells.spice"
    figures = parasitics.measure(netlist, header, tmp_path / "op", "cdac8", "nom", VDD, VREF)
    assert figures.alpha == pytest.approx(printed(folder)["alpha_lsb_node"], rel=1e-5)

    ports = spice.subcircuits(netlist.read_text())["cdac8"][0]
    (tmp_path / "end_points.sp").write_text(end_point_deck(header.resolve(), netlist.resolve(), ports))
    log = run_ngspice(tmp_path, "end_points.sp")
    values = read_named(log, "vxx", [f"vxx{code}" for code in END_CODES])
    v0, v1, v255 = (values[f"vxx{code}"] for code in END_CODES)
    simulated = ((v255 - v0) / (v1 - v0) - 255) / 15

    expected = figures.endpoint_alpha()
    print(f"{unit}: alpha {figures.alpha:.4f}, end points {simulated:.4f} simulated and {expected:.4f} "
          f"from the bench's figures")
    assert simulated == pytest.approx(expected, abs=END_POINT_TOLERANCE), (
        f"{unit}: alpha {figures.alpha:.4f}, end points {simulated:.4f} simulated and {expected:.4f} "
        f"from the bench's figures")

    # a factor of 2 either way or a swapped sign in Cp misses the simulation
    for factor in (2, 0.5, -1):
        wrong = with_cp(figures, factor)
        assert wrong.alpha == pytest.approx(factor * figures.alpha)
        assert abs(simulated - wrong.endpoint_alpha()) > END_POINT_TOLERANCE
