The capacitor array cc_array
============================

``tiles.array.cc_array`` draws a grid of MIM units from a placement map, puts a ring
of dummies around it, and routes both plates of every unit. The tile knows nothing
of the CDAC. It is given the groups (a top-plate node and a bottom-plate net for each
map key), the top-plate nodes with their routing, and a shield net. The block's map
and settings live in ``cdac/plan.py``, and ``cdac/build.py`` draws the array from
them as ``cc_array_u6`` and ``cc_array_u8``.

The unit
--------

Every site holds the unit of ``tiles.mim_unit``. Its met3 bottom plate reaches
0.43 um past the capm on the left, which leaves room for two cuts beside the capm: a
via2 has to stay 0.14 um from the capm (Magic's capm.8 is 0.1 um from a via2 that it
grows by 0.04 um), and a via3 on the plate 0.14 um (capm.5). A 1.5 um met4 pad sits on
a 3 x 3 via3 array at the centre of the capm.

At 8 um pitch for u6 and 10 um for u8 the plates stand 1.43 um apart across columns
and 1.72 um apart across rows. Magic's capm.11 (1.34 um from a capm to the next
plate) fixes the smallest pitch at the capm width plus 1.77 um, and the channel
between rows needs 1.5 um for its three met4 lines.

Bottom plates
-------------

Each unit takes its bottom plate down through two via2 at its upper left corner. A
met2 jog runs from there to a met1 trunk under the plates of its column, one trunk
per net and column, and the trunks end on met2 buses under the bottom row, which is
a row of dummies. Every bus reaches the bottom edge on a met1 pin in a channel
between columns. The pins follow the order of the groups, so the block's switch
slices can line up under them.

A group can be marked to keep its underside clear. Only the shield net then runs
below it, and a met2 plate on the shield net covers its outline. The block marks Cs,
whose met3 plate is TOP (design review R5). A group whose trunk would have to pass
under such a unit is refused.

Top plates
----------

Each top-plate node leaves its units in one direction. In the block, bits 4 to 7
leave upward to TOP and bits 0 to 3 downward to MID. Every active unit and Cs
carries the same met4: the pad and a 0.3 um stub from it into the channel, so a
unit's top-plate metal over its own plate is identical whichever node it belongs to
(design review R4). Dummies tie their capm to their own plate on met4 and to the
shield net below.

Each channel between rows has three met4 positions, 0.3 um wide and 0.3 um apart:

.. list-table::
   :header-rows: 1

   * - Position
     - Carries
   * - upper, next to the row above
     - the track of the node that leaves downward (MID)
   * - middle
     - a grounded shield
   * - lower, next to the row below
     - the track of the node that leaves upward (TOP)

A track runs from the node's nearest spine past the far edge of every plate that it
serves, so each unit sees its track along its whole edge. The spines run in the
channels between columns to the array's edge. In the block, MID has one spine
between core columns 1 and 2 that leaves at the bottom, and TOP has one on each side,
joined along the top edge. A node that leaves by a spine has its met4 pin on the
spine's last 0.8 um, the shortest 0.3 um wide pin that holds met4's 0.24 um2. The
array's LEF obstructs met4 and met5 over its whole outline but for those pins
(``doc/views.rst``).

A shield lies in the middle position wherever the two nodes' tracks share a channel,
because MID-to-TOP capacitance adds to Cs. The tracks of the nodes listed in
``shield_tracks`` carry one along their whole length. The block lists TOP, so that
the TOP track under a row of MSB-side units never reaches the plates above it, and
every bit 4 to 7 unit sees the same metal. MID tracks have a shield only where they
meet TOP, because a shield along them is alpha. The u6 array drawn with
``shield_tracks=("TOP", "MID")`` and extracted by ``signoff extract`` had 20.6 fF
from MID to fixed nets instead of 7.9 fF (alpha 0.27 instead of 0.10), and its worst
bit improved only from 0.045 to 0.042 LSB. Each shield is grounded by the stub of a
dummy next to the channel.

The tile refuses a map or route that breaks these rules, with a message that names
the unit and the channel:

* met4 of any net over a plate that is not on that net, and shield metal over an
  active unit,
* top-plate metal over its own plate that differs between two active units,
* a track that runs along a unit of the other node, or across the other node's
  spine,
* a spine that runs along a unit of the other node,
* a route of any net but the shield under a group that keeps its underside clear,
* more buses than fit under the bottom row, or more trunks than fit under a plate.

The block's map
---------------

The core is 6 x 6, inside one ring of dummies, shown with the top row first (``s``
is Cs, ``.`` a dummy):

.. code-block:: text

   7 5 . s . 7
   6 3 1 . . 6
   7 2 3 4 . 7
   7 3 0 2 2 7
   6 2 3 3 3 6
   7 3 1 3 5 7

Bits 5 to 7 sit in pairs mirrored through the core's centre, so their centroids lie
on it exactly, and bit 4 takes a centre site, half a site off in each axis.
``plan.centroid_misses`` checks every MSB-side group against half a site, and
``tests/test_plan.py`` holds it to the block's map and to skewed ones. Cs sits in the
top row with dummies on three sides, because any bit's plate beside it would couple
straight to TOP. In the first map Cs stood among bit 1, 3 and 5 units, and bits 1
and 3 gained 0.23 and 0.31 fF to TOP, or 0.05 and 0.07 LSB. The bit 5 unit under a
bit 3 unit at the bottom right puts the array's one shield between MID and TOP.

Coupling of the extracted array
-------------------------------

``python -m cdac.coupling`` reads the netlist of ``signoff extract`` and gives each
bit group's capacitance from its bottom plates to TOP and to MID beyond its MIM
devices, and each node's capacitance to every other net. It solves the two floating
nodes for a step on each bit, with the extra MID-to-TOP capacitance added to Cs and
without the couplings to fixed nets (alpha and beta, which the parasitics bench will
take). Each bit's weight error is its weight in end-point LSB less the same without
any extra coupling. ``tests/test_array_coupling.py`` holds every bit of both arrays
to 0.05 LSB, the plan's budget for every non-alpha error together.

``make coupling`` on the commit that added this page gave:

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - u6 to TOP, MID (fF)
     - u6 error (LSB)
     - u8 to TOP, MID (fF)
     - u8 error (LSB)
   * - 0
     - 1
     - 0.000, 1.739
     - +0.0055
     - 0.000, 2.192
     - +0.0015
   * - 1
     - 2
     - 0.000, 3.402
     - +0.0099
     - 0.000, 4.300
     - +0.0024
   * - 2
     - 4
     - 0.046, 6.071
     - +0.0200
     - 0.039, 7.617
     - +0.0022
   * - 3
     - 8
     - 0.085, 12.635
     - +0.0447
     - 0.075, 15.929
     - +0.0092
   * - 4
     - 1
     - 1.325, 0.036
     - -0.0083
     - 1.653, 0.031
     - -0.0030
   * - 5
     - 2
     - 2.673, 0.079
     - -0.0119
     - 3.326, 0.073
     - -0.0036
   * - 6
     - 4
     - 5.393, 0.044
     - -0.0157
     - 6.719, 0.037
     - -0.0002
   * - 7
     - 8
     - 10.728, 0.051
     - -0.0440
     - 13.371, 0.040
     - -0.0086

The extra MID-to-TOP capacitance is 1.656 fF on u6 and 1.688 fF on u8, which matches
the 1.5 to 1.7 fF that each LSB-side unit gains to MID from the same stub and track,
so Cs keeps its ratio to the LSB-side units.

The worst bit is 0.045 LSB on u6, close to the budget, and 0.009 LSB on u8. On u6 an
MSB-side unit gains 1.33 to 1.35 fF to TOP from its pad, stub and track, and an
LSB-side unit 1.52 to 1.74 fF to MID. The difference comes from the MID track of the
next row, 1.31 um from an LSB-side plate with no shield between, and from the MID
spine beside the units of core columns 1 and 2. It makes the LSB side 0.3% heavier
than the MSB side, which moves bit 3 up and bit 7 down by 0.03 LSB. The block's own
routing must therefore add very little to the LSB-side bit lines.

MID's capacitance to fixed nets in the array is 7.9 fF on u6 (3.1 fF to VSS, 4.8 fF
to the substrate) and 13.2 fF on u8, so the array alone gives alpha 0.10 at the
typical corner on both sizes. At the ff corners that is about 0.12 on u6, the top of
the plan's 0.08 to 0.12, and 0.12 on u8, over its 0.05 to 0.09. The 16 pads account
for about 2.7 fF (0.17 fF each in the lone unit's extraction), and the rest is the
MID tracks and spine, which grow with the pitch. The alpha row stays open until the
parasitics bench reads the block.

A case in ``tests/cases/long_strap.patch`` gives the bit 4 unit a 1 um met4 strap
from its pad across its whole plate. Bit 4 then gains 0.9 fF to TOP and its error
becomes +0.166 LSB, and the test expects the report to fail.

Sign-off
--------

``signoff/cdac.toml`` lists ``cc_array_$unit`` as a cell. Its schematic
``netlist/cc_array_$unit.spice`` is typed by ``cdac/schematics.py`` from the map,
with one ``sky130_fd_pr__cap_mim_m3_1`` per site and every dummy tied to VSS on both
plates. Both runs pass drc, lvs (64 devices and 11 ports) and pex on the array, and
give its area as 4,222 um2 on u6 and 6,557 um2 on u8 (``cc_array_$unit.area_um2``),
against the plan's 4,100 and 6,400 um2, because the TOP spines and the bottom-edge
pins lie outside the 8 x 8 sites. The
fault ``mim_spacing`` (``tests/faults/mim_spacing.patch``) moves the unit at row 1,
column 1 of the grid 1.2 um to the left, so two capm plates stand 0.8 um apart, and
drc must report capm.2a.
