Guard rings
===========

``tiles.guard_ring(kind, inner_box, width)`` draws a closed tap ring around a
rectangle, the inner box, given in um in the coordinates of the cell that the ring
will sit in. The p-tap ring (``ptap``) is p+ tap under psdm in the substrate, on
VSS. The n-well ring (``nwell``) is n+ tap under nsdm, on VDD, and its n-well covers
the ring and the whole inner box, so the pfets placed inside share one well with
the ring. Both carry li1 and met1 over the tap with contacts all the way round, and
a met1 pin on each of the four sides.

.. list-table::
   :header-rows: 1

   * - Kind
     - Port
     - Layers
   * - ``ptap``
     - VSS
     - tap, psdm, licon, li1, mcon, met1
   * - ``nwell``
     - VDD
     - nwell, tap, nsdm, licon, li1, mcon, met1

Geometry
--------

``width`` is the width of the tap band. It must hold one licon with 0.06 um of tap
each side, so it is at least 0.29 um; a narrower ring raises ``licon.5c`` and a width
off the grid raises ``x.1b``.

Nothing of the ring enters the inner box except the n-well ring's well. The implant
band starts 0.38 um outside the box (``nsd.1``), and the tap starts 0.125 um further
out, 0.505 um from the box. The reason is the tiles that go inside. Every transistor
tile ends in its own implant, or in a pfet's n-well, which overhangs the implant by
0.055 um. An implant of the ring that came closer than 0.38 um to either would leave
a sliver of implant spacing, so we keep the full spacing and let any tile sit with
its bounding box on the box edge. The n-well reaches 0.18 um past the outside of the
tap (``difftap.10``).

Each side of the band is one rectangle per layer, and the corners belong to the
bottom and top sides, so every layer is closed by construction with no overlap at the
corners. The licon rows stand 0.06 um inside the tap's edges and end 0.12 um from the
outer corners (``licon.7``). li1 is inset 0.04 um from the tap so that it covers the
corner contacts by 0.08 um along the band (``li.5``), and met1 is inset 0.03 um, which
leaves 0.17 um for an mcon row with 0.03 um of met1 each side on the narrowest ring.
The contact columns of the left and right sides keep one contact spacing from the
rows of the bottom and top. A wider band takes more rows: two licon rows from 0.63 um
and two mcon rows from 0.65 um.

Signed-off cells
----------------

Each kind is listed at the narrowest band, with one row of contacts, and at 0.65 um
with two. The areas are signoff's ``area_um2`` figures of the cdac-u6 run of
2026-12-24.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inner box (um)
     - Band (um)
     - Outside (um)
     - Area (um2)
   * - ``ring_ptap_4x3_w0p29``
     - 4 x 3
     - 0.29
     - 5.84 x 4.84
     - 28.3
   * - ``ring_ptap_20x12_w0p65``
     - 20 x 12
     - 0.65
     - 22.56 x 14.56
     - 328.5
   * - ``ring_nwell_4x3_w0p29``
     - 4 x 3
     - 0.29
     - 5.95 x 4.95
     - 29.5
   * - ``ring_nwell_20x12_w0p65``
     - 20 x 12
     - 0.65
     - 22.67 x 14.67
     - 332.6

All four pass signoff's drc (the kit's KLayout deck and Magic's full rules) at both
unit variants. signoff's lvs refuses a cell whose schematic holds no device, as it
does the via stacks and straps, so the rings stand in ``signoff/pending`` under a
'tool:' row. In its place ``make test`` runs our connectivity check
(``doc/checks.rst``) and the ring check below.

``tests/test_ring.py`` also places five transistor tiles (``nfet_w4_l0p15_f4``
and ``pfet_w2_l0p5_f1`` in a p-tap ring, ``pfet_w8_l0p15_f4`` in an n-well ring,
and the 4/8 um transmission gate and the ABBA pair in a p-tap ring), each with its
bounding box as the inner box, and runs signoff's drc on the five. All pass. The
composites are not run through lvs, because the tile's body tap and the ring both tap
the substrate and so join B to VSS, as they will be joined in the block.

The ring check
--------------

``python -m tiles.checks ring GDS CELL`` reads the flattened cell and passes only
if the tap closes around some free area, and li1 and met1 each close around all of
that area. It cuts the plane at every edge of the tap, li1 and met1 rectangles, marks
the cells that each layer covers, and floods the free cells from a margin outside the
cell. The tap's inside is every free cell that the flood through the tap does not
reach, and a ring fails if that inside is empty, or if the flood through li1 or met1
reaches any of it. Free cells that meet only at a corner join, so two shapes that
touch at one point leave the ring open. Shapes inside the ring (a device, its body
tap, its wiring) do not close an open ring. The check prints one line for each
fault, ``ring FAIL CELL: tap forms no closed loop`` or ``ring FAIL CELL: met1 forms no
closed loop around the tap ring: the outside reaches (x, y)``, and
``ring PASS CELL: 0 faults`` on a closed ring.

A missing file, a file that is not GDS, a missing cell, a cell with no shape on one of
the three layers, and a shape on them that is not a rectangle all fail with a line
that says which. The ring check reads no implant, well or contact, so a ring drawn
without its implant passes it and is left to drc.

The two checks are read together. The ring check says that the tap, li1 and met1 each
close round the inside, and the connectivity check says that every piece of tap is tied
through licon1, li1 and mcon to the met1 that carries the port's pin. A ring whose
licons are all deleted is closed but floats, and the connectivity check prints
``tap shape at (x, y) is joined to no port`` for it. So does a side of tap cut from the
rest by a gap with no licon of its own, which the ring check also fails as open. One
licon deleted of many leaves the tap tied, and both checks pass.

A gap in a ring is invisible to lvs, because the ring stays one net, and a gap wider
than the layer's spacing rule is invisible to drc. The fault ``ring_gap``
(``tests/faults/ring_gap.patch``) stops the right side of every ring one band width
short of its top. Both signoff runs of 2026-12-24 caught it through ``make rings``,
which printed ``ring FAIL ring_ptap_4x3_w0p29: tap forms no closed loop``. On the
0.29 um rings the implant's end then falls across a tap contact, which drc reports
as well. On the 0.65 um rings drc passes.
