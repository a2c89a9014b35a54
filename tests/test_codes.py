import math
from fractions import Fraction

import pytest

from cdac import codes
from cdac.measure import MeasureError

STEP = 1.2 / 255


def line(chosen=range(256)):
    return {code: code * STEP for code in chosen}


# code sets

def test_first_plan_set_holds_49_codes():
    chosen = codes.code_set(2)
    assert len(chosen) == 49
    assert chosen[:5] == [0, 1, 15, 16, 17]
    assert chosen[-5:] == [239, 240, 241, 254, 255]


def test_vxx_set_holds_every_carry_and_the_end_codes():
    chosen = codes.code_set(codes.VXX_ENDS)
    assert len(chosen) == 74
    assert set(range(17)) | set(range(239, 256)) <= set(chosen)
    assert all({16 * k - 1, 16 * k, 16 * k + 1} <= set(chosen) for k in range(1, 16))
    assert chosen == sorted(set(chosen))


def test_carry_codes_of_a_3_plus_3_split():
    assert codes.carry_codes(bits=6, split=3)[:6] == [7, 8, 9, 15, 16, 17]
    assert len(codes.carry_codes(bits=6, split=3)) == 21


@pytest.mark.parametrize("ends", [0, 129, -1, 2.5, True, "17", None])
def test_bad_end_count_fails(ends):
    with pytest.raises(MeasureError, match="ends must be a whole number from 1 to 128"):
        codes.code_set(ends)


@pytest.mark.parametrize("ends", [1, 128])
def test_end_count_at_its_limits(ends):
    assert codes.code_set(ends)[0] == 0 and codes.code_set(ends)[-1] == 255


def test_split_past_the_bits_fails():
    with pytest.raises(MeasureError, match="split must be a whole number from 1 to 7"):
        codes.carry_codes(split=8)


# linearity

def test_straight_line_scores_zero():
    result = codes.linearity(line(codes.code_set(codes.VXX_ENDS)))
    assert result.lsb == pytest.approx(STEP)
    assert max(abs(value) for value in result.inl.values()) < 1e-12
    assert max(abs(value) for value in result.dnl.values()) < 1e-12
    assert result.no_missing_code


def test_offset_and_gain_cancel_in_the_end_point_fit():
    volts = {code: 0.3 + 1.07 * value for code, value in line().items()}
    result = codes.linearity(volts)
    assert result.lsb == pytest.approx(1.07 * STEP)
    assert abs(result.worst_inl[1]) < 1e-12


def test_only_steps_between_measured_neighbours_count():
    result = codes.linearity(line([0, 1, 15, 16, 17, 200, 255]))
    assert sorted(result.dnl) == [0, 15, 16]
    assert sorted(result.inl) == [0, 1, 15, 16, 17, 200, 255]


@pytest.mark.parametrize("share, missing", [(0.0, True), (1e-6, False), (-1e-6, True)])
def test_missing_code_at_and_either_side_of_minus_1(share, missing):
    volts = line()
    volts[4] = volts[3] + share * STEP
    result = codes.linearity(volts)
    assert result.dnl[3] == pytest.approx(share - 1, abs=1e-9)
    assert result.no_missing_code is not missing


@pytest.mark.parametrize("top, passes", [(0.0, False), (1e-9, True)])
def test_full_scale_must_lie_above_code_0(top, passes):
    volts = {0: 0.0, 1: top / 255, 255: top}
    if passes:
        assert codes.linearity(volts).lsb == pytest.approx(top / 255)
    else:
        with pytest.raises(MeasureError, match="must lie above V_0"):
            codes.linearity(volts)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_inl_in_both_orders(first, second):
    volts = line()
    volts[40] += first * STEP
    volts[200] -= second * STEP
    code, value = codes.linearity(volts).worst_inl
    assert (code, value) == ((40, pytest.approx(first)) if first > second else (200, pytest.approx(-second)))


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_dnl_in_both_orders(first, second):
    volts = line([0, 40, 41, 200, 201, 255])
    volts[41] += first * STEP
    volts[201] -= second * STEP
    code, value = codes.linearity(volts).worst_dnl
    assert (code, value) == ((40, pytest.approx(first)) if first > second else (200, pytest.approx(-second)))


@pytest.mark.parametrize("noise, code", [(0.0, 3), (1e-12, 3), (1e-8, 9)])
def test_lowest_code_wins_a_tie(noise, code):
    volts = line()
    volts[9] += (0.25 + noise) * STEP
    volts[3] -= 0.25 * STEP
    assert codes.linearity(volts).worst_inl[0] == code


def test_exact_values_stay_exact():
    volts = {code: Fraction(code, 255) for code in range(256)}
    volts[4] = volts[3]
    result = codes.linearity(volts)
    assert result.dnl[3] == -1 and result.inl[4] == -1
    assert not result.no_missing_code


@pytest.mark.parametrize("volts, message", [
    ([code * STEP for code in range(256)], "mapping from code to volts, not list"),
    ({code: value for code, value in line().items() if code != 0}, "code 0 is not measured"),
    ({code: value for code, value in line().items() if code != 255}, "code 255 is not measured"),
    ({**line(), 7: math.nan}, "V_xx of code 7 is nan"),
    ({**line(), 7: math.inf}, "V_xx of code 7 is inf"),
    ({**line(), 7: None}, "V_xx of code 7 is None"),
    ({**line(), 7: "0.03"}, "V_xx of code 7 is '0.03'"),
    ({**line(), 7: True}, "V_xx of code 7 is True"),
    ({**line(), 256: 1.2}, "a code must be a whole number from 0 to 255, not 256"),
    ({**line(), -1: 0.0}, "not -1"),
    ({**line(), "4": 0.0}, "not '4'"),
    ({0: 0.0, 255: 1.2}, "no two neighbouring codes"),
])
def test_missing_or_garbled_input_fails(volts, message):
    with pytest.raises(MeasureError, match=message):
        codes.linearity(volts)


@pytest.mark.parametrize("full", [0, True, 2.0])
def test_bad_full_scale_fails(full):
    with pytest.raises(MeasureError, match="full must be a whole number"):
        codes.linearity(line(), full=full)
