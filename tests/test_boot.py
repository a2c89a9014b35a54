import functools
import re
import subprocess
import tomllib

import numpy as np
import pytest

from bench_loader import load_bench
from cdac import boot, plan
from cdac.boot import BITS, FULL_STEPS, PS, Timing
from cdac.measure import MeasureError

from conftest import ROOT

bench = load_bench("boot")

VDD, VREF = 1.8, 1.2
LSB = VREF / 255
TIMING = Timing()
BOOST = 0.8
FIGURES = {"boot_error_lsb", "boot_error_full_lsb", "boost_ratio_0v", "boost_ratio_1v2", "stress_v",
           "stress_thick_v", "startup_error_lsb", "hold_error_lsb", "startup_error_2ns_lsb"}


@functools.cache
def written(timing):
    """The trace names that the deck's wrdata line writes, after time, and the run's end in ps."""
    deck = boot.deck("u6", timing)
    names = re.search(r"^wrdata \S+ (.*)$", deck, re.MULTILINE).group(1).split()
    stop = int(re.search(r"^tran \S+ (\d+)p ", deck, re.MULTILINE).group(1))
    return names, stop


def wave(points, times):
    """A deck's PWL points at the times given, all in ps, with {vdd} set."""
    at = [time for time, _ in points]
    values = [VDD if value == "{vdd}" else value for _, value in points]
    return np.interp(times, at, values)


def run(timing=TIMING, extra=()):
    """Columns of an ideal run, sampled at every breakpoint of its waves, every read time
    and the extra times in ps. Every plate follows its VIN, SAMPX stands BOOST VDD over
    VIN while SAMP is high, and no thin-oxide pair exceeds VDD."""
    samp, vin, samples, _ = boot.main_waves(timing)
    hold_samp, hold_vin, hold_end = boot.hold_waves(timing)
    grid = {time for time, _ in samp + vin + hold_samp + hold_vin}
    grid |= {at for *_, at in samples} | {hold_end, written(timing)[1]} | set(extra)
    for pulse in timing.pulses:
        supply, pulse_samp, at = boot.startup_waves(pulse, timing)
        grid |= {time for time, _ in supply + pulse_samp} | {at}
    times = np.array(sorted(grid), dtype=float)

    high, level = wave(samp, times), wave(vin, times)
    flat = lambda value: np.full(len(times), value)
    sampx = level + BOOST * high
    values = {"v(samp)": high, "v(vin)": level, "v(sampx)": sampx, "v(vdd)": flat(VDD),
              "v(xa.up)": sampx, "v(xa.lp)": level, "v(xa.p)": level, "v(xa.cas)": flat(0.0),
              "v(xa.sampb)": VDD - high, "v(xa.sampd)": high, "v(xa.sampbd)": VDD - high,
              "v(atop)": flat(0.6), "v(amid)": flat(0.6), "v(rst)": flat(VDD), "v(vcm)": flat(0.6),
              "v(hvin)": wave(hold_vin, times)}
    for bit in BITS:
        values[f"v(ab{bit})"] = level
        values[f"v(hb{bit})"] = values["v(hvin)"]
    for index, pulse in enumerate(timing.pulses):
        supply, _, _ = boot.startup_waves(pulse, timing)
        values[f"v(s{index}vin)"] = flat(1.0)
        values[f"v(s{index}dd)"] = wave(supply, times)
        for bit in BITS:
            values[f"v(s{index}b{bit})"] = flat(1.0)
    return {"time": times * PS, **{name: np.array(values[name]) for name in written(timing)[0]}}


def spot(trace, ps):
    index = int(np.argmin(np.abs(trace["time"] - ps * PS)))
    assert abs(trace["time"][index] - ps * PS) < 0.01 * PS
    return index


def write(folder, trace, drop=()):
    names = [name for name in trace if name not in drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{trace[name][row]:.10e}" for name in names) for row in range(len(trace["time"]))]
    (folder / boot.TRACE).write_text("\n".join(lines) + "\n")
    return folder


def post(folder, capsys):
    status = bench.main(["--dir", str(folder), "--vdd", str(VDD), "--vref", str(VREF)])
    out = capsys.readouterr()
    return status, dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE)), out


def assert_fails(folder, capsys, match=None):
    with pytest.raises(MeasureError, match=match):
        boot.figures(folder, VDD, VREF)
    status, found, out = post(folder, capsys)
    assert status != 0 and found == {} and " = " not in out.out
    assert "boot bench failed" in out.err


def reads():
    """The main run's read time of each case's target, in ps."""
    _, _, samples, _ = boot.main_waves(TIMING)
    return {(start, target): at for start, target, value, at in samples[1::2]}


# deck

@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_committed_deck_is_the_generated_one(unit):
    assert (ROOT / "benches" / f"boot_{unit}.sp").read_text() == boot.deck(unit)


def test_every_read_lies_inside_the_run():
    names, stop = written(TIMING)
    assert set(boot.traced()) <= set(names)
    _, _, samples, _ = boot.main_waves(TIMING)
    last_window = samples[-1][3] + TIMING.edge + TIMING.after
    starts = [boot.startup_waves(pulse)[2] for pulse in TIMING.pulses]
    assert max(last_window, boot.hold_waves()[2], *starts) < stop


# stress windows

def test_windows_pair_each_rise_with_its_fall():
    # each window opens where SAMP starts to rise and closes after it is back at VSS
    _, _, samples, _ = boot.main_waves(TIMING)
    windows = boot.stress_windows(run(), VDD, TIMING.after * PS)
    expected = [((at - TIMING.sample - TIMING.edge) * PS, (at + TIMING.edge + TIMING.after) * PS)
                for *_, at in samples]
    assert len(windows) == len(samples) == 24
    assert np.allclose(windows, expected, rtol=0, atol=1e-15)


def cut(trace, first, last):
    keep = (trace["time"] >= first * PS) & (trace["time"] <= last * PS)
    return {name: values[keep] for name, values in trace.items()}


@pytest.mark.parametrize("shape", ["ends high", "starts high", "starts and ends high", "never rises"])
def test_unpaired_samp_fails(shape):
    _, _, samples, end = boot.main_waves(TIMING)
    first, last = samples[0][3] - 1000, samples[-1][3] - 1000
    trace = run(extra=(first, last))
    trace = {"ends high": lambda: cut(trace, 0, last),
             "starts high": lambda: cut(trace, first, end),
             "starts and ends high": lambda: cut(trace, first, last),
             "never rises": lambda: dict(trace, **{"v(samp)": np.zeros(len(trace["time"]))})}[shape]()
    with pytest.raises(MeasureError, match="not in pairs"):
        boot.stress_windows(trace, VDD, TIMING.after * PS)


# stress

ONE = ("one", "nfet", "v(d1)", "v(g1)", "v(s1)")
TWO = ("two", "pfet", "v(d2)", "v(g2)", None)
# drain, gate and source that put 1.8 V on one pair and 0.9 V on the other two
TERMINALS = {"gs": (0.6, 1.5, -0.3), "gd": (-0.3, 1.5, 0.6), "ds": (1.5, 0.6, -0.3)}
# drain and gate over a grounded source, 1.8 V from drain to source
GROUNDED = (1.8, 0.45, 0.0)


def middle(sample):
    """A time in ps half way through a sample of the main run."""
    return reads()[boot.sampling_cases()[sample]] - TIMING.sample // 2


def devices_trace(extra=()):
    trace = run(extra=extra)
    quiet = {name: np.zeros(len(trace["time"])) for name in ("v(d1)", "v(g1)", "v(s1)", "v(d2)", "v(g2)")}
    return {"time": trace["time"], "v(samp)": trace["v(samp)"], **quiet}


def put(trace, ps, nets, terminals, scale=1.0):
    index = spot(trace, ps)
    for net, volts in zip(nets, terminals):
        if net:
            trace[net][index] = scale * volts


def peaks_of(trace, devices):
    return boot.stress(trace, devices, boot.stress_windows(trace, VDD, TIMING.after * PS))


@pytest.mark.parametrize("listed", [(ONE, TWO), (TWO, ONE)], ids=["one listed first", "two listed first"])
@pytest.mark.parametrize("larger", ["one", "two"])
def test_stress_names_the_device_and_pair_of_the_larger_peak(listed, larger):
    first, second = middle(1), middle(6)
    trace = devices_trace((first, second))
    put(trace, first, ONE[2:], TERMINALS["gs"], (1.85 if larger == "one" else 1.75) / 1.8)
    put(trace, second, TWO[2:], GROUNDED, (1.85 if larger == "two" else 1.75) / 1.8)
    peaks = peaks_of(trace, list(listed))
    assert peaks["one"][:2] == (pytest.approx(1.85 if larger == "one" else 1.75), "gs")
    assert peaks["two"][:2] == (pytest.approx(1.85 if larger == "two" else 1.75), "ds")
    name, volts, pair, at = boot.worst(peaks, ("nfet", "pfet"), list(listed))
    assert (name, volts, pair) == (larger, pytest.approx(1.85), "gs" if larger == "one" else "ds")
    assert at == pytest.approx((first if larger == "one" else second) * PS, abs=1e-15)


@pytest.mark.parametrize("later", [False, True], ids=["peak first", "peak second"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("pair", TERMINALS)
def test_each_pair_of_a_device_can_peak(pair, sign, later):
    peak, other = (middle(8), middle(3)) if later else (middle(3), middle(8))
    trace = devices_trace((peak, other))
    put(trace, peak, ONE[2:], TERMINALS[pair], sign)
    runner_up = next(name for name in TERMINALS if name != pair)
    put(trace, other, ONE[2:], TERMINALS[runner_up], sign * 1.7 / 1.8)
    volts, found, at = peaks_of(trace, [ONE])["one"]
    assert (volts, found) == (pytest.approx(1.8), pair)
    assert at == pytest.approx(peak * PS, abs=1e-15)


def window_times(sample):
    """(rise start, first high sample, window end) of a sample of the main run, in ps."""
    at = reads()[boot.sampling_cases()[sample]]
    return at - TIMING.sample - TIMING.edge, at - TIMING.sample, at + TIMING.edge + TIMING.after


@pytest.mark.parametrize("offset, counted", [
    (lambda rise, high, end: end - 1, True),
    (lambda rise, high, end: end + 1, False),
    (lambda rise, high, end: high, True),
    (lambda rise, high, end: rise - 1, False),
], ids=["1 ps before the window ends", "1 ps after it", "first sample with SAMP high", "1 ps before SAMP rises"])
def test_a_value_outside_the_windows_is_ignored(offset, counted):
    when, inside = offset(*window_times(5)), middle(2)
    trace = devices_trace((when, inside))
    put(trace, when, ONE[2:], TERMINALS["gd"], 1.9 / 1.8)
    put(trace, inside, ONE[2:], TERMINALS["gd"], 1.0 / 1.8)
    volts, _, at = peaks_of(trace, [ONE])["one"]
    assert volts == pytest.approx(1.9 if counted else 1.0)
    assert at == pytest.approx((when if counted else inside) * PS, abs=1e-15)


def test_a_peak_on_the_rising_edge_of_samp_counts():
    # the tt 27 C schematic run peaked at XMX vgd 1.8915 V at 140.24 ns, SAMP at 0.72 V,
    # where windows opened at VDD/2 read 1.8787 V
    rise, _, _ = window_times(1)
    when, inside = rise + 40, middle(2)
    trace = devices_trace((when, inside))
    put(trace, when, ONE[2:], TERMINALS["gd"], 1.9 / 1.8)
    put(trace, inside, ONE[2:], TERMINALS["gd"], 1.0 / 1.8)
    assert peaks_of(trace, [ONE])["one"][0] == pytest.approx(1.9)


def test_stress_without_devices_samples_or_columns_fails():
    trace = devices_trace()
    windows = boot.stress_windows(trace, VDD, TIMING.after * PS)
    with pytest.raises(MeasureError, match="no device to read"):
        boot.stress(trace, [], windows)
    with pytest.raises(MeasureError, match="no sample lies inside"):
        boot.stress(trace, [ONE], [(-2.0, -1.0)])
    with pytest.raises(MeasureError, match=r"holds no v\(xa\.z\)"):
        boot.stress(trace, [ONE, ("XMZ", "nfet", "v(xa.z)", "v(g1)", None)], windows)


# thin against thick oxide

@pytest.mark.parametrize("thick", [2.6, 1.2], ids=["thick higher", "thick lower"])
@pytest.mark.parametrize("order", ["as planned", "reversed"])
def test_worst_keeps_thin_and_thick_oxide_apart(thick, order):
    devices = boot.stress_devices()
    if order == "reversed":
        devices = devices[::-1]
    peaks = {name: (1.0, "gs", 1e-9) for name, *_ in devices}
    peaks.update({"XMC": (thick, "ds", 2e-9), "XI2P": (1.88, "ds", 3e-9), "reset_top": (1.87, "gd", 4e-9)})
    assert boot.worst(peaks, ("nfet", "pfet"), devices) == ("XI2P", 1.88, "ds", 3e-9)
    assert boot.worst(peaks, ("nfet_g5v0d10v5",), devices) == ("XMC", thick, "ds", 2e-9)
    with pytest.raises(MeasureError, match="no device of nfet_g5v0d10v5"):
        boot.worst(peaks, ("nfet_g5v0d10v5",), [device for device in devices if device[0] != "XMC"])


# boot error

def with_plates(errors, timing=TIMING):
    """A run with plates off VIN by the LSB given: {(read time in ps, bit): LSB}."""
    trace = run(timing)
    for (at, bit), error in errors.items():
        index = spot(trace, at)
        trace[f"v(ab{bit})"][index] = trace["v(vin)"][index] + error * LSB
    return trace


@pytest.mark.parametrize("case", [(0.0, 0.9), (1.2, 1.0), (1.2, 1.1)])
@pytest.mark.parametrize("bit, error", [(7, 1.0), (4, -1.0)])
def test_one_lsb_at_one_read(tmp_path, case, bit, error):
    found, notes = boot.figures(write(tmp_path, with_plates({(reads()[case], bit): error})), VDD, VREF)
    assert found["boot_error_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert found["boot_error_full_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f"case {case[0]:g} V to {case[1]:g} V: 1.0000 LSB" in notes


@pytest.mark.parametrize("spots", [
    {((0.0, 0.95), 7): 0.6, ((1.2, 1.05), 4): -0.9},
    {((0.0, 0.95), 7): -0.9, ((1.2, 1.05), 4): 0.6},
    {((0.0, 1.05), 6): 0.3, ((0.0, 1.05), 5): 0.9},
    {((0.0, 1.05), 6): 0.9, ((0.0, 1.05), 5): 0.3},
], ids=["later case", "earlier case", "lower bit", "higher bit"])
def test_largest_error_over_bits_and_cases(tmp_path, spots):
    trace = with_plates({(reads()[case], bit): error for (case, bit), error in spots.items()})
    found, _ = boot.figures(write(tmp_path, trace), VDD, VREF)
    assert found["boot_error_lsb"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("full", [{(1.2, 0.0): 3.0, (0.0, 1.2): 2.0}, {(1.2, 0.0): 2.0, (0.0, 1.2): -3.0}])
def test_full_scale_steps_are_kept_apart(tmp_path, full):
    errors = {(reads()[case], 7): error for case, error in full.items()}
    errors[reads()[(1.2, 1.1)], 5] = 0.2
    found, _ = boot.figures(write(tmp_path, with_plates(errors)), VDD, VREF)
    assert set(FULL_STEPS) == set(full)
    assert found["boot_error_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert found["boot_error_full_lsb"] == pytest.approx(3.0, abs=1e-6)


def test_only_each_target_is_read(tmp_path):
    # the sample before each case settles VIN at the case's start value and is not judged
    _, _, samples, _ = boot.main_waves(TIMING)
    errors = {(at, 7): 5.0 for *_, at in samples[0::2]}
    found, _ = boot.figures(write(tmp_path, with_plates(errors)), VDD, VREF)
    assert found["boot_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["boot_error_full_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("figure, prefix, at", [
    ("startup_error_lsb", "s0", boot.startup_waves(TIMING.pulses[0])[2]),
    ("startup_error_2ns_lsb", "s1", boot.startup_waves(TIMING.pulses[1])[2]),
    ("hold_error_lsb", "h", boot.hold_waves()[2]),
])
def test_start_up_and_hold_read_their_own_time(tmp_path, figure, prefix, at):
    trace = run()
    index = spot(trace, at)
    trace[f"v({prefix}b6)"][index] = trace[f"v({prefix}vin)"][index] - LSB
    found, _ = boot.figures(write(tmp_path, trace), VDD, VREF)
    errors = {name: value for name, value in found.items() if name.endswith("_lsb")}
    assert errors.pop(figure) == pytest.approx(1.0, abs=1e-6)
    assert errors == pytest.approx(dict.fromkeys(errors, 0.0), abs=1e-9)


# boost ratio

def test_boost_ratio_at_the_first_sample_of_each_start(tmp_path):
    _, _, samples, _ = boot.main_waves(TIMING)
    first = {value: at for *_, value, at in reversed(samples)}
    trace = run()
    trace["v(sampx)"][spot(trace, first[0.0])] = 0.0 + 0.87 * VDD
    trace["v(sampx)"][spot(trace, first[1.2])] = 1.2 + 0.83 * VDD
    found, _ = boot.figures(write(tmp_path, trace), VDD, VREF)
    assert found["boost_ratio_0v"] == pytest.approx(0.87, abs=1e-9)
    assert found["boost_ratio_1v2"] == pytest.approx(0.83, abs=1e-9)
    # every later sample at 0 V or 1.2 V keeps BOOST, 0.8
    assert first[0.0] == samples[0][3] != reads()[(1.2, 0.0)]


# broken runs

@pytest.mark.parametrize("column", ["v(xa.up)", "v(samp)", "v(sampx)", "v(ab6)", "v(s1b7)", "v(hb4)", "v(s0vin)"])
def test_a_missing_column_fails(tmp_path, capsys, column):
    assert_fails(write(tmp_path, run(), drop={column}), capsys, match=rf"holds no {re.escape(column)}")


def test_a_device_the_trace_lacks_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(plan.BOOT_DEVICES, "XMZ", ("nfet", 1.0, 0.15, "Z", "SAMP", "VSS", "VSS"))
    assert_fails(write(tmp_path, run()), capsys, match=r"holds no v\(xa\.z\)")


def garble(text, how):
    lines = text.splitlines()
    if how == "not a number":
        lines[40] = lines[40].replace(lines[40].split()[3], "1.8.0", 1)
    elif how == "short row":
        lines[40] = lines[40].rsplit(" ", 1)[0]
    elif how == "time not rising":
        lines[40], lines[41] = lines[41], lines[40]
    elif how == "nan":
        lines[40] = lines[40].replace(lines[40].split()[5], "nan", 1)
    elif how == "header only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, message", [
    ("not a number", "line 41 holds no number"),
    ("short row", "line 41 holds 36 fields, not 37"),
    ("time not rising", "line 42: time does not rise"),
    ("nan", "line 41 holds a value that is not finite"),
    ("header only", "holds 0 samples"),
    ("empty", "is empty"),
    ("no file", "does not exist"),
])
def test_a_garbled_trace_fails(tmp_path, capsys, how, message):
    path = write(tmp_path, run()) / boot.TRACE
    if how == "no file":
        path.unlink()
    else:
        path.write_text(garble(path.read_text(), how))
    assert_fails(tmp_path, capsys, match=message)


@pytest.mark.parametrize("good", [True, False], ids=["good run", "garbled run"])
def test_post_script_exit_status(tmp_path, good):
    path = write(tmp_path, run()) / boot.TRACE
    if not good:
        path.write_text(garble(path.read_text(), "short row"))
    command = [str(ROOT / "build" / "venv" / "bin" / "python"), "benches/boot.py", "--dir", str(tmp_path),
               "--vdd", str(VDD), "--vref", str(VREF)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = re.findall(r"^(\w+) = \S+$", done.stdout, re.MULTILINE)
    if good:
        assert done.returncode == 0 and set(printed) == FIGURES
    else:
        assert done.returncode != 0 and printed == [] and done.stdout == ""
        assert "boot bench failed" in done.stderr


def test_post_script_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "run under signoff" in captured.err


# printed figures against the rows

def stress_rows():
    rows = tomllib.loads((ROOT / "signoff" / "cdac.toml").read_text())["spec"]
    return {row["name"]: row for row in rows if row["name"] in ("stress", "stress_high")}


def test_stress_rows_hold_the_kit_limit():
    rows = stress_rows()
    assert set(rows) == {"stress", "stress_high"}
    for row in rows.values():
        assert row["figure"] == "boot.stress_v" and row["max"] == 1.95
    assert "corners" not in rows["stress"]
    assert rows["stress_high"]["corners"] == ["ff_m40"] and rows["stress_high"]["at"] == {"vdd": 1.95}


@pytest.mark.parametrize("peak, printed, over", [(1.9501, "1.950100", True), (1.9499, "1.949900", False)])
def test_post_script_prints_six_places(tmp_path, capsys, peak, printed, over):
    # the cascode's source rises while SAMP is high, so XMS, thin oxide, takes the peak
    when = middle(4)
    trace = run(extra=(when,))
    trace["v(xa.cas)"][spot(trace, when)] = peak
    status, found, out = post(write(tmp_path, trace), capsys)
    assert status == 0 and set(found) == FIGURES
    assert found["stress_v"] == printed
    assert all(re.fullmatch(r"-?\d+\.\d{6}", value) for value in found.values())
    assert any(line.startswith("stress peak XMS v") for line in out.out.splitlines())
    for row in stress_rows().values():
        assert (float(found["stress_v"]) > row["max"]) == over


# timing

@pytest.mark.parametrize("change", [
    {"edge": 0}, {"low": -20000}, {"sample": True}, {"ramp": 1e6}, {"settle": 100000.0}, {"hold": 0},
    {"vin_edge": -1}, {"after": 0}, {"step": False},
    {"pulses": ()}, {"pulses": (10000, 100)}, {"pulses": (99,)}, {"pulses": (True,)}, {"pulses": (2000.0,)},
    {"vin_edge": 10000}, {"sample": 2000, "vin_edge": 1000}, {"step": 10000000},
], ids=lambda change: " ".join(f"{name}={value!r}" for name, value in change.items()))
def test_timing_refuses_garbled_values(change):
    with pytest.raises(ValueError):
        Timing(**change)


@pytest.mark.parametrize("change", [
    {"pulses": (1000,)}, {"vin_edge": 9999}, {"sample": 2001, "vin_edge": 1000}, {"step": 9999999}, {"after": 1},
])
def test_timing_takes_one_ps_past_each_limit(change):
    assert Timing(**change)


def test_timing_refuses_a_hold_step_within_the_vin_edge():
    with pytest.raises(ValueError):
        Timing(step=1000)
    assert Timing(step=1005)


@pytest.mark.parametrize("pulses", [(10000, 2000, 2500), (10000, 2000, 2000)])
def test_pulses_that_would_share_a_figure_are_refused(pulses):
    with pytest.raises(ValueError):
        Timing(pulses=pulses)


def test_every_start_up_pulse_has_its_own_figure(tmp_path):
    timing = Timing(pulses=(10000, 2000, 3000))
    found, _ = boot.figures(write(tmp_path, run(timing)), VDD, VREF, timing)
    assert len([name for name in found if name.startswith("startup_error")]) == 3
