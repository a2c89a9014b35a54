import re
from pathlib import Path

import pytest

from conftest import signoff_sim
from bench_loader import load_bench
from cdac.measure import MeasureError, read_named

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.2 / 255

bench = load_bench("sampling")


def log(sampled, settled):
    lines = [f"sampled_top_v_{mv} = {value:.10e}" for mv, value in sampled.items()]
    lines += [f"settled_top_v_{mv} = {value:.10e}" for mv, value in settled.items()]
    return "Circuit: * run at ss\n" + "\n".join(lines) + "\n"


SETTLED = {900: 0.3549, 950: 0.3079, 1000: 0.2608, 1050: 0.2138, 1100: 0.1667}


def sampled_with(errors):
    return {mv: SETTLED[mv] + errors.get(mv, 0.0) * LSB for mv in SETTLED}


# reader

def test_log_reads_back():
    sampled = sampled_with({1000: 0.7})
    read_sampled, read_settled = bench.read_log(log(sampled, SETTLED))
    assert read_sampled == pytest.approx(sampled, rel=1e-9)
    assert read_settled == pytest.approx(SETTLED, rel=1e-9)


@pytest.mark.parametrize("worst", [900, 1100])
def test_largest_error_is_taken_in_either_order(worst):
    errors = {900: 0.1, 950: -0.2, 1000: 0.3, 1050: 0.25, 1100: 0.1}
    errors[worst] = -0.45
    sampled = sampled_with(errors)
    for order in (sorted(SETTLED), sorted(SETTLED, reverse=True)):
        ordered = {mv: sampled[mv] for mv in order}
        error, level = bench.sampling_error(ordered, SETTLED, 1.2)
        assert level == worst
        assert error == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("drop, message", [
    ("sampled_top_v_1050", "1 of 5 values of sampled_top_v_ are missing: sampled_top_v_1050"),
    ("settled_top_v_900", "1 of 5 values of settled_top_v_ are missing: settled_top_v_900"),
])
def test_missing_level_fails(drop, message):
    text = re.sub(rf"^{drop} = .*$", "", log(sampled_with({}), SETTLED), flags=re.MULTILINE)
    with pytest.raises(MeasureError, match=message):
        bench.read_log(text)


@pytest.mark.parametrize("change, message", [
    (("sampled_top_v_950 = ", "sampled_top_v_950 = nan"), "holds no number|holds nan"),
    (("settled_top_v_1000 = ", "settled_top_v_1000 "), "can't be read"),
    (("settled_top_v_1100 = ", "settled_top_v_1150 = "), "prints settled_top_v_1150"),
])
def test_bad_log_fails(change, message):
    text = log(sampled_with({}), SETTLED).replace(*change)
    with pytest.raises(MeasureError, match=message):
        bench.read_log(text)


def test_levels_that_differ_fail():
    sampled = sampled_with({})
    del sampled[950]
    with pytest.raises(MeasureError, match="were sampled but"):
        bench.sampling_error(sampled, SETTLED, 1.2)


def test_deck_runs_the_levels_that_are_read():
    deck = (ROOT / "benches" / "sampling.sp").read_text()
    levels = re.search(r"^\s*foreach mv (.*)$", deck, re.MULTILINE).group(1).split()
    assert [int(level) for level in levels] == list(bench.LEVELS_MV)


def test_post_script_prints_the_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(sampled_with({1050: 0.3}), SETTLED))
    assert bench.main(["--dir", str(tmp_path), "--vref", "1.2"]) == 0
    assert "sampling_error_lsb = 0.3000" in capsys.readouterr().out.splitlines()


def test_post_script_without_a_log_fails(tmp_path, capsys):
    assert bench.main(["--dir", str(tmp_path), "--vref", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "sampling_error_lsb" not in captured.out
    assert "sampling bench failed" in captured.err


# review case S2 on the u6 schematic

@pytest.fixture(scope="module")
def sampling_run(tmp_path_factory):
    folder = signoff_sim("sampling", ["ss_m40"], tmp_path_factory.mktemp("sampling"))["ss_m40"]
    sampled, settled = bench.read_log((folder / "run.log").read_text())
    error = read_named((folder / "post.log").read_text(), "sampling_error_lsb", ["sampling_error_lsb"])
    print("VIN (mV)  TOP after 100 ns  after 1 us  error (LSB)")
    for mv in bench.LEVELS_MV:
        print(f"{mv:8d}  {sampled[mv]:16.5f}  {settled[mv]:10.5f}  {(sampled[mv] - settled[mv]) / LSB:11.3f}")
    print(f"u6 ss_m40 sampling_error_lsb = {error['sampling_error_lsb']:.4f}")
    return error["sampling_error_lsb"]


def test_sampling_error_at_ss_m40(sampling_run):
    assert sampling_run <= 0.5
