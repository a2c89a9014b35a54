Transistor tiles
================

``tiles/mos.py`` draws nfet_01v8 and pfet_01v8 devices from diffusion, poly, contacts
and implants, and builds the transmission gate and the matched pair from the same
rows. It also draws the thick-oxide nfet_g5v0d10v5 as a single device. No kit cell or
PCell is used. Every width is the total of a device's fingers, as in the schematics,
and each finger is ``w / fingers`` wide. A finger under 0.42 um (the first model bin,
``difftap.2``), a gate under 0.15 um (``poly.1a``, 0.5 um and ``poly.13`` for the
thick-oxide nfet) or a size off the 5 nm grid (``x.1b``) raises an error that names
the rule, and nothing is drawn.

The finger row
--------------

Every device is one row of fingers across a single diffusion. Sources and drains
alternate along the row, each with a column of licon 0.055 um from the gates, an li1
strip over it and a 0.26 um met1 strip on mcon, wide enough to take a via to met2.
The end diffusions reach 0.285 um past the outer gates. The gates are joined by a
poly bar 0.19 um beyond the diffusion, which keeps its contacts 0.24 um from the
diffusion (Magic's 0.235 um from a poly contact to p+ diffusion), under npc 0.1 um
round the contacts. An li1 bar over the contacts runs out past the outer met1 strip
to a 0.29 um met1 pad, which is the gate pin.

With L = 0.15 um the fingers stand 0.43 um apart and the met1 strips 0.17 um apart.

The single device and the transmission gate
-------------------------------------------

``mos(kind, w, l, fingers)`` stacks, from the bottom: the body tap, the source bus,
the row, the gate bar with its pad on the left, and the drain bus. All buses and
pins are on met1. A bus over a single strip is too small for met1's 0.083 um2, so its
pin runs on along the strip towards the diffusion to 0.26 x 0.32 um. The tap of an nfet is p+ in the substrate, and a pfet sits in an
n-well that encloses its diffusion and an n+ tap by 0.18 um, so every n-well holds a
contacted tap (Magic's nwell.4).

.. list-table::
   :header-rows: 1

   * - Tile
     - Ports
     - Devices
   * - ``mos``
     - D G S B
     - one nfet_01v8, pfet_01v8 or nfet_g5v0d10v5
   * - ``tgate``
     - A B EN ENB VDD VSS
     - nfet from A to B, gate EN, body VSS; pfet from A to B, gate ENB, body VDD
   * - ``pair``
     - DA DB GA GB S B
     - two nfets with a common source, and a dummy finger at each end

``tgate(wn, wp, l, fingers)`` sets an nfet row and a pfet row side by side on one
source bus (A) and one drain bus (B). The nfet's gate pad is on the left edge and the
pfet's on the right edge. The rows stand 0.63 um apart, so that the nsdm of the nfet
stays 0.38 um from the nsdm of the n-well tap, and likewise for psdm. VDD reaches
only the pfet's n-well tap, so a transmission gate whose pfet should sit in a well
on VREF is this tile with VDD tied to VREF. An even finger count puts A on both ends
of each row and on one more diffusion than B, so A carries the larger junction
capacitance. The block's slices connect A to the reference or input side and B to
the bottom plate.

The thick-oxide nfet
--------------------

``mos("nfet_g5v0d10v5", w, l, fingers)`` draws sky130_fd_pr__nfet_g5v0d10v5, the nfet
with the 5 V gate oxide, exactly as ``mos("nfet", ...)`` draws nfet_01v8: the same row,
tap, buses, gate pad and ports D G S B, and a name such as
``nfet_g5v0d10v5_w1_l0p5_f1``. The bootstrap driver uses one at 1/0.5 um as a cascode
that sees up to about 3 V from drain to source, more than a 1.8 V gate oxide may take.

The row adds the thick-oxide marker hvi (75/20) and the tip implant hvntm (125/20),
each a rectangle 0.185 um past the diffusion on every side. Magic builds its own hvi
and hvntm that way, and the manual asks only 0.18 um of hvi. Both shapes belong to
the row, so a tile that places the device through ``Cell.merge``, or draws a ``Row``
of kind ``nfet_g5v0d10v5`` itself, carries them along. The gate geometry is that of
the thin devices, since the MV rules for contacts, poly past the diffusion and gate
endcap are the same. The gates of a multi-finger row stand 0.28 um apart.

The body tap stays outside the hvi, so it is an ordinary LV p+ tap in the substrate.
The body sits at VSS, so the tap needs no thick oxide, and an LV tap avoids the 0.37 um
from n+ diffusion to an MV p+ tap and the hvntm cut-out round it. The tap's top edge
lies 0.295 um below the hvi and hvntm, and ``draw_devices`` refuses a thick row whose
hvi comes nearer its tap than ``difftap.23`` or whose hvntm comes nearer than
``hvntm.6a``.

The 1/0.5 um cell is 1.80 x 2.74 um (4.9 um2), and the extraction gives it 0.85 fF of
wiring capacitance between its four nets. It and the 2/0.5 um device in two fingers
pass drc in KLayout and Magic, lvs against sky130_fd_pr__nfet_g5v0d10v5 and pex.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Set by
   * - ``poly.13`` gate length
     - 0.5 um
     - Magic, and the first model bin
   * - ``difftap.2`` width of a finger
     - 0.42 um
     - the first model bin
   * - ``difftap.14`` diffusion width inside hvi
     - 0.29 um
     - Magic
   * - ``difftap.15a`` diffusion spacing inside hvi
     - 0.3 um
     - Magic
   * - ``difftap.15b`` n+ diffusion to p+ tap inside hvi
     - 0.37 um
     - Magic
   * - ``difftap.22`` hvi enclosure of the diffusion
     - 0.185 um
     - Magic's hvi (the manual gives 0.18 um)
   * - ``difftap.23`` LV diffusion or tap to hvi
     - 0.18 um
     - the manual
   * - ``hvi.1`` hvi width
     - 0.6 um
     - KLayout
   * - ``hvi.2a`` hvi spacing
     - 0.7 um
     - KLayout
   * - ``hvi.5`` hvi to any n-well
     - 0.7 um
     - the manual, and Magic's ``nwell_or_hvi``
   * - ``hvntm.1`` hvntm width
     - 0.7 um
     - KLayout, and Magic on its own hvntm
   * - ``hvntm.2`` hvntm spacing
     - 0.7 um
     - KLayout, and Magic on its own hvntm
   * - ``hvntm.3`` hvntm enclosure of the n+ diffusion
     - 0.185 um
     - Magic's hvntm, and the manual
   * - ``hvntm.6a`` hvntm to p+ tap
     - 0.185 um
     - the manual, and Magic on an MV p+ tap

Note that the signoff run does not check every row of this table on our GDS. The
KLayout deck checks only the hvi and hvntm widths and spacings. Magic reads hvi into
its MV device types and checks those, but not the drawn hvi itself, so a trial cell
with an n-well 0.65 um from the hvi, an LV tap 0.1 um from it or an hvi only 0.1 um
past the diffusion passed both decks. What Magic does check near the device is 0.825
um from the MV diffusion to an LV n-well, 0.27 um from LV diffusion or tap to the MV
diffusion and 0.36 um between LV and MV n+ diffusion. Every rule in the table is kept
by construction, which also meets these. A tile that places the device must itself keep
LV diffusion and taps 0.18 um from its hvi, n-wells 0.7 um from it and any other hvi
or hvntm 0.7 um away. Two thick rows closer than 1.07 um should share one hvi and one
hvntm drawn over both.

The matched pair
----------------

``pair(w, l, fingers, pattern)`` places both devices in one row in units of two
fingers around a shared drain, with sources between the units and at both ends.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Units
     - Fingers per device
     - Gate order for four fingers each
   * - ``ABBA``
     - A B B A, repeated
     - multiples of 4
     - AABBBBAA, both centroids on the centre of the row
   * - ``interdigitated``
     - A B, repeated
     - multiples of 2
     - AABBAABB, centroids one unit apart

A dummy finger at each end has its gate on B and both its sides on S, so it carries
no current, and the schematic lists it as a device of its own. Its poly runs down to
a contact below the row, and li1 joins it to the p+ tap on that side. The taps stand
at both sides of the row and are joined by met1 along the bottom.

The two halves of the pair mirror each other about the row. GA, its gate bar, DA on
met2 and one S bus on met1 lie above the row, and GB, DB and the second S bus below
it, the drain buses 0.14 um from the diffusion. Both drain buses and both gate bars
run the whole length of the active fingers, so each drain's bus crosses the same
source strips. GA leaves on the left and GB on the right.

Every drain then carries nearly the same wiring capacitance, as the extraction of
both cells shows (``signoff extract signoff/cdac.toml`` on the cell, 2026-12-24, sum
of the capacitors from the net to every other net):

.. list-table::
   :header-rows: 1

   * - Cell
     - DA
     - DB
     - GA
     - GB
   * - ``pair_abba_w4_l0p5_f4``
     - 1.67 fF
     - 1.69 fF
     - 2.91 fF
     - 3.00 fF
   * - ``pair_inter_w2_l0p5_f2``
     - 0.75 fF
     - 0.76 fF
     - 1.57 fF
     - 1.66 fF

The gates differ more than the drains, because GB's bar lies next to the dummies'
contacts and the met1 that joins the taps, both on B. When the bars ran only over
their own fingers and the drain buses only over their own drains, the ABBA pair
carried 1.62 fF on DA against 1.16 fF on DB, because DA's units sit at the ends of
the row and its bus crossed every source strip.

The inverter and the reset
--------------------------

``inverter(wn, wp, l)`` is one nfet finger and one pfet finger side by side, as in the
transmission gate, with one poly bar over both gates. The input pad (A) is on the
left, the output (Y) is the met1 bus over both drains, and each source is tied to
its own body tap, so the ports are A Y VDD VSS. The switch slices use it to drive
their pfet gates.

``reset(w_top, w_mid, l, gap, drive, plate)`` is the block's reset switch: nfet fingers
of w_mid/2 carrying VCM, TOP, VCM, ..., TOP, VCM, and gap um to their right VCM,
MID, VCM, with every gate on RST. Every drain is one diffusion between two gates.
MID has a single drain, the least junction capacitance that a transistor on it can
bring, because MID's capacitance adds to alpha, and TOP has as many drains as its
width needs. VCM is the source bus below the rows, TOP and MID leave on met1 buses
above the gate bar, and the body tap is VSS. Below the rows stand an inverter of
drive (nfet, pfet) um that makes RSTB from RST, with the pfet in its own n-well and
tap on VDD, and a capacitor from RSTB to TOP: a met2 plate of plate (width, height)
um on TOP over a met1 plate on RSTB 0.3 um larger on every side. The capacitor puts
back on TOP the charge that the TOP nfets leave there as RST falls
(``doc/cdac8.rst``). It is no device, so the schematic holds the nfets and the
inverter, and the ports are TOP MID VCM RST VDD VSS.

The switch slice
----------------

``switch_slice(units, sample, fingers)`` in ``tiles/switch.py`` is the switch bank of
one bit. Its parts stand one above the other, from the bottom:

.. list-table::
   :header-rows: 1

   * - Part
     - Tile
     - Nets
   * - SAMP inverter (sampled bits only)
     - ``inverter``
     - SAMP to SAMPB
   * - DP inverter
     - ``inverter``
     - DP to DPB
   * - VSS switch
     - ``mos``, one finger per unit
     - PLATE to VSS, gate DN
   * - VIN switch (sampled bits only)
     - ``tgate``, one finger per unit
     - VIN to PLATE, gates SAMP and SAMPB
   * - VREF switch
     - ``tgate``, one finger per unit
     - VREF to PLATE, gates DP and DPB

``fingers`` gives each switch's finger width, so every switch scales with the units of
its bit and each bit's plate sees the same R C. The parts are placed unchanged, each
clear of the bounding box of the one below and with its n-well 1.27 um (nwell.2a)
from the wells below it.

The nfets' gate pads all sit on the left edge of the parts. DP, DN and SAMP rise from
the bottom edge in met2 columns just left of them, and each pad reaches its column
on a met1 stub with one via. The inverted drives run in met2 columns right of every
part, from the inverter's output bus to the pfet's gate pad on the right. VSS and
VDD are met1 straps at the left and right edges, joined to every body tap at the
tap's height, and the VSS switch's source is tied to its tap. PLATE is one met2
trunk over a drain strip of each switch, with a via on each drain bus, and it leaves
the top edge. VREF and VIN stay on their gates' source buses for the block to
reach.

Signed-off cells
----------------

Each tile is signed off at two parameter sets, listed in ``cdac/plan.py`` and drawn
into both unit variants' runs. Areas and wiring capacitance are the lvs and pex
figures of ``signoff run signoff/cdac.toml --only drc,lvs,pex`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Size
     - Area
     - Wiring
   * - ``nfet_w1_l0p15_f1``
     - nfet, 1 um, 0.15 um, 1 finger
     - 1.39 x 2.74 um
     - 3.8 um2
     - 0.84 fF
   * - ``nfet_w4_l0p15_f4``
     - nfet, 4 um, 0.15 um, 4 fingers
     - 2.68 x 2.74 um
     - 7.3 um2
     - 2.25 fF
   * - ``pfet_w2_l0p5_f1``
     - pfet, 2 um, 0.5 um, 1 finger
     - 1.85 x 3.79 um
     - 7.0 um2
     - 2.03 fF
   * - ``pfet_w8_l0p15_f4``
     - pfet, 8 um, 0.15 um, 4 fingers
     - 2.79 x 3.79 um
     - 10.6 um2
     - 4.51 fF
   * - ``tgate_n1_p1_l0p15_f1``
     - 1 um and 1 um, 0.15 um, 1 finger
     - 3.21 x 2.79 um
     - 8.9 um2
     - 2.27 fF
   * - ``tgate_n4_p8_l0p15_f4``
     - 4 um and 8 um, 0.15 um, 4 fingers
     - 5.79 x 3.79 um
     - 21.9 um2
     - 6.81 fF
   * - ``pair_abba_w4_l0p5_f4``
     - 4 um each, 0.5 um, 4 fingers, ABBA
     - 9.97 x 3.34 um
     - 33.3 um2
     - 9.95 fF
   * - ``pair_inter_w2_l0p5_f2``
     - 2 um each, 0.5 um, 2 fingers, interdigitated
     - 6.85 x 3.34 um
     - 22.9 um2
     - 5.63 fF
   * - ``switch_slice_b7_u6``
     - 8 units, sampled, u6 fingers
     - 11.67 x 14.97 um
     - 174.7 um2
     - 36.8 fF
   * - ``switch_slice_b0_u6``
     - 1 unit, u6 fingers
     - 4.73 x 8.17 um
     - 38.6 um2
     - 8.25 fF
   * - ``switch_slice_b7_u8``
     - 8 units, sampled, u8 fingers
     - 11.67 x 16.72 um
     - 195.1 um2
     - 44.7 fF
   * - ``switch_slice_b0_u8``
     - 1 unit, u8 fingers
     - 4.73 x 8.92 um
     - 42.2 um2
     - 9.15 fF
   * - ``reset_u6``, ``reset_u8``
     - 4 um on TOP and 1 um on MID, 0.15 um, fingers of 0.5 um; inverter 0.5 and 1 um; TOP plate 3 x 4 um
     - 7.23 x 7.76 um
     - 56.0 um2 (2026-12-25)
     - 11.53 fF (2026-12-25)

The slices and the reset are drawn per unit variant, since their widths follow the
unit (``doc/cdac8.rst``), and each appears in its own variant's run only. The reset is
the same at both sizes today. Its row comes from the full signoff run of 2026-12-25,
after the reset gained its inverter and compensating capacitor, and its wiring now
holds the capacitor's 2.1 fF. The six inner slices (bits 1 to 6), which only the
block uses, are run through drc and lvs by ``tests/test_switch.py``.

The 1 um transmission gate is the pair whose on-resistance the design review quotes
(R10), and the 4/8 um gate is a first VREF switch. Its on-resistance over the signal
range and corners is in the on-resistance note.
