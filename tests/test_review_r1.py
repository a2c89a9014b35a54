import re
from fractions import Fraction

import pytest

from cdac import codes, model, spice

from conftest import ROOT, extracted_copy

CELL = "cc_array_u6"
FAULT = ROOT / "tests" / "faults" / "lsb_4c.patch"
FIRST_PLAN = codes.code_set(2)
PLAN = codes.code_set(codes.VXX_ENDS)


def drop_bit_2_unit(copy):
    """signoff extract writes no netlist for a layout that fails lvs, so the copy's
    schematic drops one bit 2 unit as well."""
    schematic = copy / "netlist" / f"{CELL}.spice"
    text = schematic.read_text()
    edited = re.sub(r"^(XC\d+) MID B2 ", r"\1 VSS VSS ", text, count=1, flags=re.MULTILINE)
    assert edited != text
    schematic.write_text(edited)


def extracted_transfer(folder, patch=None):
    """V_xx of every code, in Vref, from the split array of the extracted cc_array_u6."""
    _, netlist = extracted_copy(folder, CELL, patch=patch, edit=drop_bit_2_unit if patch else None)
    array = spice.split_array(netlist.read_text(), CELL)
    return array, [float(value) for value in model.transfer(array)]


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    return extracted_transfer(tmp_path_factory.mktemp("lsb_4c"), FAULT)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return extracted_transfer(tmp_path_factory.mktemp("clean"))


def measured(volts, chosen):
    return codes.linearity({code: volts[code] for code in chosen})


# Bit 2 at 3 units leaves 14 units and Cs on MID. The two charge equations then
# give V_xx in proportion to 15 m + l, with m the MSB-side units on VREF (xx >> 4)
# and l the LSB-side units on VREF (1, 2, 3 and 8 for bits 0 to 3). Code 255
# gives 239, so V_xx/LSB = (15 m + l) 255/239.
def by_hand(code):
    units = sum(count for bit, count in enumerate((1, 2, 3, 8)) if code >> bit & 1)
    return Fraction(255 * (15 * (code >> 4) + units), 239)


def test_fault_leaves_bit_2_three_units(faulted):
    array, _ = faulted
    unit = array.lsb[0]
    assert [value / unit for value in array.lsb] == [1, 2, 3, 8]
    assert [value / unit for value in array.msb] == [1, 2, 4, 8]
    assert array.cs / unit == 1


def test_first_plan_codes_hide_the_fault(faulted):
    result = measured(faulted[1], FIRST_PLAN)
    code, inl = result.worst_inl
    _, dnl = result.worst_dnl
    print(f"49 codes: INL {inl:+.4f} LSB at code {code}, DNL {dnl:+.4f} LSB")
    assert code == 241
    assert inl == pytest.approx(0.130, abs=0.005)
    assert dnl == pytest.approx(0.067, abs=0.005)
    assert result.no_missing_code


def test_plan_codes_catch_the_fault(faulted):
    result = measured(faulted[1], PLAN)
    code, inl = result.worst_inl
    step, dnl = result.worst_dnl
    print(f"74 codes: INL {inl:+.4f} LSB at code {code} and {result.inl[251]:+.4f} at code 251, "
          f"DNL {result.dnl[3]:+.4f} LSB at step 3 to 4, largest DNL {dnl:+.4f} LSB at step {step} to {step + 1}")
    assert code == 4
    assert inl == pytest.approx(-0.80, abs=0.01)
    assert result.inl[251] == pytest.approx(0.80, abs=0.01)
    assert result.dnl[3] == pytest.approx(-1.0, abs=0.01)
    assert not result.no_missing_code

    # the largest DNL is at bit 3, which now weighs 8 units against 6 for bits 0 to 2
    assert step == 7
    assert dnl == pytest.approx(1.134, abs=0.01)


def test_run_matches_the_hand_calculation(faulted):
    volts = faulted[1]
    every = codes.linearity(dict(enumerate(volts)))
    for code in range(256):
        assert every.inl[code] == pytest.approx(float(by_hand(code) - code), abs=1e-9), code

    assert float(by_hand(4) - 4) == pytest.approx(-0.7992, abs=1e-4)
    assert float(by_hand(241) - 241) == pytest.approx(0.1297, abs=1e-4)
    assert float(by_hand(4) - by_hand(3) - 1) == -1
    assert float(by_hand(17) - by_hand(16) - 1) == pytest.approx(0.0669, abs=1e-4)
    assert float(by_hand(8) - by_hand(7) - 1) == pytest.approx(1.1339, abs=1e-4)


@pytest.mark.parametrize("chosen", [FIRST_PLAN, PLAN], ids=["49 codes", "74 codes"])
def test_clean_array_is_linear_on_both_sets(clean, chosen):
    array, volts = clean
    unit = array.lsb[0]
    assert [value / unit for value in array.lsb] == [1, 2, 4, 8]
    result = measured(volts, chosen)
    assert abs(result.worst_inl[1]) < 0.01
    assert abs(result.worst_dnl[1]) < 0.01
    assert result.no_missing_code
