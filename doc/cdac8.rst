The CDAC block cdac8
====================

``cdac8`` is the 8-bit single-ended DAC of the SAR converter, split 4+4 with a
one-unit split capacitor Cs. Its schematic is written for both unit sizes
(``netlist/cdac8_u6.spice`` and ``netlist/cdac8_u8.spice``, by ``make netlist``), and
its switch slices and reset are signed-off tiles. ``cdac/build.py`` draws its layout
from the same tiles, placed unchanged, and adds only the routing and the guard rings.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - VREF
     - input
     - reference, 1.2 V
   * - VIN
     - input
     - analog input, 0 to 1.2 V, sampled on the MSB side
   * - VCM
     - input
     - reset level of TOP and MID, 0.6 V in a conversion
   * - TOP
     - output
     - MSB-side top plate, to the comparator
   * - RST
     - input
     - high: TOP and MID tied to VCM
   * - SAMP
     - input
     - high: MSB-side bottom plates on VIN
   * - DP[7:0]
     - input
     - high: bottom plate of bit i on VREF
   * - DN[7:0]
     - input
     - high: bottom plate of bit i on VSS

The LEF abstract (``lef/u6/cdac8.lef``, ``lef/u8/cdac8.lef``) gives each port the
same direction, and ``doc/views.rst`` gives the layer and edge of each pin and the
met4 and met5 that the abstract keeps clear over the array and the reset.

Schematic
---------

The schematic writer (``cdac/schematics.py``) types the block from the sizing plan.
It holds the capacitor array, one switch slice per bit and the reset, each as a
subcircuit of its own in the same file, so lvs of the block can match them to the
tiles.

* The array is the 8 x 8 map of ``doc/cc_array.rst``. Every active unit sits on its
  bit's bottom-plate net (B0 to B7) with its top plate on MID or TOP, and Cs is
  ``cs_units()`` of the charge model, one unit with its capm on MID and its met3 on
  TOP. Each of the 33 dummies is an instance of its own with both plates on VSS.
* Each slice drives one bottom plate. It holds a VREF transmission gate (gates DP
  and DPB), an nfet to VSS (gate DN) and, on bits 7 to 4, a VIN transmission gate
  (gates SAMP and SAMPB), with an inverter for each pfet gate, so DPB and SAMPB
  never leave the slice.
* The reset ties TOP and MID to VCM while RST is high. An inverter in the reset
  makes RSTB, which drives the plate of a small metal capacitor to TOP in the layout
  (below). The capacitor is no device, so the schematic holds only the inverter.

No subcircuit of ours carries m=. A device of several fingers is one instance per
finger, as the layout draws it.

Switch bank
-----------

Every switch has one finger per unit of its bit, so each bit's plate sees the same
R C, and the finger widths follow the unit size:

.. list-table::
   :header-rows: 1

   * - Finger (um)
     - VREF nfet
     - VREF pfet
     - VSS nfet
     - VIN nfet
     - VIN pfet
     - Inverter nfet, pfet
   * - u6
     - 0.625
     - 1.25
     - 0.42
     - 1.0
     - 1.0
     - 0.5, 1.0
   * - u8
     - 1.0
     - 2.0
     - 0.42
     - 2.0
     - 2.0
     - 0.5, 1.0

Bit 7 thus has a 10 um VREF pfet on u6 and 16 um on u8, the widths that
``doc/tgate_ron.rst`` proposes. Every gate length is 0.15 um. The VREF pfets keep
their n-well on VDD, because the settle bench meets its row with them there. A well
on VREF would take 38% off their resistance and is the first fix if that changes.
The VSS nfet is at the narrowest finger and still has 8 times less resistance per
unit than the VREF pfet on u6, and 5 times less on u8.

The reset is one row of 0.5 um nfet fingers: eight from TOP to VCM (4 um) and two
from MID to VCM (1 um), on both sizes. MID's two fingers share one drain, so MID
carries a single drain junction. TOP's nfets carry the plates' charging current
while SAMP is high, in series with the VIN switches, and the sampling bench sized
them. With 1 um on TOP the sampling error was 0.71 LSB on u6 and 1.45 LSB on u8, and
with 4 um it is 0.13 and 0.09 LSB (below).

Below the two rows the reset holds the inverter (0.5 um nfet, 1 um pfet, as in the
slices) and the compensating capacitor: a met2 plate on TOP, 3 x 4 um
(``plan.RESET_PLATE``), over a met1 plate on RSTB that reaches 0.3 um past it on
every side. The reset thus takes VDD as well.

Charge injection of the reset
-----------------------------

When RST falls in 0.1 ns, TOP's 4 um switch leaves about half its channel charge and
its overlap charge on TOP, which is floating by then. The conversion bench (below)
showed this as an offset on TOP. At the decisions nearest the input, where TOP should
stand half an LSB (2.35 mV) above VCM, it stood 0.2 to 0.6 mV above it on the u6
schematic and 0.4 to 1.0 mV below it on the extracted u6 block, so the u6 block
converted 67.5 mV to code 14 and 1.1975 V to code 240 at tt 27 C and ff 85 C. The
offset is -1.8 to -3.3 mV on u6 and about 1.7 times smaller on u8, whose TOP holds
1.76 times the capacitance. The charge is the same on both sizes, about 2.6 fC on the
schematic and 3.5 fC on the extracted block, where the RST route adds its coupling.

The textbook fix, an nfet of half the switch's width with both ends on TOP and its
gate on RSTB, was tried first. It brought the nearest decisions to 2.33 to 2.46 mV
on both schematics, but its channel charge follows V(TOP). In the V_xx benches TOP
swings from 0 to 1.2 V with VCM at 0 V, and near the top of that range the dummy's
channel pinches off, so it acted as a capacitor that shrinks with the code. The
extracted u6 block's INL went from 0.026 to 0.087 LSB at tt 27 C, and its prediction
error to 0.130 LSB, over the 0.1 LSB row. A metal capacitor from RSTB to TOP puts back
a fixed charge, C times VDD, and is linear over the whole range. The extracted netlist
holds 2.07 fF from TOP to RSTB, which returns 3.7 fC as RSTB rises. By hand, Magic's
133.86 aF/um2 between met2 and met1 over the 12 um2 plate and 67.05 aF/um along its
14 um of edge give 2.55 fF, so the tech file's full edge term overstates this plate's
fringe by about a fifth.

TOP's level at the nearest decisions, in mV above VCM, from ``signoff sim
signoff/cdac.toml convert --at vin=0.0675,1.1975`` on 2026-12-25 (half an LSB is
2.35 mV, and about 2.24 mV on the extracted block, whose TOP carries 5% more than its
units):

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - Uncompensated, code 240 trial
     - Uncompensated, code 14 trial
     - With the capacitor, code 240 trial
     - With the capacitor, code 14 trial
   * - u6 schematic, tt 27 C
     - 0.16
     - 0.09
     - no capacitor
     - no capacitor
   * - u6 schematic, ff 85 C
     - -0.34
     - -0.44
     - no capacitor
     - no capacitor
   * - u6 schematic, ss -40 C
     - 0.58
     - 0.53
     - no capacitor
     - no capacitor
   * - u8 schematic, tt 27 C
     - 1.09
     - 1.05
     - no capacitor
     - no capacitor
   * - u8 schematic, ff 85 C
     - 0.80
     - 0.76
     - no capacitor
     - no capacitor
   * - u8 schematic, ss -40 C
     - 1.33
     - 1.30
     - no capacitor
     - no capacitor
   * - u6 extracted, tt 27 C
     - -0.41
     - -0.47
     - 2.20
     - 2.16
   * - u6 extracted, ff 85 C
     - -0.97
     - -1.05
     - 2.03
     - 1.98
   * - u6 extracted, ss -40 C
     - 0.07
     - 0.02
     - 2.36
     - 2.33
   * - u8 extracted, tt 27 C
     - not run
     - not run
     - 2.22
     - 1.91
   * - u8 extracted, ff 85 C
     - not run
     - not run
     - 2.11
     - 1.75
   * - u8 extracted, ss -40 C
     - not run
     - not run
     - 2.32
     - 2.05

What remains is at most 0.3 mV on u6 and 0.5 mV on u8 (where the code 14 trial also
carries the INL of about -0.07 LSB at code 15), so every decision keeps at least
0.37 LSB. The injection grows with the corner's overdrive and the capacitor does not,
which leaves the ff and ss corners 0.2 mV either side of tt. The schematic holds no
capacitor, so conversions on the schematic (``make convert``) still show the
uncompensated offset, and only the extracted block is held to the rows. The
capacitor is sized for the even split of the channel charge at a fast edge. A slower
RST fall lets more of the charge flow to VCM while the switch is still on: with RST
falling in 1 ns and 3 ns instead of 0.1 ns, copies of the deck on the extracted u6
block at tt 27 C read 2.37 and 2.51 mV at the code 240 trial, against 2.20 mV, so the
edge moves the offset by less than 0.07 LSB.

Layout
------

The array sits at the top of the block. Below it come the reset, under MID's exit
from the array, then one met3 track per bit for the bottom plates, and the switch
bank with one slice per bit from bit 0 on the left to bit 7 on the right, centred
under the array. The whole block sits in a p-tap guard ring on VSS.

.. list-table::
   :header-rows: 1

   * - Part
     - u6 (um)
     - u8 (um)
   * - Block, ring included
     - 86.4 x 103.2
     - 86.4 x 121.0
   * - Array
     - 64.9 x 65.0
     - 80.9 x 81.0
   * - Switch bank, slices 7.6 to 14.3 um wide
     - 83.8 x 15.7
     - 83.8 x 17.4
   * - Reset in its ring
     - 9.6 x 10.6
     - 9.6 x 10.6

Each bottom plate leaves the array on its met1 pin, drops to its met3 track, runs
along it and comes down on met2 into the PLATE pin at the top of its slice, through
via2 at each end. Where a slice stands under its pin (bit 1), the met2 column enters
the pin's via stack directly. A landing at a pin holds met2, so a bit whose met2
column passes within 0.55 um of another bit's pin takes the lower track;
``build.track_order`` sorts the tracks by that rule.

MID runs straight down on met4 from the spine where it leaves the array to a via
stack on the reset's single MID drain. The reset is placed mirrored, so that MID's
device stands nearest the spine and TOP's eight fingers follow 1 um to its right.
TOP leaves by the array's right spine, which is carried down its channel past the
dummy column, and runs on met4 at the height of its landing to a stack at the far
end of the reset's TOP drains. A grounded met3 strip under that run keeps TOP off
the bottom-plate pins of bits 3 to 7 that it crosses, because a bare crossing of
met4 over a met1 pin holds about 0.04 fF, which on bit 3 is 0.008 LSB. A grounded
met4 line stands between MID and TOP over the gap between the reset's rows, from the
bottom of the reset's ring to the array's edge. No route that the block adds runs
over or under a unit plate, which ``tests/test_block.py`` checks, so every unit keeps
the top-plate metal that the array gave it and Cs keeps its VSS plate beneath.

The VREF and VIN buses of the slices reach met3 rails that cross the bank at the
height of the sampled slices' buses. On the LSB-side slices, which are shorter, the
VREF via stands on a strip of the bus and a met2 column rises to the rail. SAMP and
VDD run on met3 rails under the slices.

Every slice holds its nfets in a p-tap ring on VSS and its pfets in an n-well ring on
VDD, each 0.29 um wide. The transmission gates and inverters are drawn with their
nfet and pfet far enough apart for the two rings to pass between them, and only the
met1 buses of each part cross there. The inverter then has a poly gate on each
device, joined on met1. The side of each ring that faces the other carries tap and
li1 only, so that the buses can cross it, and the outer sides carry met1 as the
slice's VSS and VDD. The slices come out 2 to 2.6 um wider than with the least
spacing, so the bank is 84 um wide and overhangs the u6 array by 9.5 um on each side.

The reset stands in a p-tap ring of its own, and the block's ring, 0.65 um wide,
holds everything. The rings are joined on met1, met2 and met3, the slices' VSS sides
run down to the block's ring, and the array's dummies and shields reach it on met1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - TOP
     - met4
     - top
   * - DP[7:0], DN[7:0]
     - met2
     - bottom, under each slice
   * - VREF, VIN, SAMP, VDD
     - met3
     - left
   * - VCM, RST
     - met2
     - right
   * - VSS
     - met1
     - the ring's left side

Area
----

``signoff run`` reads cdac8.area_um2 from the bounding box. The runs of this
landing give:

.. list-table::
   :header-rows: 1

   * - Area (um2)
     - u6
     - u8
   * - Array (cc_array)
     - 4,222
     - 6,557
   * - Block, ring included
     - 8,916
     - 10,450
   * - Plan's budget for the block
     - 9,000
     - 13,000
   * - Limit, stretch
     - 30,000, 15,000
     - 30,000, 15,000

Both sizes meet the plan's budget and the stretch row. The array is 3% over the
plan's 4,100 and 6,400 um2, because each site carries the routing channel of its
rows. On u6 the bank is wider than the array, and the block's ring takes the bank's
width. The guard rings of the slices cost 1,710 um2 there: the same block with the
slices at the least spacing in one p-tap ring round the bank measured 6,711 um2.
About 18.2 um between the array and the bank holds the reset and the eight tracks. The
reset's compensating capacitor and inverter took 5.8 um of that height, or 500 um2.

Switch settling against a hand calculation
------------------------------------------

Each switch is compared with R C, where R is the switch's on-resistance at ss -40 C
from ``make ron`` (``doc/tgate_ron.rst``) and C is what the switch drives. A VREF or
VSS switch drives its own n units in series with the rest of its node, n (15.94 - n)/
15.94 Cu, since either node carries 15 units and, through Cs, 15/16 of a unit from
the other side. Cu is the high-cap unit, 87.0 fF on u6 and 151.6 fF on u8. Per um of
width the resistances are 17.8 kOhm um for the pfet at 1.2 V, 0.73 kOhm um for the
nfet at 0 V and 176 kOhm um for a VIN gate of equal widths at 1.0 V.

A step of bit b moves TOP by 2^b LSB, so it settles to 0.5 LSB in tau ln(2^(b+1)). A
rising step settles on the pfet, except on bit 0, where TOP enters the band while the
VREF nfet is still on, so its hand figure uses the nfet. The simulated times are
``make bits`` on 2026-12-24 (``benches/bits.sp``, ss -40 C, from the 50% point of DP or
DN), in ns.

.. list-table:: u6
   :header-rows: 1

   * - Bit
     - Units
     - R up, down (kOhm)
     - C (fF)
     - tau up, down
     - Up, hand
     - Up, simulated
     - Down, hand
     - Down, simulated
   * - 7
     - 8
     - 1.78, 0.217
     - 347
     - 0.62, 0.075
     - 3.43
     - 4.61
     - 0.42
     - 0.56
   * - 6
     - 4
     - 3.57, 0.435
     - 261
     - 0.93, 0.113
     - 4.51
     - 5.66
     - 0.55
     - 0.69
   * - 5
     - 2
     - 7.14, 0.869
     - 152
     - 1.09, 0.132
     - 4.51
     - 5.64
     - 0.55
     - 0.71
   * - 4
     - 1
     - 14.3, 1.74
     - 82
     - 1.16, 0.142
     - 4.03
     - 5.11
     - 0.49
     - 0.67
   * - 3
     - 8
     - 1.78, 0.217
     - 347
     - 0.62, 0.075
     - 1.71
     - 2.30
     - 0.21
     - 0.31
   * - 2
     - 4
     - 3.57, 0.435
     - 261
     - 0.93, 0.113
     - 1.93
     - 2.37
     - 0.24
     - 0.09
   * - 1
     - 2
     - 7.14, 0.869
     - 152
     - 1.09, 0.132
     - 1.50
     - 1.29
     - 0.18
     - 0.06
   * - 0
     - 1
     - 1.17 (nfet), 1.74
     - 82
     - 0.095, 0.142
     - 0.07
     - 0.07
     - 0.10
     - 0.02

.. list-table:: u8
   :header-rows: 1

   * - Bit
     - Units
     - R up, down (kOhm)
     - C (fF)
     - tau up, down
     - Up, hand
     - Up, simulated
     - Down, hand
     - Down, simulated
   * - 7
     - 8
     - 1.11, 0.217
     - 604
     - 0.67, 0.131
     - 3.73
     - 5.46
     - 0.73
     - 0.94
   * - 6
     - 4
     - 2.23, 0.435
     - 454
     - 1.01, 0.197
     - 4.91
     - 6.46
     - 0.96
     - 1.16
   * - 5
     - 2
     - 4.46, 0.869
     - 265
     - 1.18, 0.230
     - 4.92
     - 6.34
     - 0.96
     - 1.20
   * - 4
     - 1
     - 8.92, 1.74
     - 142
     - 1.27, 0.247
     - 4.39
     - 5.71
     - 0.86
     - 1.14
   * - 3
     - 8
     - 1.11, 0.217
     - 604
     - 0.67, 0.131
     - 1.87
     - 2.57
     - 0.36
     - 0.51
   * - 2
     - 4
     - 2.23, 0.435
     - 454
     - 1.01, 0.197
     - 2.11
     - 2.55
     - 0.41
     - 0.12
   * - 1
     - 2
     - 4.46, 0.869
     - 265
     - 1.18, 0.230
     - 1.64
     - 1.18
     - 0.32
     - 0.09
   * - 0
     - 1
     - 0.73 (nfet), 1.74
     - 142
     - 0.104, 0.247
     - 0.07
     - 0.12
     - 0.17
     - 0.06

Every rising step of bits 1 to 7 agrees within a factor of 1.5 (0.72 to 1.46), as do
the falling steps of bits 3 to 7 (1.21 to 1.50). The simulation runs up to 46%
longer, because the pfet turns on one inverter delay after DP and starts in
saturation, where it carries less than 1.2 V over R. These fall outside:

* Falling steps of bits 0 to 2 settle 3 to 5 times faster than R C says. The fast
  DN edge and the strong nfet throw TOP about 2 LSB past its final value within
  0.05 ns, and it comes back into the band after 0.06 to 0.12 ns, where an RC
  would still be on its way down. These times are no longer than the 0.1 ns input
  edge and the 0.1 ns step of the run, so they only bound the settling.
* The rising step of bit 0 on u8, 0.12 ns against 0.07 ns, is likewise about one
  input edge.

The VIN switches settle onto VIN during sampling, where TOP is held at VCM by the
reset, so each plate charges its own n units through R = 176/(n w) kOhm and tau is
the same for every bit: 15.3 ns on u6 and 13.3 ns on u8. The nfet brings a plate to
about 0.93 V at once, and the last 120 mV to 1.05 V take ln(120/2.35) = 3.9 tau, 60 ns
on u6 and 52 ns on u8. ``make bits`` gives 52.9 and 60.1 ns for all four plates at
1.05 V (0.88 and 1.15 times the hand figure), inside the 100 ns SAMP time.

Figures on the schematic
------------------------

``make settle`` and ``make sampling`` on 2026-12-24 (``signoff sim`` on the
schematic at ss -40 C):

.. list-table::
   :header-rows: 1

   * - Figure
     - u6
     - u8
     - Limit
   * - msb_settle_ns, code 0 to 128
     - 4.61
     - 5.46
     - 20
   * - carry_settle_ns, the larger of 127 to 128 and 15 to 16
     - 5.12
     - 6.10
     -
   * - sampling_error_lsb, VIN 0.9 to 1.1 V after 0 V, SAMP 100 ns
     - 0.134
     - 0.095
     - 0.5

The settle bench steps each code after its own reset with VCM and VIN at 0, and
measures from the 50% point of the rising DP edge to the last time TOP is more than
0.5 LSB (VREF/255) from its value 200 ns later. The sampling bench compares TOP
after the hand-off to the MSB trial with the same sequence after 1 us of sampling,
so the injection of the opening switches cancels. Its worst input is 1.0 V, where
both devices of the VIN gate are weakest.

Figures on the extracted layout
-------------------------------

``signoff run signoff/cdac.toml`` (and ``-D unit=u8``) on 2026-12-25 simulates the
same benches on the netlist that Magic extracts from the block, with wiring
capacitance, at ss -40 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - u6
     - u8
     - Limit
   * - msb_settle_ns
     - 5.58
     - 6.27
     - 20
   * - carry_settle_ns
     - 6.33
     - 7.01
     -
   * - sampling_error_lsb
     - 0.214
     - 0.131
     - 0.5

The wiring adds 0.8 to 1.2 ns to every settling time, 15 to 24%, and the MSB step
still settles in under a third of its row. The sampling error grows from 0.134 to
0.214 LSB on u6 and from 0.095 to 0.131 LSB on u8, well inside its 0.5 LSB. The model
bench, which reads the block's MIM units from the same netlist, gives
max_rel_error = 4.7e-07 at every corner.

Coupling and alpha
------------------

The parasitics bench (``doc/parasitics.rst``) reads alpha and the coupling of every
bit group to TOP and MID from the extracted block. At the ff corners alpha is 0.140
on u6 and 0.126 on u8, against the plan's 0.08 to 0.12 and 0.05 to 0.09. The alpha
row's 0.5 holds at every corner with room to spare, but both sizes are over the
plan's budget. The array alone already gives 0.12 at ff on both, because its MID
tracks and spine carry most of MID's wiring, and the block adds 0.8 fF.

The worst bit weight error is 0.058 LSB on u6 at tt (bit 7) and 0.016 LSB on u8,
against the plan's 0.05 LSB for every non-alpha error. The array alone gives 0.045 on
u6, so the block's routing must add almost nothing. The routings tried on the way, on
u6 at tt, before the reset had its compensating capacitor, which added 0.004 LSB
(``doc/parasitics.rst``):

.. list-table::
   :header-rows: 1

   * - Routing
     - Worst bit (LSB)
     - What moved
   * - TOP down the array's left spine and under the array
     - -0.066
     - B0's pin runs beside that spine, 0.06 fF to TOP
   * - TOP down the right spine and under the reset's ring
     - -0.063
     - TOP's run over the tracks gave bit 3 0.126 fF to TOP
   * - Reset mirrored, TOP under the array to the far end of its drains
     - -0.062
     - each crossing of met4 over a met1 pin holds 0.04 fF
   * - TOP at its landing's height over a grounded met3 strip
     - -0.058
     - bit 3 back to 0.110 fF
   * - Reset rows 1 um apart, the grounded line over the gap
     - -0.054
     - MID to TOP from 1.738 to 1.694 fF
   * - Tracks 2 um further from the reset
     - -0.053
     - bit 3 to 0.102 fF, not kept for 0.001 LSB

The rest lies in the array. Its LSB-side units gain 1.52 to 1.74 fF to MID where its
MSB-side units gain 1.33 to 1.35 fF to TOP, so the LSB side weighs 0.3% too much, and
that belongs to the array's routing, not the block's. ``tests/test_parasitics.py``
keeps the u6 case as a strict xfail, with its row in ``signoff/pending``.

The hand-off to the MSB trial
-----------------------------

``make handoff`` runs the hand-off at VIN = 1.2 V and 66 mV, with VCM = 0.6 V, at
ff 85 C and ss -40 C (design-review case S1). On 2026-12-24, u6 schematic, in V:

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - TOP min
     - TOP max
     - MID min
     - MID max
     - TOP at the end
     - Ideal
   * - ff 85 C, 1.2 V
     - -0.063
     - 0.645
     - 0.473
     - 0.607
     - 0.0711
     - 0.0729
   * - ff 85 C, 66 mV
     - 0.527
     - 1.137
     - 0.588
     - 0.665
     - 1.1367
     - 1.1402
   * - ss -40 C, 1.2 V
     - -0.157
     - 0.604
     - 0.469
     - 0.604
     - 0.0719
     - 0.0729
   * - ss -40 C, 66 mV
     - 0.547
     - 1.138
     - 0.588
     - 0.670
     - 1.1378
     - 1.1402

TOP ends within 3.5 mV (0.75 LSB) of the ideal VCM + (128/255) VREF - (240/255) VIN
at every point. The difference includes the charge that RST and SAMP inject as they
open (8 mV on TOP when SAMP falls at ss -40 C), so no part of the sample is lost.

At VIN = 1.2 V, TOP dips below 0 V for about 2 ns, and MID below its settled range of
VCM - 0.04 to VCM + 1.16 V. When DN[6:4] close, plates 6 to 4 fall through their VSS
nfets within 0.1 ns, while bit 7's plate, held by a pfet with 8 times the
resistance per unit, is dragged down with TOP to 0.54 V and recovers with its own
tau. We take the dip to be harmless. With the reset's gate at 0 V, 0.157 V is far
below the TOP nfet's threshold and below a junction's forward voltage, and the end
values above show no loss. It still breaks the plan's statement that TOP stays between 0
and 1.2 V, so ``tests/test_handoff.py`` keeps both cases as listed misses. Three
changes were tried on copies of the u6 schematic at ss -40 C, VIN = 1.2 V:

.. list-table::
   :header-rows: 1

   * - Change
     - TOP min (V)
     - MID min (V)
   * - DN[6:4] on DP[7]'s edge, as driven now
     - -0.157
     - 0.469
   * - DN[6:4] 2 ns after DP[7], as first driven
     - -0.157
     - 0.480
   * - VREF pfets with their well on VREF, DN[6:4] 2 ns later
     - -0.141
     - 0.488
   * - VSS nfets at L = 0.5, 1 and 2 um, DN[6:4] on DP[7]'s edge
     - -0.101, -0.056, +0.008
     - 0.448, 0.431, 0.486

Only the 2 um VSS nfets lift TOP above 0 V. They would make bit 7's VSS switch about
18 um wide, wider than the slice and most of the 8 um column pitch of the array
above it, and MID still dips to 0.49 V. We keep the short nfets.

Driving DN[6:4] on DP[7]'s edge matters for the other end of the range. When DN[6:4]
followed 2 ns later, plates 6 to 4 floated while bit 7 lifted TOP, so TOP reached
1.60 V at VIN = 66 mV. On one edge TOP stays at 1.14 V.

Conversion
----------

A conversion starts with RST and SAMP high. The MSB-side bottom plates (bits 7 to 4)
sample VIN while TOP and MID sit at VCM, and the LSB-side plates are held at VSS by
DN[3:0]. RST falls first, then SAMP. The SAR logic then tries each bit from bit 7
down, and TOP settles at VCM + V_dac - (240/255) VIN, between 0 and 1.2 V.

The conversion bench (``benches/convert.sp``, written by ``cdac/convert.py`` with
``make decks``) runs one whole conversion at the VIN that signoff passes. Every plate
starts on the rail away from VIN, where a conversion at the other end of the range
leaves it. RST and SAMP are high together for 100 ns, RST falls, SAMP falls 2.1 ns
later, and DP[7] rises with DN[6:4] after the same gap. Each trial is read 20 ns after
its DP edge: the control script stops the transient there, compares V(TOP) with
V(VCM), clears the bit when TOP is above, and sets the next bit 1 ns later, with the
2 ns break-before-make gap between each DN and DP. The code thus comes from the
circuit. A first transient holds the MSB trial for as long as TOP floats in a
conversion (186.7 ns, from RST's fall to the last decision) and gives TOP's drift
there, where TOP stands farthest from VCM and the reset nfets leak most. The post
script (``benches/convert.py``) checks every decision against its own reading and
prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_error``
     - final code less the ideal code, floor(240 VIN/VREF)
   * - ``top_min_v``, ``top_max_v``, ``mid_min_v``, ``mid_max_v``
     - extremes of TOP and MID from RST's fall to the end
   * - ``top_drift_lsb``
     - \|change\| of TOP over the held MSB trial, in VREF/255

VIN is 67.5 mV and 1.1975 V, the middles of codes 13 and 239, so every decision has
half an LSB of margin. Our own rows hold ``code_error`` at exactly 0 and
``top_drift_lsb`` at most 0.25 LSB at ff 85 C, ss -40 C and tt 27 C on the extracted
block. On 2026-12-25 (``signoff sim signoff/cdac.toml convert --corner
tt_27,ff_85,ss_m40 --at vin=0.0675,1.1975 --samples 0``, the same runs as the
rows of ``signoff run``) every conversion reached its ideal code:

.. list-table::
   :header-rows: 1

   * - Size, corner, VIN
     - Code
     - TOP min, max (V)
     - MID min, max (V)
     - Drift (LSB)
   * - u6, tt 27 C, 67.5 mV
     - 13
     - 0.566, 1.117
     - 0.590, 1.644
     - 0.0002
   * - u6, tt 27 C, 1.1975 V
     - 239
     - -0.036, 0.657
     - 0.529, 1.721
     - 0.0000
   * - u6, ff 85 C, 67.5 mV
     - 13
     - 0.565, 1.114
     - 0.590, 1.642
     - 0.0004
   * - u6, ff 85 C, 1.1975 V
     - 239
     - 0.022, 0.650
     - 0.531, 1.717
     - 0.0000
   * - u6, ss -40 C, 67.5 mV
     - 13
     - 0.567, 1.121
     - 0.591, 1.646
     - 0.0002
   * - u6, ss -40 C, 1.1975 V
     - 239
     - -0.104, 0.668
     - 0.530, 1.734
     - 0.0000
   * - u8, tt 27 C, 67.5 mV
     - 13
     - 0.556, 1.147
     - 0.588, 1.651
     - 0.0000
   * - u8, tt 27 C, 1.1975 V
     - 239
     - 0.001, 0.689
     - 0.525, 1.726
     - 0.0000
   * - u8, ff 85 C, 67.5 mV
     - 13
     - 0.555, 1.135
     - 0.589, 1.647
     - 0.0002
   * - u8, ff 85 C, 1.1975 V
     - 239
     - 0.062, 0.678
     - 0.526, 1.721
     - 0.0000
   * - u8, ss -40 C, 67.5 mV
     - 13
     - 0.558, 1.162
     - 0.588, 1.658
     - 0.0002
   * - u8, ss -40 C, 1.1975 V
     - 239
     - -0.080, 0.705
     - 0.526, 1.742
     - 0.0001

The drift stays below a thousandth of an LSB, which is the resolution of the printed
levels, so the 4 um reset nfets leak far too little to matter over one conversion.
TOP's level after the MSB trial at VIN = 1.1975 V is compared with the charge model
in ``tests/test_convert.py``: the model gives 75.3 mV, and the u6 schematic at tt
27 C reads 73.9 mV. The difference is the schematic's uncompensated injection,
-2.2 mV, less about 0.8 mV from the devices on TOP, which shrink the step of
-525 mV by about 0.15%.

What the conversion shows about the hand-off
--------------------------------------------

At 1.1975 V the conversion passes through the dip of the hand-off described above:
TOP falls to -0.104 V on u6 and -0.080 V on u8 at ss -40 C, and MID to 0.525 to
0.531 V, below its settled range, at every corner. The code is still the ideal one at
all three corners on both sizes, and every decision falls at least 0.37 LSB on its
right side (the table of the reset's charge injection above). So the dip costs no part
of the sample that a conversion can see. It still breaks the plan's statement that TOP
stays between 0 and 1.2 V and MID within VCM - 0.04 to VCM + 1.16 V, and no change has
removed it, so both hand-off cases stay listed misses.

Driving rules
-------------

* SAMP, DP[i] and DN[i] are never high together, and each change leaves a
  break-before-make gap.
* DN[3:0] stay high while SAMP is high.
* After SAMP falls, DP[7] rises, and DN[6:4] rise on the same edge, never before it.
  Code 0 is never applied between sampling and the MSB trial, because at
  VIN = 1.2 V it would take TOP to -0.53 V, where the reset nfet conducts and the
  sample is lost. A later DN[6:4] lets TOP overshoot to 1.6 V (above).
* SAMP stays high for at least 100 ns, the minimum sampling time of the datasheet.
  The worst inputs lie between 1.0 and 1.05 V at ss -40 C, where both devices of
  the VIN switch are nearly off.
* The break-before-make gap must be longer than the slice's inverter delay, so that
  a VREF pfet is off before the VSS nfet of the same bit closes. The benches use
  2 ns.

Correction
----------

The per-code correction of section 6 of "Analysis, Testing and Calibration of Charge
Distribution SAR ADC Architecture with Split Capacitor" needs alpha. We take it from
the end points of the same run, alpha = ((V_255 - V_0)/(V_01 - V_0) - 255)/15,
because the method of section 4.4 also counts TOP's own parasitic and returns about
alpha + beta.
