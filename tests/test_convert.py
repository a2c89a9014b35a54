import re
import subprocess

import numpy as np
import pytest
import sympy as sp

from bench_loader import load_bench
from cdac import convert, model, plan
from cdac.measure import MeasureError
from cdac.settle import read_trace

from conftest import ROOT, signoff_sim

bench = load_bench("convert")

VREF = 1.2
VCM = 0.6
LSB = VREF / 255
TIMING = convert.Timing()
NS = 1e-9
STEP = 0.1 * NS


def conversion(vin, shift=0.0):
    """(V(TOP), bit) of each trial of an ideal array, MSB first, and the code.

    shift lowers TOP by that many LSB, as charge injection would, so the code rises.
    """
    code, trials = 0, {}
    for bit in range(7, -1, -1):
        top = VCM + ((code | 1 << bit) * VREF - 240 * vin) / 255 - shift * LSB
        kept = 0 if top > VCM else 1
        trials[bit] = (top, kept)
        code |= kept << bit
    return trials, code


def values(vin=1.1975, shift=0.0, hold=None):
    trials, code = conversion(vin, shift)
    start = trials[7][0]
    start, end = hold or (start, start)
    printed = {"hold_start_v": start, "hold_end_v": end, "vin_v": vin, "vref_v": VREF}
    for bit, (top, kept) in trials.items():
        printed.update({f"trial{bit}_top_v": top, f"trial{bit}_vcm_v": VCM, f"trial{bit}_bit": kept})
    printed["code"] = code
    return printed


def weigh(printed):
    """The values with the code set to what the printed bits weigh."""
    return dict(printed, code=sum(printed[f"trial{bit}_bit"] * 2 ** bit for bit in range(8)))


def log(printed, skip=(), extra=()):
    """A run log as ngspice prints it, with the operating point's node table ahead of the values."""
    lines = ["Note: Compatibility modes selected: hs a", "Node                                   Voltage",
             "top                                        0.6", "vin                                     1.1975",
             "vref                                       1.2", "vin#branch                        -1.09018e-11"]
    for name, value in printed.items():
        if name in skip:
            continue
        if isinstance(value, str):
            lines.append(f"{name} = {value}")
        elif name.startswith("hold_"):
            lines.append(f"{name:<20}=  {value:.10e}")
        else:
            lines.append(f"{name} = {value:.10e}")
    return "\n".join([*lines, *extra, "Note: Simulation executed from .control section"]) + "\n"


def bump(center, height, width=2 * NS):
    return lambda time: height * np.clip(1 - np.abs(time - center) / width, 0, None)


def level(base, *bumps):
    return lambda time: base + np.zeros_like(time) + sum(shape(time) for shape in bumps)


def write_trace(path, top=level(VCM), mid=level(VCM), end=TIMING.end * 1e-12, step=STEP):
    time = np.append(np.arange(int(end / step * (1 - 1e-9)) + 1) * step, end)
    columns = {"time": time, "v(top)": top(time), "v(xdut.mid)": mid(time)}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def folder_of(tmp_path, text, trace=True, **shape):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    if trace:
        write_trace(folder / convert.TRACE, **shape)
    return folder


def post(folder, capsys):
    status = bench.main(["--dir", str(folder)])
    out = capsys.readouterr()
    found = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE))
    return status, found, out


def assert_fails(folder, capsys, match=None):
    with pytest.raises((MeasureError, OSError), match=match):
        convert.figures(folder)
    status, found, out = post(folder, capsys)
    assert status == 1 and out.out == "" and found == {}
    assert "convert bench failed" in out.err


# deck

def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "convert.sp").read_text() == convert.deck()


# decisions

@pytest.mark.parametrize("above, bit, passes", [(1e-6, 0, True), (1e-6, 1, False), (-1e-6, 1, True),
                                                (-1e-6, 0, False)])
def test_a_trial_one_microvolt_from_vcm(tmp_path, capsys, above, bit, passes):
    printed = weigh(dict(values(), trial3_top_v=VCM + above, trial3_bit=bit))
    folder = folder_of(tmp_path, log(printed))
    if passes:
        status, found, _ = post(folder, capsys)
        assert status == 0 and "code_error" in found
        assert convert.figures(folder).code == printed["code"]
    else:
        assert_fails(folder, capsys, match=rf"trial 3 .*{VCM + above:.9f} V .*{VCM:.9f} V")


# code against the ideal code

@pytest.mark.parametrize("vin, ideal", [(1.1975, 239), (0.0675, 13)])
@pytest.mark.parametrize("shift", [-1, 0, 1])
def test_code_error_around_the_ideal_code(tmp_path, capsys, vin, ideal, shift):
    printed = values(vin, shift)
    assert printed["code"] == ideal + shift
    status, found, out = post(folder_of(tmp_path, log(printed)), capsys)
    assert status == 0
    assert re.search(rf"^code_error = {shift}$", out.out, re.MULTILINE)
    sentence = [line for line in out.out.splitlines() if not re.match(r"^\w+ = \S+$", line)]
    assert sentence == [f"The conversion gives code {ideal + shift} against the ideal code {ideal} at VIN {vin:g} V "
                        f"({240 * vin / VREF:.3f} LSB)"]
    assert "=" not in sentence[0]


@pytest.mark.parametrize("lsb, passes", [(120.0, False), (119.8, False), (120.2, False), (120.3, True),
                                         (-0.5, False), (256.5, False)])
def test_vin_near_a_code_edge_has_no_ideal_code(lsb, passes):
    vin = lsb * VREF / 240
    if passes:
        assert convert.ideal_code(vin, VREF) == 120
    else:
        with pytest.raises(MeasureError):
            convert.ideal_code(vin, VREF)


def test_a_run_on_a_code_edge_fails(tmp_path, capsys):
    assert_fails(folder_of(tmp_path, log(values(0.6))), capsys, match="quarter LSB")


# excursions

@pytest.mark.parametrize("first, second", [(-0.20, 0.35), (0.20, -0.35)], ids=["dip then higher peak",
                                                                               "peak then deeper dip"])
def test_each_extreme_is_picked_in_either_order(tmp_path, capsys, first, second):
    # spikes during sampling, before RST falls, must not count
    top = level(VCM, bump(50 * NS, 0.9), bump(150 * NS, first), bump(250 * NS, second))
    mid = level(VCM, bump(50 * NS, -0.9), bump(160 * NS, 3 * first), bump(270 * NS, 1.5 * second))
    status, found, _ = post(folder_of(tmp_path, log(values()), top=top, mid=mid), capsys)
    assert status == 0
    tops, mids = sorted((first, second)), sorted((3 * first, 1.5 * second))
    assert float(found["top_min_v"]) == pytest.approx(VCM + tops[0], abs=1e-6)
    assert float(found["top_max_v"]) == pytest.approx(VCM + tops[1], abs=1e-6)
    assert float(found["mid_min_v"]) == pytest.approx(VCM + mids[0], abs=1e-6)
    assert float(found["mid_max_v"]) == pytest.approx(VCM + mids[1], abs=1e-6)


def test_window_starts_at_the_interpolated_value_at_rst_fall(tmp_path):
    # on a 1 ns grid RST's fall at 103.2 ns sits between samples, and the lower
    # sample at 103 ns lies outside the window
    start = TIMING.rst_off * 1e-12
    top = lambda time: 0.5 + 0.001 * np.abs(time - start) / NS
    mid = lambda time: 1.7 - 0.001 * np.abs(time - start) / NS
    found = convert.figures(folder_of(tmp_path, log(values()), top=top, mid=mid, step=NS)).figures
    assert found["top_min_v"] == pytest.approx(0.5002 + 0.2 * 0.0006, abs=1e-9)
    assert found["mid_max_v"] == pytest.approx(1.6998 - 0.2 * 0.0006, abs=1e-9)


# drift

@pytest.mark.parametrize("change", [-0.1, 0.1], ids=["fall", "rise"])
def test_drift_is_a_magnitude(tmp_path, capsys, change):
    start = values(0.0675)["hold_start_v"]
    printed = values(0.0675, hold=(start, start + change * LSB))
    status, found, _ = post(folder_of(tmp_path, log(printed)), capsys)
    assert status == 0
    assert float(found["top_drift_lsb"]) == pytest.approx(0.1, abs=1e-6)


def test_drift_just_past_a_quarter_lsb(tmp_path, capsys):
    start = values()["hold_start_v"]
    printed = values(hold=(start, start - 0.2501 * LSB))
    folder = folder_of(tmp_path, log(printed))
    assert convert.figures(folder).figures["top_drift_lsb"] == pytest.approx(0.2501, abs=1e-9)
    status, found, _ = post(folder, capsys)
    assert status == 0 and found["top_drift_lsb"] == "0.250100"


# failures

def with_bit(bit, value):
    printed = values()
    printed[f"trial{bit}_bit"] = value
    return printed


CASES = {
    "missing trial line": (log(values(), skip={"trial3_top_v"}), {}),
    "garbled number": (log(dict(values(), trial5_top_v="5.2497109571e-0x")), {}),
    "bit of 0.5": (log(with_bit(2, 0.5)), {}),
    "code against its bits": (log(dict(values(), code=values()["code"] + 1)), {}),
    "value printed twice": (log(values(), extra=["trial6_bit = 1.0000000000e+00"]), {}),
    "missing hold value": (log(values(), skip={"hold_end_v"}), {}),
    "missing run log": (None, {}),
    "missing trace": (log(values()), {"trace": False}),
    "cut-short trace": (log(values()), {"end": TIMING.decision(0) * 1e-12}),
}


@pytest.mark.parametrize("case", CASES)
def test_a_broken_run_fails(tmp_path, capsys, case):
    text, shape = CASES[case]
    assert_fails(folder_of(tmp_path, text, **shape), capsys)


def test_post_script_with_no_folder_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "benches/convert.py"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    assert "run under signoff" in run.stderr


def test_an_empty_trace_fails(tmp_path, capsys):
    folder = folder_of(tmp_path, log(values()), trace=False)
    (folder / convert.TRACE).write_text("")
    assert_fails(folder, capsys, match="empty")


def test_a_trace_without_mid_fails(tmp_path, capsys):
    folder = folder_of(tmp_path, log(values()))
    path = folder / convert.TRACE
    path.write_text(path.read_text().replace("v(xdut.mid)", "v(mid)", 1))
    assert_fails(folder, capsys, match="v\\(xdut.mid\\)")


# the schematic against the charge model

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("convert")
    return signoff_sim("convert", ["tt_27"], out, "u6", True, at={"vin": 1.1975})["tt_27"]


def test_msb_trial_level_by_hand(schematic_run):
    printed = convert.read_log((schematic_run / "run.log").read_text())
    vin, vref = sp.Rational("1.1975"), sp.Rational("1.2")

    # plate steps from sampling to the MSB trial, by superposition on TOP from VCM
    top = model.node_voltages(plan.block_array())[1]
    plates = model.plate_symbols(plan.block_array())
    steps = {plates[7]: vref - vin, **{plates[bit]: -vin for bit in (6, 5, 4)}, **{plates[bit]: 0 for bit in range(4)}}
    by_hand = float(VCM + top.subs(steps))
    simulated = printed["trial7_top_v"]
    print(f"u6 schematic, tt 27 C, VIN = 1.1975 V: TOP after the MSB trial {simulated * 1e3:.3f} mV, "
          f"charge model {by_hand * 1e3:.3f} mV, difference {(simulated - by_hand) * 1e3:+.3f} mV")

    # We leave beta at 0 in the model, so the 10 mV holds TOP's device capacitance, which
    # takes under 1 mV off the 525 mV step, and the reset switch's charge injection of
    # about -2.2 mV, which only the layout's capacitor takes back. A doubled step or a
    # swapped sign of VIN would move TOP by 525 mV or 2.26 V.
    assert by_hand == pytest.approx(0.6 + (128 * 1.2 - 240 * 1.1975) / 255, abs=1e-12)
    assert simulated == pytest.approx(by_hand, abs=10e-3)

    # the hold run and the conversion are the same circuit up to the MSB decision
    assert printed["hold_start_v"] == pytest.approx(simulated, abs=10e-6)


def test_post_script_reads_the_schematic_run(schematic_run, capsys):
    printed = convert.read_log((schematic_run / "run.log").read_text())
    status, found, out = post(schematic_run, capsys)
    print(out.out)
    assert status == 0
    assert set(found) == {"code_error", "top_min_v", "top_max_v", "mid_min_v", "mid_max_v", "top_drift_lsb"}
    assert float(found["top_min_v"]) <= printed["trial7_top_v"] <= float(found["top_max_v"])
    assert float(found["mid_min_v"]) < float(found["mid_max_v"])


def test_each_decision_falls_on_a_sample(schematic_run):
    # ngspice warns that the conversion's stops lie in the past, since they are set
    # while the hold run's time stands at its end, yet it still stops at each of them
    time = read_trace(schematic_run / convert.TRACE)["time"]
    for bit in range(8):
        assert np.min(np.abs(time - TIMING.decision(bit) * 1e-12)) < 0.5e-12, f"trial {bit}"
