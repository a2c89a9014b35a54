"""Draw every signed-off cell of one unit variant into build/UNIT/gds."""

import argparse
from pathlib import Path

from tiles import guard_ring, mim_unit, mos, pair, reset, strap, switch_slice, tgate, via_stack
from tiles.array import Group, Node, cc_array

from . import plan


def array(unit):
    side = plan.unit_size(unit)
    groups = {key: Group(top, bottom, key in plan.CLEAR_BELOW) for key, (top, bottom) in plan.ARRAY_GROUPS.items()}
    nodes = {name: Node(**values) for name, values in plan.NODES.items()}
    return cc_array(f"cc_array_{unit}", side, side, plan.PITCH[unit], plan.CORE, groups, nodes,
                    dummy=plan.DUMMY, shield=plan.SHIELD, ring=plan.RING, pad=plan.PAD,
                    shield_tracks=plan.SHIELD_TRACKS)


def bank_slice(bit, unit):
    fingers = plan.SWITCH_FINGERS[unit]
    return switch_slice(plan.bit_units(bit), bit in plan.SAMPLED_BITS, fingers, plan.SWITCH_L, plan.INVERTER,
                        name=plan.slice_name(bit, unit))


def cells(unit):
    side = plan.unit_size(unit)
    drawn = [mim_unit(side, side, pad=plan.PAD, name=f"mim_unit_{unit}"), array(unit)]
    drawn += [via_stack(*values, name=name) for name, values in plan.VIA_STACKS.items()]
    drawn += [strap(*values, name=name) for name, values in plan.STRAPS.items()]
    drawn += [mos(*values, name=name) for name, values in plan.MOS.items()]
    drawn += [tgate(*values, name=name) for name, values in plan.TGATES.items()]
    drawn += [pair(*values, name=name) for name, values in plan.PAIRS.items()]
    drawn += [guard_ring(*values, name=name) for name, values in plan.RINGS.items()]
    drawn += [bank_slice(bit, unit) for bit in plan.SLICE_CELLS]
    drawn.append(reset(*plan.RESET[unit], plan.SWITCH_L, name=plan.reset_name(unit)))
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("unit", choices=sorted(plan.UNITS))
    parser.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    # draw all before writing any, so a rule error leaves nothing behind
    drawn = cells(args.unit)
    for cell in drawn:
        cell.write_gds(args.out / args.unit / "gds" / f"{cell.name}.gds")
    print(f"{args.unit}: wrote {len(drawn)} cells to {args.out / args.unit / 'gds'}")


if __name__ == "__main__":
    main()
