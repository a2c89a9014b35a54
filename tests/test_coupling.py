from dataclasses import replace
from pathlib import Path

import pytest

from cdac import coupling, model
from cdac.coupling import Bit, CouplingError
from tiles import mim_capacitance

CU = mim_capacitance(6.0, 6.0)[0]
BITS = {f"B{number}": number for number in range(8)}
UNITS = (1, 2, 4, 8, 1, 2, 4, 8)
CELL = "cc_array_u6"
LIMIT = 0.05



def in_farads(value):
    """pytest.approx for capacitances: its default absolute tolerance of 1e-12 would pass any two."""
    return pytest.approx(value, rel=1e-6, abs=1e-21)

def netlist(extras=(), parallel=0.0, units=UNITS, cell=CELL):
    """A flat array as Magic writes it, with extra capacitors (net, net, F)."""
    devices = [("MID" if number < 4 else "TOP", f"B{number}") for number, count in enumerate(units)
               for _ in range(count)]
    devices += [("MID", "TOP"), ("VSS", "VSS"), ("VSS", "VSS")]
    capacitors = [*extras, ("B7", "untied_substrate", 1.51752e-15), ("TOP", "untied_substrate", 1.6647e-16),
                  ("B3", "B4", 2e-16)]
    capacitors += [(met3, capm, parallel) for capm, met3 in devices if parallel and capm != met3]

    lines = [f"* {cell}, written by tests/test_coupling.py",
             f".subckt {cell} {' '.join(BITS)} TOP MID VSS"]
    lines += [f"X{index} {capm} {met3} sky130_fd_pr__cap_mim_m3_1 l=6 w=6"
              for index, (capm, met3) in enumerate(devices)]
    lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)]
    lines += ["Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def errors(text):
    return coupling.report(text, CELL, BITS).errors


def run(tmp_path, text, capsys, *options):
    path = tmp_path / "array.spice"
    path.write_text(text)
    status = coupling.main([str(path), "--cell", CELL, *options])
    return status, capsys.readouterr()


def hand_bit4_error(e, cu):
    return 16 * (255 - 16) * e / (255 * cu + 16 * e)


# reader and grouping

def test_reader_sums_each_pair():
    text = netlist([("B7", "TOP", 3e-16), ("TOP", "B7", "2.5e-16"), ("MID", "B1", "1.2f"), ("B1", "MID", "3p")])
    units, couplings = coupling.read(text, CELL)
    assert len(units) == 31
    assert couplings[frozenset(("B7", "TOP"))] == in_farads(5.5e-16)
    assert couplings[frozenset(("B1", "MID"))] == in_farads(3.0012e-12)
    assert couplings[frozenset(("TOP", "UNTIED_SUBSTRATE"))] == in_farads(1.6647e-16)


def test_groups_and_node_totals():
    result = coupling.report(netlist([("B6", "TOP", 1e-15), ("MID", "TOP", 4e-16)]), CELL, BITS)
    assert [bit.units for bit in result.bits] == list(UNITS)
    assert [bit.on_top for bit in result.bits] == [False] * 4 + [True] * 4
    assert result.bits[3].capacitance == in_farads(8 * CU)
    assert result.bits[6].to_top == in_farads(1e-15)
    assert result.cs == in_farads(CU)
    assert result.cs_extra == in_farads(4e-16)
    assert result.nodes["TOP"]["B6"] == in_farads(4 * CU + 1e-15)
    assert result.nodes["TOP"]["MID"] == in_farads(CU + 4e-16)
    assert result.nodes["TOP"]["UNTIED_SUBSTRATE"] == in_farads(1.6647e-16)
    assert "B3" not in result.nodes["TOP"]


def test_capacitors_inside_a_unit_count_for_every_instance():
    case = Path(__file__).parent / "cases" / "split_2_2.spice"
    text = case.read_text().replace("W=6 L=6\n", "W=6 L=6\nCp BOT TOP 3e-16\n")
    result = coupling.report(text, "array_2_2", {"bp0": 0, "bp1": 1, "bp2": 2, "bp3": 3},
                             lsb_units=(1, 2), msb_units=(1, 2), cs_units=1)
    assert [bit.to_mid for bit in result.bits] == in_farads([3e-16, 6e-16, 0, 0])
    assert result.cs_extra == in_farads(3e-16)
    assert result.errors == pytest.approx([0.0] * 4, abs=1e-12)


# errors of whole arrays

def test_no_extra_gives_no_error():
    assert errors(netlist()) == [0.0] * 8


def test_same_parallel_extra_on_every_unit_gives_no_error():
    result = coupling.report(netlist(parallel=5.4645e-16), CELL, BITS)
    assert result.cs_extra == in_farads(5.4645e-16)
    assert result.bits[7].to_top == in_farads(8 * 5.4645e-16)
    assert result.errors == pytest.approx([0.0] * 8, abs=1e-12)


def extra_for(target, bit, node):
    """Extra from bit's net to node that puts the worst error at target, by bisection."""
    low, high = 0.0, 20e-15
    for _ in range(80):
        middle = (low + high) / 2
        if coupling.worst(errors(netlist([(f"B{bit}", node, middle)])))[0] < target:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("bit, node", [(4, "TOP"), (1, "MID")])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_one_bit_either_side_of_the_limit(tmp_path, capsys, bit, node, share, passes):
    text = netlist([(f"B{bit}", node, extra_for(share * LIMIT, bit, node))])
    value, worst_bit = coupling.report(text, CELL, BITS).worst
    assert worst_bit == bit
    assert value == pytest.approx(share * LIMIT, rel=1e-6)
    assert (value <= LIMIT) is passes

    status, output = run(tmp_path, text, capsys, "--limit", str(LIMIT))
    assert status == (0 if passes else 1)
    assert output.out.splitlines()[-1] == f"worst_weight_error_lsb = {value:.6e}"
    assert (f"bit {bit} is off by" in output.err) is not passes


@pytest.mark.parametrize("first, second", [(1e-16, 4e-16), (4e-16, 1e-16)])
def test_worst_bit_in_both_orders(first, second):
    found = errors(netlist([("B4", "TOP", first), ("TOP", "B5", second)]))
    value, bit = coupling.worst(found)
    assert bit == (4 if first > second else 5)
    assert value == max(abs(error) for error in found)
    assert found[4] != pytest.approx(found[5], rel=0.5)


def test_extra_to_top_makes_a_bit_heavier():
    assert errors(netlist([("B5", "TOP", 1e-15)]))[5] > 0


# against the charge model and by hand

def test_lsb_extra_matches_the_charge_model():
    extra = 2e-15
    found = errors(netlist([("B2", "MID", extra)]))

    base = model.SplitArray([CU, 2 * CU, 4 * CU, 8 * CU], [CU, 2 * CU, 4 * CU, 8 * CU], CU)
    raised = base.with_(lsb=[CU, 2 * CU, 4 * CU + extra, 8 * CU])

    def scaled(array, bit):
        return model.vxx(array, 2 ** bit) / (model.vxx(array, 255) / 255)

    expected = [float(scaled(raised, bit) - scaled(base, bit)) for bit in range(8)]
    assert found[2] > 0
    assert found == pytest.approx(expected, rel=1e-9)


def test_bit4_extra_to_top_by_hand():
    cu, extra = 75.6e-15, 1.4e-15
    bits = [Bit(f"B{number}", units, number >= 4, units * cu) for number, units in enumerate(UNITS)]
    bits[4] = replace(bits[4], to_top=extra)
    found = coupling.weight_errors(bits, cu)
    assert found[4] > 0
    assert found[4] == pytest.approx(hand_bit4_error(extra, cu), rel=0.01)


# refused input

def subcircuit_without_mim():
    return f".subckt {CELL} B0 TOP MID\nC0 B0 TOP 1e-15\n.ends {CELL}\n"


@pytest.mark.parametrize("text, message", [
    ("", "the netlist is empty"),
    ("* a title and nothing else\n", "the netlist is empty"),
    (netlist([("B4", "TOP", "1.5e-1x5")]), "capacitor Cw0 has no value in farads"),
    (netlist([("B4", "TOP", "nan")]), "capacitor Cw0 has no value in farads"),
    (netlist(cell="other_array"), f"no subcircuit {CELL}"),
    (subcircuit_without_mim(), "holds no MIM capacitor"),
    (netlist(units=(1, 2, 4, 8, 1, 2, 4, 7)), "bit 7 \\(B7\\) has 7 units on TOP, not 8"),
    (netlist(units=(1, 2, 4, 8, 1, 2, 4, 8)).replace("X0 MID B0", "X0 TOP B0"), "bit 0 \\(B0\\) has 1 units on TOP"),
    (netlist().replace("X0 MID B0", "X0 MID B9"), "B9, which is no bit net"),
    (netlist().replace("Rfloat0", "V0 TOP 0 1\nRfloat0"), "can't account for element V0"),
    (netlist().replace("Rsubstrate untied_substrate 0", "Rsubstrate untied_substrate TOP"), "not a tie to ground"),
])
def test_bad_input_fails(tmp_path, capsys, text, message):
    with pytest.raises(CouplingError, match=message):
        coupling.report(text, CELL, BITS)

    status, output = run(tmp_path, text, capsys)
    assert status == 2
    assert len(output.err.splitlines()) == 1
    assert output.err.startswith("coupling report failed: ")


def test_missing_file_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice"), "--cell", CELL]) == 2
    assert "No such file" in capsys.readouterr().err


# command line

def test_table_lists_bits_and_nodes(tmp_path, capsys):
    status, output = run(tmp_path, netlist([("B3", "MID", 5e-16)]), capsys)
    lines = output.out.splitlines()
    assert status == 0
    assert lines[0] == f"{CELL} read from {tmp_path / 'array.spice'}"
    assert lines[5].split()[:5] == ["3", "B3", "8", "0.000", "0.500"]
    assert "MID to B3: 605.660 fF" in lines
    assert "extra MID to TOP: 0.000 fF" in lines
    assert lines[-1].startswith("worst_weight_error_lsb = ")
