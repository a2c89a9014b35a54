import math
import os
import re
from pathlib import Path

import pytest

from bench_loader import load_bench
from cdac.measure import MeasureError, ngspice_failure, read_named

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL, LARGE = "tgate_n1_p1_l0p15_f1", "tgate_n4_p8_l0p15_f4"

bench = load_bench("ron")
GOOD = (CASES / "ron_good.txt").read_text()


def read(text):
    return read_named(text, "ron_", bench.names())


def fake_ngspice(folder, output, status):
    """An ngspice on PATH that prints output and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


# reader

def test_good_log_reads():
    values = read(GOOD)
    assert len(values) == len(bench.CASES) * len(bench.SIGNALS_MV) == 30
    assert values["ron_n_0"] == 815.0006
    assert values["ron_tg_vref_1200"] == 7290.92


def replace(name, line):
    return re.sub(rf"^{name} = .*$", line, GOOD, flags=re.MULTILINE)


@pytest.mark.parametrize("text, message", [
    (replace("ron_p_900", ""), "1 of 30 values of ron_ are missing: ron_p_900"),
    ("", "30 of 30 values of ron_ are missing"),
    (replace("ron_tg_300", "ron_tg_300 = 1.067e+03 Ohm"), "can't be read"),
    (replace("ron_tg_300", "ron_tg_300 1.067e+03"), "can't be read"),
    (replace("ron_tg_300", "ron_tg_300 = 1.O67e+03"), "holds no number"),
    (replace("ron_tg_300", "ron_tg_300 = nan"), "holds nan for ron_tg_300"),
    (replace("ron_n_1200", "ron_n_1200 = inf"), "holds inf for ron_n_1200"),
    (GOOD + "\nron_tg_600 = 1.9e+03", "ron_tg_600 is printed twice"),
    (GOOD + "\nron_tg_1100 = 1.9e+03", "prints ron_tg_1100, which is not one of the 30"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read(text)


def test_ngspice_error_in_log_is_found():
    assert ngspice_failure(GOOD) is None
    text = GOOD.replace("Doing analysis", " Reference value :  0.00000e+00Error: no such vector ron\nDoing analysis")
    assert "no such vector" in ngspice_failure(text)
    assert "aborted" in ngspice_failure(GOOD + "\nop simulation(s) aborted\n")


@pytest.mark.parametrize("output, status, message", [
    (GOOD + "Error: no such vector ron_p_0\n", 0, "ngspice reported"),
    (GOOD, 1, "ngspice exited with 1"),
    (GOOD.replace("ron_p_0 = ", "ron_p_0 = -"), 0, None),
])
def test_simulate_judges_the_run(tmp_path, monkeypatch, output, status, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", output, status))
    folder = tmp_path / "run"
    folder.mkdir()
    if message:
        with pytest.raises(MeasureError, match=message):
            bench.simulate(folder)
    else:
        # an off pfet that reads -562 GOhm on leakage is still off
        values = bench.simulate(folder)
        assert values["ron_p_0"] < 0
        bench.judge(values, folder)
        assert bench.kilohm(values["ron_p_0"]) == "off"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="ngspice is not on PATH"):
        bench.simulate(tmp_path)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="signoff is not on PATH"):
        bench.extract([SMALL], to=tmp_path)


def test_ngspice_failing_on_the_netlist_fails_the_bench(tmp_path):
    status = bench.main(["--netlist", str(CASES / "tgate_tied.spice"), "--dir", str(tmp_path / "run"),
                         "--table", str(tmp_path / "table.rst"), "-j", "1"])
    assert status == 1
    assert not (tmp_path / "table.rst").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="does not exist"):
        bench.library("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        bench.library("tt")


def test_deck_runs_the_cases_and_signals_that_are_read():
    deck = (ROOT / "benches" / "ron.sp").read_text()
    assert re.search(r"^\s*foreach case (.*)$", deck, re.MULTILINE).group(1).split() == list(bench.CASES)
    signals = re.search(r"^\s*foreach signal (.*)$", deck, re.MULTILINE).group(1).split()
    assert [int(signal) for signal in signals] == list(bench.SIGNALS_MV)


# netlist

def test_netlist_widths_count_fingers_and_multipliers():
    _, widths = bench.read_netlist(CASES / "tgate_fingers.spice", "tgate_fingers")
    assert widths == {"nfet": 4.0, "pfet": 8.0}


@pytest.mark.parametrize("change, message", [
    (("A B EN ENB VDD VSS", "B A EN ENB VDD VSS"), "has the ports B A EN ENB VDD VSS"),
    (("tgate_fingers A", "other A"), "holds no subcircuit tgate_fingers"),
    (("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"), "holds no pfet_01v8"),
    (("w=2 l=0.15 m=2", "l=0.15 m=2"), "X2 needs a numeric w"),
    (("w=2 l=0.15 m=2", "w=2u0 l=0.15 m=2"), "X2 needs a numeric w"),
    ((".ends tgate_fingers", ""), "has no .ends"),
])
def test_wrong_netlist_fails(tmp_path, change, message):
    path = tmp_path / "tgate_fingers.spice"
    path.write_text((CASES / "tgate_fingers.spice").read_text().replace(*change))
    with pytest.raises(MeasureError, match=message):
        bench.read_netlist(path, "tgate_fingers")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        bench.read_netlist(tmp_path / "tgate_none.spice", "tgate_none")


# judging and the table

@pytest.mark.parametrize("name, ohm, message", [
    ("ron_tg_1000", 2e9, "the gate does not conduct"),
    ("ron_tg_vref_0", -3e12, "the gate does not conduct"),
    ("ron_p_600", -4e5, "current runs from B to A"),
    ("ron_n_0", 0.0, "is 0 Ohm"),
])
def test_judge_fails(name, ohm, message):
    values = read(GOOD)
    values[name] = ohm
    with pytest.raises(MeasureError, match=message):
        bench.judge(values, "a test")


@pytest.mark.parametrize("ohm, shown", [
    (815.0006, "0.82"), (18366.62, "18.4"), (176092.6, "176"), (2.063141e7, "20,631"),
    (5.6e11, "off"), (-5.6e11, "off"),
])
def test_kilohm(ohm, shown):
    assert bench.kilohm(ohm) == shown


@pytest.mark.parametrize("capacitances", [(75.6e-15, 87.0e-15), (87.0e-15, 75.6e-15)])
def test_switch_width_takes_the_larger_unit_in_either_order(capacitances):
    # 2.23 kOhm at 8 um is 17.8 kOhm um, on 8 x 87.0 fF
    assert bench.switch_width(2230, 8, capacitances) == pytest.approx(2230 * 8 * 8 * 87.0e-15 / 1.5e-9)
    assert bench.switch_width(2230, 8, capacitances) == pytest.approx(8.28, abs=0.01)


def synthetic(scale):
    values = {name: value * scale for name, value in read(GOOD).items()}
    corners = {corner: values for corner in bench.CORNERS}
    return {"values": corners, "widths": {"nfet": 4.0, "pfet": 8.0}, "source": "a test netlist"}


def test_table_is_marked_as_generated_and_sizes_the_switch():
    text = bench.table({SMALL: synthetic(1.0), LARGE: synthetic(0.25)}, "make ron", "2026-01-01")
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by benches/ron.py")
    assert "``make ron`` on 2026-01-01" in text
    assert text.count(".. table::") == 3
    # the large cell's 1.2 V reading on VDD is 9.10 kOhm / 4, over 8 um of pfet
    row = next(line for line in lines if re.match(r"\s+u6\s+VDD\s", line))
    expected = bench.switch_width(9099.817 / 4, 8, (87.0e-15,))
    assert row.split()[-1] == f"{expected:.1f}"


def test_table_without_the_large_cell_has_no_sizing():
    text = bench.table({SMALL: synthetic(1.0)}, "make ron", "2026-01-01")
    assert text.count(".. table::") == 1


# hand calculation

# the kit's nfet_01v8 model, bin 6 (W = 1.0, L = 0.15), with the tt corner's shifts
VTH0 = 0.47461 - 0.0015129
U0 = 0.030197 - 0.0039089
UA = -1.1926e-9 + 1.4919e-11
UB = 2.1846e-18 - 3.443e-19
RDSW = 65.968
PRWG = 0.021507
TOXE = 4.148e-9
K1 = 0.90707349
K3 = 2.0
LPE0 = 1.0325e-7
LINT = 1.1932e-8
WINT = 2.1859e-8
PHIS = 0.819

# the combined library's nfet_01v8 subcircuit puts rsh nrs on each side, with
# rsh = 89.1 nf/W + 443.5 Ohm and nrs = 0.14/W when the netlist gives none
DIFFUSION = 2 * (89.1 + 443.5) * 0.14


def hand_ron(gate=1.8, width=1e-6, length=0.15e-6):
    weff = width - 2 * WINT
    leff = length - 2 * LINT
    cox = 3.9 * 8.854e-12 / TOXE
    threshold = VTH0 + K1 * (math.sqrt(1 + LPE0 / leff) - 1) * math.sqrt(PHIS) + K3 * TOXE / weff * PHIS
    overdrive = gate - threshold
    field = (overdrive + 2 * threshold) / TOXE
    mobility = U0 / (1 + UA * field + UB * field ** 2)
    channel = 1 / (mobility * cox * weff / leff * overdrive)
    series = RDSW / (1 + PRWG * overdrive) / (weff * 1e6)
    return channel + series + DIFFUSION


def test_hand_figure_is_the_one_in_the_doc():
    assert hand_ron() == pytest.approx(786, abs=1)


def test_hand_calculation_agrees_with_the_bench(tmp_path):
    netlist = bench.extract([SMALL], to=tmp_path / "netlist")[SMALL]
    text, _ = bench.read_netlist(netlist, SMALL)
    simulated = bench.run_corner(SMALL, text, "tt", tmp_path / "tt")["ron_n_0"]
    hand = hand_ron()
    assert abs(hand / simulated - 1) < 0.3, f"hand {hand:.0f} Ohm, bench {simulated:.0f} Ohm"


def test_run_folder_holds_one_thread_a_seed_and_the_corner(tmp_path, monkeypatch):
    bench.prepare(tmp_path, "tgate_fingers", (CASES / "tgate_fingers.spice").read_text(), "ss")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", GOOD, 0))
    bench.simulate(tmp_path)
    init = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init
    assert any(re.fullmatch(r"set rndseed=\d+", line) for line in init)
    header = (tmp_path / "header.spice").read_text().splitlines()
    assert header[0] == f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert header[1] == ".temp -40"
    assert (tmp_path / "ron.sp").read_text() == (ROOT / "benches" / "ron.sp").read_text()
    assert "x1 A B EN ENB VDD VSS tgate_fingers" in (tmp_path / "dut.spice").read_text()
