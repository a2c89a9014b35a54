Transistor tiles
================

``tiles/mos.py`` draws nfet_01v8 and pfet_01v8 devices from diffusion, poly, contacts
and implants, and builds the transmission gate and the matched pair from the same
rows. No kit cell or PCell is used. Every width is the total of a device's fingers,
as in the schematics, and each finger is ``w / fingers`` wide. A finger under 0.42 um
(the first model bin, ``difftap.2``), a gate under 0.15 um (``poly.1a``) or a size off
the 5 nm grid (``x.1b``) raises an error that names the rule, and nothing is drawn.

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
pins are on met1. The tap of an nfet is p+ in the substrate, and a pfet sits in an
n-well that encloses its diffusion and an n+ tap by 0.18 um, so every n-well holds a
contacted tap (Magic's nwell.4).

.. list-table::
   :header-rows: 1

   * - Tile
     - Ports
     - Devices
   * - ``mos``
     - D G S B
     - one nfet_01v8 or pfet_01v8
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

The 1 um transmission gate is the pair whose on-resistance the design review quotes
(R10), and the 4/8 um gate is a first VREF switch. Its on-resistance over the signal
range and corners is in the on-resistance note.
