import tomllib
from decimal import Decimal
from pathlib import Path

import pytest
import sympy as sp

from cdac import model, plan
from cdac.model import ModelError, SplitArray

CASES = Path(__file__).parent / "cases"
PAPER = tomllib.loads((CASES / "paper_tables.toml").read_text())

NAMES = {name: sp.Symbol(name) for name in ("xx", "alpha", "beta", "gamma")}
XX = NAMES["xx"]


def parse(text):
    return sp.sympify(text, rational=True, locals=NAMES)


def codes(text):
    found = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        found += range(int(first), int(last or first) + 1)
    return found


def paper_array(name, change=None):
    base = PAPER["array"][name]
    fields = {"lsb": base["lsb"], "msb": base["msb"], "cs": base["cs"]}
    for key, value in (change or {}).items():
        fields[key] = [parse(item) for item in value] if isinstance(value, list) else parse(value)
    return SplitArray(**fields)


def table(name):
    return next(entry for entry in PAPER["table"] if entry["name"] == name)


def entries():
    for entry in PAPER["table"]:
        for span, formula in entry["rows"]:
            yield pytest.param(entry["name"], span, formula, id=f"{entry['name']}: {span}")


def agrees_with_printed(value, printed):
    """True where value rounds to the printed figure at its last digit."""
    digits = -Decimal(printed).as_tuple().exponent
    return abs(Decimal(str(float(value))) - Decimal(printed)) <= Decimal(5) / 10 ** (digits + 1)


# paper, entry by entry

@pytest.mark.parametrize("name, span, formula", list(entries()))
def test_printed_entry(name, span, formula):
    entry = table(name)
    array = paper_array(entry["array"], entry.get("change"))
    printed = parse(formula)
    for code in codes(span):
        solved = model.vxx(array, code)
        expected = printed.subs(XX, code)
        assert sp.cancel(solved - expected) == 0, f"{name} at xx = {code}: printed {expected}, solved {solved}"


@pytest.mark.parametrize("lsb, msb, cs", [
    ((8, 16, 32), (8, 16, 32), 8),
    ((4, 8), (4, 8, 16, 32), 4),
    ((4, 8, 16, 32), (16, 32), 20),
    ((1, 2, 4, 8), (1, 2, 4, 8), 1),
    ((1, 2), (1, 2), 1),
])
def test_split_capacitor(lsb, msb, cs):
    assert model.split_capacitor(lsb, msb) == cs


def test_eq19_and_the_block_line():
    assert model.vxx(paper_array("split_3_3"), 1) == sp.Rational(1, 63)
    ideal = plan.block_array()
    assert all(model.vxx(ideal, code) == sp.Rational(code, 255) for code in ideal.codes)


def test_block_sizing_reads_cs_from_the_model():
    assert plan.cs_units() == 1
    assert plan.block_array().cs == 1


# Table 4 and Eq. 22 to 24

@pytest.mark.parametrize("name, a, step, every", [
    ("split_3_3", 8, 1, 8),
    ("split_2_4", 16, 1, 4),
    ("split_4_2", 17, 4, 16),
])
def test_table4(name, a, step, every):
    array = paper_array(name)
    got_a, b = model.general_formula(array)
    assert got_a == a
    assert [b(code) for code in range(0, 64, every)] == [step * k for k in range(64 // every)]


@pytest.mark.parametrize("name", ["split_3_3", "split_2_4", "split_4_2"])
def test_eq22_against_the_solved_array(name):
    alpha = NAMES["alpha"]
    array = paper_array(name, {"cp_mid": "alpha"})
    for code in array.codes:
        assert sp.cancel(model.vxx(array, code) - model.eq22(array, code, alpha)) == 0, code


def test_eq22_on_the_block_is_the_plan_relation():
    alpha = NAMES["alpha"]
    array = plan.block_array().with_(cp_mid=alpha)
    for code in array.codes:
        expected = (code + alpha * (code // 16)) / (255 + 16 * alpha)
        assert sp.cancel(model.vxx(array, code) - expected) == 0, code
        assert sp.cancel(model.eq22(array, code, alpha) - expected) == 0, code


def carries(array):
    alpha = NAMES["alpha"]
    _, b = model.general_formula(array.with_(cp_mid=alpha))
    return [code for code in range(1, 64) if b(code) != b(code - 1)]


def test_table3_changes_every_16():
    assert carries(paper_array("split_4_2")) == [16, 32, 48]


@pytest.mark.xfail(strict=True, reason="section 4.1 text: 4-capacitor case 'every multiple of 4'; "
                                       "the equations and Table 3 change every 16")
def test_section_4_1_text_every_multiple_of_4():
    found = carries(paper_array("split_4_2"))
    claimed = list(range(4, 64, 4))
    assert found == claimed, f"text: B changes at {claimed}; solved: at {found}"


# section 4.4

def test_eq29_alpha_from_v01():
    alpha = model.alpha_from_v01(paper_array("split_3_3"), 0.0136986)
    assert agrees_with_printed(alpha, "10.0001606")


def test_printed_figure_tolerance():
    assert agrees_with_printed(10.00016064, "10.0001606")
    assert agrees_with_printed(10.00016056, "10.0001606")
    assert not agrees_with_printed(10.00016066, "10.0001606")
    assert not agrees_with_printed(10.00016054, "10.0001606")


def test_alpha_from_v01_round_trip_on_the_block():
    array = plan.block_array(alpha=0.37)
    v01 = model.vxx(array, 1, vref=1.2)
    assert model.alpha_from_v01(plan.block_array(), v01, vref=1.2) == sp.Rational("0.37")


def test_alpha_from_v01_above_the_ideal_step_fails():
    with pytest.raises(ModelError, match="no parasitic"):
        model.alpha_from_v01(paper_array("split_3_3"), 1 / 62)


# section 6

@pytest.mark.parametrize("entry", PAPER["correction"], ids=lambda entry: entry["name"])
def test_correction_factor(entry):
    source = table(entry["table"])
    array = paper_array(source["array"], source.get("change"))
    factor = parse(entry["factor"])
    for code in codes(entry["codes"]):
        assert sp.cancel(model.correction(array, code) - factor.subs(XX, code)) == 0, code


@pytest.mark.parametrize("name", ["Table 10", "Table 11", "Table 12"])
def test_printed_table_corrects_the_solved_array(name):
    entry = table(name)
    array = paper_array(entry["array"], entry.get("change"))
    for span, formula in entry["rows"]:
        for code in codes(span):
            if code == 0:
                continue
            factor = sp.Integer(code) / (63 * parse(formula).subs(XX, code))
            assert sp.cancel(factor * model.vxx(array, code) - sp.Rational(code, 63)) == 0, code


# bad input

@pytest.mark.parametrize("fields, message", [
    ({"lsb": (1, -2), "msb": (1, 2), "cs": 1}, r"lsb\[1\] = -2 must be positive"),
    ({"lsb": (1, 0), "msb": (1, 2), "cs": 1}, r"lsb\[1\] = 0 must be positive"),
    ({"lsb": (), "msb": (1, 2), "cs": 1}, "the lsb side holds no capacitor"),
    ({"lsb": (1, 2), "msb": [], "cs": 1}, "the msb side holds no capacitor"),
    ({"lsb": (1, 2), "msb": (1, 2), "cs": -1}, "cs = -1 must be positive"),
    ({"lsb": (1, 2), "msb": (1, 2), "cs": 1, "cp_mid": -0.1}, "cp_mid = -1/10 must be at least zero"),
    ({"lsb": (1, "2"), "msb": (1, 2), "cs": 1}, "must be a capacitance, not '2'"),
    ({"lsb": "12", "msb": (1, 2), "cs": 1}, "must be a list of capacitors"),
    ({"lsb": (1, 2), "msb": (1, float("nan")), "cs": 1}, "must be finite"),
    ({"lsb": (1, 2), "msb": (1, 2), "cs": None}, "must be a capacitance, not None"),
    ({"lsb": (1, 2), "msb": (1, 2), "cs": True}, "must be a capacitance, not True"),
])
def test_bad_array(fields, message):
    with pytest.raises(ModelError, match=message):
        SplitArray(**fields)


@pytest.mark.parametrize("code", [-1, 256, 1.0, "3", True, None])
def test_bad_code(code):
    with pytest.raises(ModelError, match="code"):
        model.vxx(plan.block_array(), code)


@pytest.mark.parametrize("lsb, msb, message", [
    ((1,), (4, 8), "no split capacitor makes"),
    ((1, 1), (1, 2), "not binary"),
    ((1, 2), (1, 3), "not binary"),
])
def test_split_with_no_solution(lsb, msb, message):
    with pytest.raises(ModelError, match=message):
        model.split_capacitor(lsb, msb)


def test_correction_at_code_0_fails():
    with pytest.raises(ModelError, match="code 0 needs no factor"):
        model.correction(plan.block_array(), 0)


def test_block_array_refuses_an_unknown_bit():
    with pytest.raises(ValueError, match="bit 8 is not a bit"):
        plan.block_array(errors={8: 0.01})


@pytest.mark.parametrize("change, message", [
    ({"alpha": -0.1}, "alpha = -1/10 must be at least zero"),
    ({"beta": "0.2"}, "beta must be a capacitance, not '0.2'"),
    ({"cs_error": -1}, "cs = 0 must be positive"),
    ({"errors": {True: 0.01}}, "bit True is not a bit"),
])
def test_bad_perturbation(change, message):
    with pytest.raises(ModelError, match=message):
        model.perturbed(plan.block_array(), **change)
