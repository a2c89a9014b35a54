Connectivity and pin checks
===========================

signoff's lvs refuses a cell whose schematic holds no device, so the via stacks,
straps and guard rings are checked by our own ``python -m tiles.checks connected GDS
CELL`` instead, which ``make test`` runs on each of them at both unit sizes. The check
flattens the cell, merges each conducting layer (tap, diff outside a transistor, li1,
met1 to met5 and capm) and joins the merged shapes through licon1, mcon and via to
via4. Every shape must reach a port label, each port name must lie on one net, and no
two names may share a net. It also reads the pin shapes (datatype 16): every pin must
lie inside its layer's drawn shape and hold exactly one port label, and every port
label must lie inside a pin of its layer, so the pin that a router or a LEF view takes
lies on its port's net.

The check recognises no device. Poly, and every diffusion that poly crosses, are left
out, so a contact on a gate, a source or a drain joins its li1 to nothing, and a cell
with transistors is judged on its metals and taps alone. It computes no resistance
(one cut of an array joins two metals as well as the whole array does), and it reads
no width or spacing, which drc judges.

Each fault is printed as one line, ``connected FAIL CELL: ...``, and a clean cell
gives ``connected PASS CELL: 0 faults``. A missing file, a file that is not GDS, a
missing cell, and a cell with no conductor or no port label fail with a line that
says which.

.. list-table::
   :header-rows: 1

   * - Fault line
     - Meaning
   * - ``LAYER shape at (x, y) is joined to no port``
     - A merged shape, its lower left corner given, reaches no label
   * - ``port NAME lies on N separate nets``
     - Labels of one name sit on shapes that no cut joins
   * - ``two port names share one net``
     - A short between ports
   * - ``CUT at (x, y) misses LAYER``
     - A cut with no conductor under or over its centre
   * - ``label NAME at (x, y) lies on no LAYER shape``
     - A label off every drawn shape of its layer
   * - ``LAYER pin at (x, y) lies off the drawn LAYER``
     - Some part of the pin lies outside the drawn shapes of its layer
   * - ``LAYER pin at (x, y) holds no LAYER label``
     - A pin with no port label inside it (or ``holds labels A and B``)
   * - ``LAYER label NAME at (x, y) lies in no LAYER pin``
     - A port label outside every pin of its layer

``python -m tiles.checks pins GDS CELL`` runs the pin part alone. It reads any cell,
devices and inner nets included, and ``tests/test_checks.py`` runs it on every cell of
the library and on cdac8 at both unit sizes.

The cases in ``tests/test_checks.py`` are the faults that two random draws of layout
mutations found the check blind to. On each via stack and strap, a pin is deleted,
moved 0.5 um off its metal, or shrunk to 30% about its lower left corner, and a label
is moved off its pin. On each signed-off guard ring every licon1 is deleted, or the
right side's tap is cut from the corners by 0.27 um and its licons deleted. Each
fails, and a ring with one licon of many deleted passes. A pin one 5 nm grid step past
its metal and a label one grid step outside its pin fail as well.
