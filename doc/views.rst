LEF abstracts
=============

Every listed cell has a LEF abstract, written by ``tiles/lef.py`` from the same gdstk
geometry that its GDS is written from. ``make lef`` writes the abstracts of both unit
sizes into ``build/$unit/lef/``, and ``make lef-update`` copies them into
``lef/$unit/``, where they are committed. A cell whose geometry does not follow the
unit size, such as a via stack, has the same file in both folders. Signoff's rebuilt
check holds each committed file to the one just built, so a layout change that moves
a pin or a shape fails CI until ``make lef-update`` has been run and its output
committed.

What a macro holds
------------------

Each cell is one ``CLASS BLOCK`` macro of its own name. ``SIZE`` is the bounding box of
every drawn shape, wells and implants included, and ``ORIGIN`` takes the lower left
corner of that box to the placement point, so the rectangles in the file are the
GDS's own coordinates. ``SYMMETRY X Y`` lets a placer flip the macro.

Each port is one ``PIN`` holding the rectangles that the GDS carries on the pin
datatype. VDD is ``USE POWER`` and VSS ``USE GROUND``, both ``INOUT``. The other ports
take the direction and use that their tile gives them. On cdac8 they are:

.. list-table::
   :header-rows: 1

   * - Ports
     - Direction
     - Use
     - Layer
     - Edge
   * - VDD
     - INOUT
     - POWER
     - met3
     - left
   * - VSS
     - INOUT
     - GROUND
     - met1
     - left, the side of the block's p-tap ring
   * - VIN, VREF
     - INPUT
     - ANALOG
     - met3
     - left
   * - SAMP
     - INPUT
     - SIGNAL
     - met3
     - left
   * - VCM
     - INPUT
     - ANALOG
     - met2
     - right
   * - RST
     - INPUT
     - SIGNAL
     - met2
     - right
   * - DP[7:0], DN[7:0]
     - INPUT
     - SIGNAL
     - met2
     - bottom
   * - TOP
     - OUTPUT
     - ANALOG
     - met4
     - top

Every pin but VSS touches the block's edge. VSS runs 101.7 um up the ring's met1,
0.155 um in from the edge that the ring's implant sets, with no metal of its layer in
between, so a route can reach it from the left as well as from met2.

Under ``OBS`` are all other shapes on li1, mcon, met1, via, met2, via2, met3, via3,
met4, via4 and met5, merged by layer, less the pin rectangles. A cut array at its
least spacing is written as one rectangle round the array (the cuts are grown by half
that spacing, merged and shrunk back), which covers every cut and the gaps between
them, where no other cut could go. This keeps cdac8's file at 91 kB on both sizes
(``make lef`` at 20ce9b5). Written with each cut merged only with the cuts it touches,
the same file took 265 kB on u6 and 284 kB on u8, with 3,884 and 4,364 rectangles on
mcon. capm has no layer in the technology LEF, and the met3 and met4
round every capm are obstructed anyway. Wells, diffusion, poly and implants set only
the size.

Layers kept clear over the array
--------------------------------

A user's met4 or met5 wire over a unit couples into TOP. With Magic's values for met4
over met3 (84 aF/um2 and 70.5 aF/um on each edge), a 0.3 um wire across a 6 um unit
gives 0.15 fF of area and 0.85 fF of edge, about 1 fF. One 1.8 V edge on it moves TOP
by 1.8 V x 1 fF / 1.21 pF = 1.5 mV on u6, or 0.32 LSB of VREF/255, and the conversion's
decisions have about 0.37 LSB of margin (``doc/cdac8.rst``). So the array's abstract
obstructs met4 and met5 over its whole outline, drawn metal or not, and leaves only
its TOP and MID pins open on met4. cdac8 carries the same obstruction, and adds one
over the reset, from the reset's ring up to the array, where TOP and MID run on met4.
The switch bank and the rim of the block stay open on met4 and met5, so a top level
can route over the bank.

.. list-table::
   :header-rows: 1

   * - Cell
     - Obstructed on met4 and met5 (um, in the cell's coordinates)
   * - cc_array_u6, and cdac8 on u6
     - (-1.185, -1.720) to (63.755, 63.290)
   * - cc_array_u8, and cdac8 on u8
     - (-1.185, -1.720) to (79.755, 79.290)
   * - cdac8 on u6, over the reset
     - (20.750, -12.700) to (63.735, -1.720)
   * - cdac8 on u8, over the reset
     - (26.750, -12.700) to (79.735, -1.720)

The lone MIM unit is not obstructed on met4, because its TOP pin is the met4 pad in
the middle of the unit, and a user who places one unit routes TOP to it there.

Pins a router can reach
-----------------------

Every pin rectangle is at least its layer's minimum width and area and lies wholly on
drawn metal of its layer. The writer refuses a cell that breaks this, or has a port
with no pin or no direction, with a line that names the cell, the pin and the rule,
and ``make lef`` then writes no file for any cell. The array's MID pin read, before it
grew, ``cc_array_u6: pin MID on met4 at (23.135, -1.72, 23.435, -1.22) breaks m4.4a:
met4 area 0.15 um2, under 0.24 um2``.

Four kinds of pin were too small and have grown. No drawn shape changed, only the pin
rectangles and the labels at their centres, and cdac8's GDS is the same as before.

.. list-table::
   :header-rows: 1

   * - Cells
     - Pin
     - Was
     - Is now
   * - nfet_w1_l0p15_f1, pfet_w2_l0p5_f1
     - S and D
     - 0.26 x 0.23 um, the bus over a single strip (0.060 um2)
     - 0.26 x 0.32 um, on along the strip towards the diffusion
   * - reset_u6, reset_u8
     - MID
     - 0.26 x 0.23 um, the drain bus
     - 0.26 x 0.32 um, on down the drain strip
   * - reset_u6, reset_u8
     - VDD and VSS of the RSTB inverter's sources
     - 0.26 x 0.23 um
     - 0.26 x 0.32 um, on up the source strips
   * - cc_array_u6, cc_array_u8
     - MID
     - 0.3 x 0.5 um at the spine's end (0.15 um2)
     - 0.3 x 0.8 um along the spine

The MIM unit's bottom plate already has a pin a router can land on: a 0.37 x 0.77 um
met2 landing at the unit's upper left corner, joined to the met3 plate by two via2.
The 0.14 um rim of met3 round the capm is obstructed and carries no pin.

Reading the abstracts in OpenROAD
---------------------------------

``make lef-check`` (``tiles/lef_check.py`` with ``tiles/lef_check.tcl``) reads the
kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``) and then every committed LEF of
one unit size into OpenROAD with ``read_lef``, as a user's flow would, once for each
size. A marker line before each file puts every message down to the file being read.
Any warning or error, any line the check does not know, a file that OpenROAD discards
or does not find, and a macro whose name, class, pin count or size differs from what
its file declares fails the check with a line that names the file. ``make test`` runs
it, and at 20ce9b5 OpenROAD read all 22 files of each size with no warning or error.
