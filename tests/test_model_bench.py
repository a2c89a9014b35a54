import re
import sys
from pathlib import Path

import pytest

from bench_loader import load_bench
from cdac import model, plan, spice
from cdac.measure import MeasureError, model_error, read_printed
from tiles import mim_capacitance

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 1e-4

bench = load_bench("model")
CU = mim_capacitance(6.0, 6.0)[0]
PLANNED = bench.planned_array()
CASE = ROOT / "tests" / "cases" / "split_2_2.spice"


def line(count=256, step=1.2 / 255):
    return [code * step for code in range(count)]


# model_error

def test_exact_transfer_scores_zero():
    assert model_error(line(), line()) == (0.0, 0)


@pytest.mark.parametrize("factor, passes", [(1 + 0.99 * LIMIT, True), (1 + 1.01 * LIMIT, False)])
def test_relative_error_either_side_of_the_limit(factor, passes):
    simulated = line()
    simulated[77] *= factor
    error, code = model_error(line(), simulated)
    assert code == 77
    assert (error <= LIMIT) is passes


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_code_0_counts_in_lsb(share, passes):
    simulated = line()
    simulated[0] = share * LIMIT * 1.2 / 255
    error, code = model_error(line(), simulated)
    assert code == 0
    assert (error <= LIMIT) is passes


def test_code_0_is_not_relative():
    # 1 uV at code 0 is 2.1e-4 LSB; as a relative error it would be infinite
    simulated = line()
    simulated[0] = 1e-6
    error, _ = model_error(line(), simulated)
    assert error == pytest.approx(1e-6 / (1.2 / 255))


@pytest.mark.parametrize("first, second", [(3e-5, 6e-5), (6e-5, 3e-5)])
def test_worst_code_in_both_orders(first, second):
    simulated = line()
    simulated[5] *= 1 + first
    simulated[200] *= 1 - second
    error, code = model_error(line(), simulated)
    assert code == (5 if first > second else 200)
    assert error == pytest.approx(max(first, second), rel=1e-9)


@pytest.mark.parametrize("model, simulated, message", [
    (line(), line(255), "255 simulated codes against 256"),
    (line(), line()[:-1] + [float("nan")], "simulation value of code 255 is nan"),
    (line(), [None] + line()[1:], "simulation value of code 0 is None"),
    (line()[::-1], line(), "must rise"),
    ([0.0, 0.0, 1.0], [0.0, 0.0, 1.0], "0 V at code 1"),
    ([0.0], [0.0], "at least two codes"),
])
def test_bad_transfer_fails(model, simulated, message):
    with pytest.raises(MeasureError, match=message):
        model_error(model, simulated)


# read_printed

def printed(values, prefix="vxx"):
    return "\n".join(f"{prefix}{index:03d} = {value:.12e}" for index, value in enumerate(values))


def test_read_printed_in_any_order():
    text = "Note: header\n" + "\n".join(reversed(printed([0.0, 0.25, 0.5]).splitlines()))
    assert read_printed(text, "vxx", 3) == [0.0, 0.25, 0.5]


@pytest.mark.parametrize("text, message", [
    ("", "3 of 3 values of vxx are missing"),
    (printed([0.0, 0.25]), "1 of 3 values of vxx are missing: 2"),
    (printed([0.0, 0.25, 0.5]) + "\nvxx001 = 0.3", "vxx1 is printed twice"),
    (printed([0.0, 0.25, 0.5]) + "\nvxx003 = 0.3", "past the last index 2"),
    (printed([0.0, 0.25]) + "\nvxx002 = 0.5O", "holds no number"),
    (printed([0.0, 0.25]) + "\nvxx002 = nan", "holds nan"),
    (printed([0.0, 0.25]) + "\nvxx002 is 0.5", "can't be read"),
])
def test_garbled_or_missing_print_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_printed(text, "vxx", 3)


# the bench on ngspice

@pytest.mark.parametrize("name", sorted(bench.CASES))
def test_bench_case_agrees(tmp_path, name):
    array = model.perturbed(PLANNED, **bench.CASES[name])
    error, _ = model_error(bench.modelled(array, 1.2), bench.simulate(name, array, 1.2, tmp_path))
    assert error <= LIMIT


def test_simulation_against_a_hand_calculation(tmp_path):
    # alpha 0.5: V_16 = 1.2 (16 + 0.5)/(255 + 16 x 0.5) and V_15 = 1.2 x 15/263
    simulated = bench.simulate("hand", model.perturbed(PLANNED, alpha=0.5), 1.2, tmp_path)
    assert simulated[16] == pytest.approx(1.2 * 16.5 / 263, rel=1e-6)
    assert simulated[15] == pytest.approx(1.2 * 15 / 263, rel=1e-6)


def test_bench_sees_a_small_cs_error(tmp_path):
    simulated = bench.simulate("nominal", PLANNED, 1.2, tmp_path)
    error, _ = model_error(bench.modelled(model.perturbed(PLANNED, cs_error=0.001), 1.2), simulated)
    assert error > LIMIT


def test_deck_holds_every_code():
    text = bench.deck("alpha_0", PLANNED, 1.2)
    assert text.splitlines()[0].startswith("* model bench alpha_0")
    assert sum(text.startswith("x") for text in text.splitlines()) == 256
    assert "x255 ref ref ref ref ref ref ref ref t255 m255 split" in text


def test_planned_array_is_the_plan_in_farads():
    assert [float(value / PLANNED.lsb[0]) for value in (*PLANNED.lsb, *PLANNED.msb, PLANNED.cs)] == \
        [1, 2, 4, 8, 1, 2, 4, 8, 1]
    assert float(PLANNED.lsb[0]) == pytest.approx(75.645e-15, rel=1e-4)


def test_bench_prints_its_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--dir", str(tmp_path), "--vref", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "array of the sizing plan, u6 units"
    assert lines[-1].startswith("max_rel_error = ")
    assert float(lines[-1].split("=")[1]) <= LIMIT


def test_bench_reads_the_array_from_a_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    assert bench.main(["--dir", str(tmp_path), "--cell", "array_2_2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"array of array_2_2 read from {CASE}"
    assert float(lines[-1].split("=")[1]) <= LIMIT
    assert sum(text.startswith("x") for text in (tmp_path / "alpha_0.sp").read_text().splitlines()) == 16


def test_bench_with_a_missing_netlist_fails(tmp_path, capsys):
    assert bench.main(["--dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "model bench failed" in capsys.readouterr().err


# netlist reader

def test_reader_groups_units_by_switched_net():
    array = spice.split_array(CASE.read_text(), "array_2_2")
    assert [float(value) for value in array.lsb] == pytest.approx([CU, 2 * CU], rel=1e-12)
    assert [float(value) for value in array.msb] == pytest.approx([CU, 2 * CU], rel=1e-12)
    assert float(array.cs) == pytest.approx(CU, rel=1e-12)


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (edited("xcs MID TOP unit", "xcs MID BP0 unit"), "no split capacitor between MID and TOP"),
    (edited("xm2 TOP bp2 unit", "xm2 TOP VSS unit"), "joins TOP to VSS, which no switch drives"),
    (edited("xl0 MID BP0 unit", "xl0 BP0 MID unit"), "met3 plate on MID"),
    (edited("xl0 MID BP0 unit", "xl0 MID BP0 unit m=2"), "repeat the instance instead"),
    (edited("w=6\n+ l=6", "w=six\n+ l=6"), "needs numeric w and l"),
    (edited("xm2 TOP bp2 unit", "xm2 TOP bp2 unit2"), "names unit2, which is neither"),
    (edited("XC1 TOP BOT sky130", "XC1 TOP BOT m=2 sky130"), "has m=2"),
    (edited(".ends array_2_2", ""), "array_2_2 has no .ends"),
    (edited("xl1a MID bp1 unit", "xl1a MID bp1 bp2 unit"), "gives 3 nets to unit"),
    ("", "no subcircuit array_2_2"),
    ("+ l=6\n", "continues nothing"),
])
def test_reader_refuses(text, message):
    with pytest.raises(spice.NetlistError, match=message):
        spice.split_array(text, "array_2_2")


def test_reader_needs_units_on_both_nodes():
    text = CASE.read_text()
    for line in ("xm2 TOP bp2 unit", "XM3A TOP bp3 unit", "xm3b top bp3\n+ unit", "xcs MID TOP unit"):
        text = text.replace(line, "")
    with pytest.raises(spice.NetlistError, match="no MIM unit of array_2_2 has its capm on TOP"):
        spice.split_array(text, "array_2_2")


def test_bench_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--dir", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_bench_with_a_broken_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "deck", lambda *args: "* broken deck\nx1 a b nosuch\n.end\n")
    assert bench.main(["--dir", str(tmp_path)]) == 1
    assert "model bench failed" in capsys.readouterr().err


def test_bench_prints_the_vxx_figures_of_each_case(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    found = re.search(r"^alpha_0p5: vxx codes, INL (\S+) LSB at code (\d+), .* general formula off by (\S+) LSB",
                      out, re.MULTILINE)
    assert found, out

    # Eq. 22 at code 240 with alpha 0.5: 255 (240 + 15 alpha)/(255 + 15 alpha) - 240
    assert float(found.group(1)) == pytest.approx(255 * 247.5 / 262.5 - 240, abs=2e-4)
    assert int(found.group(2)) == 240
    assert abs(float(found.group(3))) < 1e-3
