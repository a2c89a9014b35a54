import math
from pathlib import Path

import numpy as np
import pytest

from bench_loader import load_bench
from cdac.measure import MeasureError, run_ngspice
from cdac.settle import read_trace, rising_edge, settle_time, value_at

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

bench = load_bench("settle")

VDD, VREF = 1.8, 1.2
LSB = VREF / 255
BAND = 0.5 * LSB
WINDOW = 200e-9
EDGE = 10e-9
STEP = 0.6
TAU = 1e-9
NS = 1e-9


def write(path, columns):
    """A wrdata file as the deck writes it, with one time column and a header."""
    lines = [" ".join(columns)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def trace(top, stop=250 * NS, step=0.05 * NS, drive="v(dp7)"):
    """TOP as a function of the time since a DP edge whose 50% point is at EDGE."""
    time = np.arange(0, stop + step / 2, step)
    rise = np.clip((time - EDGE) / (0.1 * NS) + 0.5, 0, 1) * VDD
    columns = {"time": time, "v(top)": np.array([top(moment - EDGE) for moment in time])}
    for name in ("v(dp7)", "v(dp4)"):
        columns[name] = rise if name == drive else np.zeros_like(time)
    return columns


def exponential(tau, step=STEP):
    return lambda since: 0.0 if since < 0 else step * (1 - math.exp(-since / tau))


def measure(columns):
    edge = rising_edge(columns, "v(dp7)", VDD / 2)
    return settle_time(columns, "v(top)", edge, BAND, WINDOW)


# the measurement

def test_exponential_settles_as_by_hand():
    assert measure(trace(exponential(TAU))) == pytest.approx(TAU * math.log(STEP / BAND), rel=1e-3)


@pytest.mark.parametrize("offset, expected", [
    (0.49, TAU * math.log(STEP / BAND)),
    (0.51, (199 + 0.05 * 0.01 / 0.51) * NS),
])
def test_band_edge_held_until_the_window_end(offset, expected):
    # a plateau offset LSB from the final value until 199.025 ns, and a jump after
    # the window that must not count
    def top(since):
        if 150 * NS <= since < 199.025 * NS:
            return STEP + offset * LSB
        if since > WINDOW + 1 * NS:
            return STEP + 10 * LSB
        return exponential(TAU)(since)

    assert measure(trace(top)) == pytest.approx(expected, abs=0.001 * NS)


def test_ringing_back_out_counts_the_later_exit():
    def top(since):
        bump = max(0.0, 1 - abs(since - 51 * NS) / NS) * LSB
        return exponential(TAU)(since) + bump

    # the bump leaves the band at 50.5 ns and comes back at 51.5 ns
    assert measure(trace(top)) == pytest.approx(51.5 * NS, abs=0.01 * NS)


def test_last_crossing_is_interpolated():
    columns = {
        "time": np.array([0, 9.9, 10.1, 12, 14, 300]) * NS,
        "v(top)": np.array([0, 0, 0, STEP - 3 * BAND, STEP, STEP]),
        "v(dp7)": np.array([0, 0, VDD, VDD, VDD, VDD]),
    }
    # 12 ns is 3 bands out and 14 ns is on the final value, so the band is met at 2/3 of the way
    assert measure(columns) == pytest.approx((12 + 2 * 2 / 3 - 10) * NS, abs=1e-15)


def test_falling_step_settles_too():
    assert measure(trace(lambda since: STEP - exponential(TAU)(since))) == pytest.approx(
        TAU * math.log(STEP / BAND), rel=1e-3)


def test_window_past_the_trace_fails():
    with pytest.raises(MeasureError, match="runs past the trace's end"):
        measure(trace(exponential(TAU), stop=EDGE + 150 * NS))


def test_trace_that_never_leaves_the_band_fails():
    with pytest.raises(MeasureError, match="never leaves"):
        measure(trace(lambda since: 0.4 * LSB if since > 0 else 0.0))


def test_plate_still_outside_at_the_window_end_fails():
    columns = trace(exponential(100 * NS))
    with pytest.raises(MeasureError, match="still .* at the window's end"):
        settle_time(columns, "v(top)", EDGE, BAND, WINDOW, target=STEP)


@pytest.mark.parametrize("drive, message", [
    (np.zeros(5), "rises through 0.9 V 0 times"),
    (np.array([0, VDD, 0, VDD, VDD]), "rises through 0.9 V 2 times"),
])
def test_edge_must_rise_once(drive, message):
    columns = {"time": np.arange(5) * NS, "v(dp7)": drive}
    with pytest.raises(MeasureError, match=message):
        rising_edge(columns, "v(dp7)", VDD / 2)


def test_nan_in_a_trace_fails():
    columns = trace(exponential(TAU))
    columns["v(top)"][3000] = math.nan
    with pytest.raises(MeasureError, match="v\\(top\\) holds a value that is not finite"):
        measure(columns)


def test_missing_column_and_time_outside_fail():
    columns = trace(exponential(TAU))
    with pytest.raises(MeasureError, match="holds no v\\(dp6\\)"):
        rising_edge(columns, "v(dp6)", VDD / 2)
    with pytest.raises(MeasureError, match="outside the trace"):
        value_at(columns, "v(top)", 300 * NS)


# the trace files

def test_trace_file_reads_back(tmp_path):
    columns = trace(exponential(TAU))
    read = read_trace(write(tmp_path / "settle_msb.txt", columns))
    assert list(read) == ["time", "v(top)", "v(dp7)", "v(dp4)"]
    assert measure(read) == pytest.approx(measure(columns), rel=1e-9)


GOOD = "time v(top) v(dp7)\n0 0 0\n1e-9 0.1 1.8\n2e-9 0.2 1.8\n"


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    ("time v(top) v(dp7)\n", "holds 0 samples"),
    ("0 0 0\n1e-9 0.1 1.8\n2e-9 0.2 1.8\n", "not a header"),
    (GOOD.replace("0.1 1.8", "0.1"), "line 3 holds 2 fields, not 3"),
    (GOOD.replace("0.1 1.8", "0.1 1.8 4"), "line 3 holds 4 fields, not 3"),
    (GOOD.replace("0.1 1.8", "0.1 1.8.0"), "line 3 holds no number"),
    (GOOD.replace("0.1 1.8", "Error: 1.8"), "line 3 holds no number"),
    (GOOD.replace("0.1 1.8", "nan 1.8"), "line 3 holds a value that is not finite"),
    (GOOD.replace("0.1 1.8", "0.1 inf"), "line 3 holds a value that is not finite"),
    (GOOD.replace("2e-9", "1e-9"), "line 4: time does not rise"),
])
def test_bad_trace_file_fails(tmp_path, text, message):
    path = tmp_path / "settle_msb.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_trace(path)


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_trace(tmp_path / "settle_msb.txt")


# the post script

def write_cases(folder, taus):
    for case, tau in taus.items():
        path, drive = bench.CASES[case]
        write(folder / path, trace(exponential(tau), drive=drive))


@pytest.mark.parametrize("taus", [
    {"msb": 1 * NS, "carry_127": 2 * NS, "carry_15": 1.5 * NS},
    {"msb": 1 * NS, "carry_127": 1.5 * NS, "carry_15": 2 * NS},
])
def test_post_script_takes_the_slower_carry_in_either_order(tmp_path, taus):
    write_cases(tmp_path, taus)
    values = bench.figures(tmp_path, VDD, VREF)
    assert values["msb_settle_ns"] == pytest.approx(1 * math.log(STEP / BAND), rel=1e-3)
    assert values["carry_settle_ns"] == pytest.approx(2 * math.log(STEP / BAND), rel=1e-3)


def test_post_script_prints_the_figures(tmp_path, capsys):
    write_cases(tmp_path, {"msb": 1 * NS, "carry_127": 2 * NS, "carry_15": 1.5 * NS})
    assert bench.main(["--dir", str(tmp_path), "--vdd", "1.8", "--vref", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["msb_settle_ns", "carry_settle_ns"]


@pytest.mark.parametrize("damage", ["missing", "empty", "nan"])
def test_post_script_fails_on_a_bad_trace(tmp_path, capsys, damage):
    write_cases(tmp_path, {"msb": 1 * NS, "carry_127": 2 * NS, "carry_15": 1.5 * NS})
    path = tmp_path / bench.CASES["carry_15"][0]
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace(lines[100].split()[1], "nan", 1)
        path.write_text("\n".join(lines))
    assert bench.main(["--dir", str(tmp_path), "--vdd", "1.8", "--vref", "1.2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "settle bench failed" in captured.err


def test_post_script_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "run under signoff" in capsys.readouterr().err


# hand calculation

def test_settle_bench_on_an_rc_agrees_with_the_hand_calculation(tmp_path):
    # The block is replaced by a source that follows the DP code, behind 1 kOhm and
    # 1 pF, and the deck, its traces and the post script run as they do on cdac8.
    deck = (ROOT / "benches" / "settle.sp").read_text().splitlines()
    stand_in = (CASES / "cdac8_rc.spice").read_text()
    text = "\n".join([deck[0], ".param vdd=1.8", ".param vref=1.2", stand_in] + deck[1:]) + "\n"
    (tmp_path / "settle.sp").write_text(text)
    run_ngspice(tmp_path, "settle.sp")
    values = bench.figures(tmp_path, VDD, VREF)

    # MSB: a 128 LSB step, tau ln(128 / 0.5) from the middle of a 0.1 ns edge
    msb = 1.0 * math.log(128 / 0.5)
    # 127 to 128: DP[6:0] fall 2.1 ns before DP[7] rises, so 127 e^-2.1 of the fall is
    # still to come when the rise starts
    carry_127 = 1.0 * math.log((128 - 127 * math.exp(-2.1)) / 0.5)
    carry_15 = 1.0 * math.log((16 - 15 * math.exp(-2.1)) / 0.5)
    print(f"msb {values['msb_settle_ns']:.4f} ns against {msb:.4f} ns by hand, "
          f"carry {values['carry_settle_ns']:.4f} ns against {max(carry_127, carry_15):.4f} ns")
    assert values["msb_settle_ns"] == pytest.approx(msb, rel=0.01)
    assert values["carry_settle_ns"] == pytest.approx(max(carry_127, carry_15), rel=0.01)
    assert msb == pytest.approx(5.545, abs=0.001)
