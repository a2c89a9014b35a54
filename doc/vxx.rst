V_xx linearity bench
====================

The vxx bench measures the DAC's static transfer the way the paper's production test
does. It applies a code to the bottom plates from a clean reset, with VIN = VCM = 0 V,
so V(TOP) is V_xx directly, and reads V(TOP) once it has settled. It reads 74 codes:
the carries 16k - 1, 16k and 16k + 1 for k = 1 to 15, where the split-capacitor errors
show, and the first and last 17 codes, where an LSB-side weight error shows (review
case R1). From one run it gives the five linearity rows of the specification (inl,
dnl, no_missing_code, inl_prediction and the stretch row inl_corrected). ``signoff``
runs it on the extracted block at the nine corners and on 40 mismatch samples at
tt 27 C.

The deck
--------

``benches/vxx.sp`` is written by ``cdac/vxx.py`` (``make decks``) and runs one
transient per code. Each transient starts from its own operating point, which is the
reset: RST and every DN high, every DP low, so the plates sit on VSS and the reset
nfets hold TOP and MID at VCM = 0 V. Then:

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0.1 ns
     - RST falls (0.1 ns edge)
   * - 1.2 ns
     - the DN of every set bit falls, so its VSS switch opens
   * - 3.3 ns
     - the DP of every set bit rises, 2 ns later, the break-before-make gap of the
       driving logic
   * - 23.4 ns
     - V(TOP) is read, 20 ns after the DP ramp ends

Each bit's DP and DN come from two shared ramps through a controlled source whose
gain is the bit's value. Between transients the deck changes only these gains with
``alter``, so every code uses the same edge times and ngspice parses the netlist once.
One long transient over all 74 codes, each after a 12 ns reset, was tried first. With
a 12 ns read and a largest step of 1 ns it took 21.7 s on the schematic at tt 27 C,
against 11.8 s for one transient per code, because every reset adds two more edges to
step through.

The largest time step is 1 ns, and reltol is 1e-5. With one transient per code, a
largest step of 0.1 ns took 19.6 s on the schematic and moved no code by more than
0.0014 LSB. Nothing in the
deck is an ideal part of the block: the sources only stand in for the SAR logic and
the supplies.

Read time
---------

The read time comes from the settle bench on the extracted block at ss -40 C, where
the VREF switches are weakest. Its traces reach within 0.01 LSB of their value at the
end of the 200 ns window at these times after the 50% point of the DP edge:

.. list-table::
   :header-rows: 1

   * - Step
     - u6 (ns)
     - u8 (ns)
   * - code 0 to 128
     - 8.9
     - 10.1
   * - 127 to 128
     - 9.4
     - 10.9
   * - 15 to 16
     - 12.1
     - 12.9

A first deck read V(TOP) 12 ns after the DP ramp. Against a read at 100 ns, V_xx -
V_0 then moved by up to 0.0095 LSB (u6) and 0.019 LSB (u8) at ss -40 C, so the read
was moved to 20 ns. ``make vxx-study`` runs the bench beside a copy that reads at
100 ns. The largest change of V_xx - V_0 at 20 ns is 0.0002 LSB at ss -40 C on both
sizes. At ff 85 C it is 0.0007 LSB (u6) and 0.0005 LSB (u8), where the off switches
leak and move TOP between the two reads. Both are well under the plan's 0.01 LSB of
settling residue.

The same target also runs a copy at reltol 1e-6. At ss -40 C, tt 27 C and ff 85 C on
both sizes, no printed figure moves by more than 0.0005 LSB, against the 0.005 LSB
that the target allows. The default reltol of 1e-3 leaves about 0.02 LSB of drift
on the floating nodes (third reading, T4).

Run time
--------

``make vxx-time`` runs the bench on the extracted block at tt 27 C and times ngspice
alone on one thread. On this machine (8 cores, 2026-12-25) one run took 12.4 s on u6
and 13.2 s on u8, against the plan's 15 s. A signoff run holds 9 corners, 40
samples and the three INL faults at 9 corners, 76 vxx runs for each size.

Printed figures
---------------

``benches/vxx.py`` is the post script. It reads the 74 printed values of V(TOP), and
fails the run when a code is missing, printed twice or unreadable. Every figure is a
magnitude, so that a row with a lone maximum never passes a negative value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inl_lsb``, ``inl_code``
     - largest \|INL\| with the end-point fit, (V_xx - V_0)/LSB - xx with LSB =
       (V_255 - V_0)/255, and its code
   * - ``dnl_lsb``, ``dnl_code``
     - largest \|DNL\| over the measured steps, and the step's lower code
   * - ``no_missing_code``
     - 1 when no measured step has a DNL at or below -1 LSB
   * - ``alpha_endpoint``
     - alpha = ((V_255 - V_0)/(V_01 - V_0) - 255)/15, from the same run
   * - ``alpha_v01``
     - alpha as section 4.4 reads it, from V_01 - V_0 alone, with no row
   * - ``inl_corrected_lsb``
     - largest \|INL\| after the correction below
   * - ``alpha_netlist``, ``cs_ratio``
     - Cp/C and Cs/C of the run's netlist
   * - ``inl_error_lsb``
     - largest \|INL of the run - INL of the general formula\| over the carry codes
   * - ``inl_error_alpha_lsb``
     - the same for Eq. 22 with alpha = Cp/Cu alone and Cs/C = 1, with no row
   * - ``inl_error_model_lsb``
     - the same for the charge model with every extracted capacitance, with no row

Above the figures the script prints a line for each worst case with its sign, and
each prediction's INL at code 128.

Prediction
----------

The prediction reads the run's own netlist (``$SIGNOFF_NETLIST``). The LSB-side node
is found as the net that holds the top plates of the bit 0 to 3 units, not by its
name. C is the LSB-side unit as MID sees it, the MIM value at the corner plus each
LSB-side plate's extracted coupling to MID, over the 15 units. Cs is its MIM value plus
the extracted MID-to-TOP capacitance. Cp is read as the parasitics bench reads it
(``doc/parasitics.rst``): MID's wiring capacitance to every net that holds still, and
the reset drain's capacitance from an operating point. That operating point, under a
second, is the only simulation the post script runs.

Eq. 22 is the solution of the two charge equations for Cs = C. With Cs/C written
into it, Cs/C only divides alpha and cannot show the Cs error, which on the block is
what cancels most of alpha (third reading, T1). So the general formula here solves
the same two equations with Cp = alpha C on MID and Cs = (Cs/C) C:

  V_xx/Vref = (m (15 + alpha + s) + s n) / ((15 + s)(15 + alpha + s) - s^2)

with m the MSB-side units on VREF (xx >> 4), n the LSB-side units on VREF (xx & 15)
and s = Cs/C. At s = 1 this is Eq. 22, (xx + floor(xx/16) alpha)/(255 + 16 alpha).
``tests/test_vxx.py`` holds it to ``cdac/model.py`` at four pairs of alpha and s, and
holds the post script's INL at code 128 to a hand calculation.

The charge model (``inl_error_model_lsb``) takes each bit's step of TOP from every
extracted capacitance on MID and TOP: the units and Cs, each plate's and control
net's coupling to either node, MID to TOP, and the wiring and devices to nets that
hold still (``cdac.coupling.weights``).

Where the bit 0 to 3 units sit on TOP itself, MID has merged into TOP and there is no
split capacitor to predict with. The post script then says so, prints the INL, DNL,
no_missing_code and corrected figures, prints no prediction, and exits 0, so the inl
row judges the run and the inl_prediction row fails for a missing figure. A
mismatch sample also prints no prediction, because the netlist holds nominal units.

Correction
----------

The correction takes alpha from the run's end points, which cancels TOP's own
capacitance and the reset offset (second reading, S3). Each code is then mapped
through Eq. 22 with that alpha, the factor Y of section 6, Y(xx) = xx (255 + 16
alpha)/(255 (xx + floor(xx/16) alpha)). We apply Y to V_xx - V_0, because the reset
leaves an offset of about -3 mV on TOP that the paper's cycle does not have, and take
the INL of the corrected values as above.

On the extracted block V_01 alone reads alpha 0.96 (u6) and 0.76 (u8) at tt 27 C,
against -0.003 and 0.065 from the end points, so TOP's own capacitance to ground is
about 0.96 and 0.70 units. On the schematic, 40 fF added from TOP to ground raises the
V_01 reading from 0.031 to 0.560 (beta 0.529) and leaves the end-point alpha at
0.0087 and 0.0095 and the corrected INL at 0.013 and 0.012 LSB
(``tests/test_vxx.py``, review case S3).

Results
-------

INL and DNL carry their sign and the code (for DNL, the lower code of the step).
Prediction errors are the INL of the run less that of each prediction, at the carry
code where the difference is largest.

The model on ideal capacitors comes from ``make model-bench`` (case alpha_0, the u6
schematic's array, no corner): INL +0.0001 LSB at code 225, DNL -0.0002 LSB at step
242, general formula off by +0.0001 LSB, corrected INL -0.0001 LSB. The same bench
with alpha 0.5 reads INL +0.429 LSB and a prediction error of 0.0002 LSB. The
schematic rows come from ``make vxx`` and the extracted rows from ``signoff run
signoff/cdac.toml`` and ``-D unit=u8``, all on 2026-12-25.

u6 (6 x 6 um units)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - INL (LSB, code)
     - DNL (LSB, step)
     - general
     - alpha alone
     - model
     - corrected INL
   * - schematic, tt 27
     - -0.0148, 95
     - +0.0061, 239
     - -0.0116
     - -0.0116
     - -0.0116
     - -0.0129, 112
   * - schematic, ss -40
     - -0.0150, 95
     - +0.0067, 95
     - -0.0121
     - -0.0121
     - -0.0121
     - -0.0130, 113
   * - schematic, ff 85
     - -0.0151, 95
     - +0.0063, 239
     - -0.0119
     - -0.0119
     - -0.0119
     - -0.0138, 128
   * - extracted, tt 27
     - -0.0231, 143
     - +0.0125, 191
     - -0.0798
     - -0.1038
     - -0.0166
     - -0.0245, 143
   * - extracted, tt -40
     - -0.0227, 143
     - +0.0123, 63
     - -0.0795
     - -0.1035
     - -0.0158
     - -0.0244, 143
   * - extracted, tt 85
     - -0.0237, 143
     - +0.0129, 191
     - -0.0796
     - -0.1036
     - -0.0174
     - -0.0245, 143
   * - extracted, ss -40
     - -0.0219, 143
     - +0.0115, 191
     - -0.0698
     - -0.0905
     - -0.0159
     - -0.0231, 143
   * - extracted, ss 27
     - -0.0226, 143
     - +0.0113, 191
     - -0.0694
     - -0.0902
     - -0.0166
     - -0.0234, 143
   * - extracted, ss 85
     - -0.0235, 143
     - +0.0116, 191
     - -0.0701
     - -0.0908
     - -0.0174
     - -0.0235, 143
   * - extracted, ff -40
     - -0.0225, 143
     - +0.0138, 191
     - -0.0912
     - -0.1193
     - -0.0151
     - -0.0253, 143
   * - extracted, ff 27
     - -0.0236, 143
     - +0.0137, 63
     - -0.0917
     - -0.1199
     - -0.0160
     - -0.0260, 143
   * - extracted, ff 85
     - -0.0241, 143
     - +0.0141, 191
     - -0.0913
     - -0.1195
     - -0.0163
     - -0.0258, 143

On the extracted u6 block the INL stays near -0.023 LSB at every corner, although
alpha is 0.10 to 0.14 of C. The couplings cancel most of alpha: with every one of
them the charge model predicts the INL to 0.017 LSB. The general formula carries
only the MID-to-TOP part, as Cs/C = 1.0015 to 1.0019, which acts on the carries like
-15 (Cs/C - 1), about -0.03 of alpha. It misses by up to 0.092 LSB. Eq. 22 with
alpha alone misses by up to 0.120 LSB at ff, which would fail the 0.1 LSB row.

u8 (8 x 8 um units)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Netlist, corner
     - INL (LSB, code)
     - DNL (LSB, step)
     - general
     - alpha alone
     - model
     - corrected INL
   * - schematic, tt 27
     - -0.0090, 95
     - +0.0038, 127
     - -0.0074
     - -0.0074
     - -0.0074
     - -0.0085, 144
   * - schematic, ss -40
     - -0.0092, 79
     - +0.0037, 79
     - -0.0074
     - -0.0074
     - -0.0074
     - -0.0086, 128
   * - schematic, ff 85
     - -0.0086, 95
     - +0.0040, 159
     - -0.0066
     - -0.0066
     - -0.0066
     - -0.0078, 128
   * - extracted, tt 27
     - -0.0714, 15
     - +0.0785, 63
     - -0.0522
     - -0.0314
     - -0.0096
     - -0.0185, 63
   * - extracted, tt -40
     - -0.0713, 15
     - +0.0786, 191
     - -0.0520
     - -0.0311
     - -0.0092
     - -0.0187, 63
   * - extracted, tt 85
     - -0.0718, 15
     - +0.0788, 191
     - -0.0524
     - -0.0316
     - -0.0100
     - -0.0183, 63
   * - extracted, ss -40
     - -0.0633, 15
     - +0.0695, 191
     - -0.0464
     - -0.0283
     - -0.0095
     - -0.0174, 63
   * - extracted, ss 27
     - -0.0635, 15
     - +0.0696, 191
     - -0.0463
     - -0.0285
     - -0.0098
     - -0.0172, 63
   * - extracted, ss 85
     - -0.0637, 15
     - +0.0695, 191
     - -0.0465
     - -0.0287
     - -0.0102
     - -0.0174, 63
   * - extracted, ff -40
     - -0.0809, 15
     - +0.0899, 63
     - -0.0595
     - -0.0343
     - -0.0088
     - -0.0204, 63
   * - extracted, ff 27
     - -0.0812, 15
     - +0.0899, 191
     - -0.0599
     - -0.0348
     - -0.0093
     - -0.0204, 63
   * - extracted, ff 85
     - -0.0815, 15
     - +0.0900, 63
     - -0.0594
     - -0.0349
     - -0.0095
     - -0.0202, 63

On u8 the couplings are a smaller share of the unit, and the INL keeps the shape of
alpha, worst at code 15 and at the step into each carry. Cs/C reads 0.9979 to
0.9984, because the LSB-side units gain more to MID than Cs gains to TOP, so here the
general formula with Cs/C misses by more than alpha alone. The end-point alpha of
0.06 to 0.07 brings the INL down to 0.017 to 0.020 LSB.

On both schematics the INL is -0.008 to -0.015 LSB and bows over the range rather
than stepping at the carries, which no linear capacitance predicts. We have not
traced its cause.

Full sweep
----------

The short set reads 74 of the 256 codes, so a code between the carries could hold a
larger INL, or an unread step a larger DNL, than any code it reads. ``make sweep``
looks for one. It runs the vxx_full bench, which reads all 256 codes with the same
timing (``benches/vxx_full.sp``, written by ``cdac/vxx.py`` beside the short deck),
and the short vxx bench, both on the extracted block at the nine corners of both sizes
and with no mismatch sample. Both use the same post script, and the target prints the
worst INL and DNL of the two side by side for each size and corner. It keeps every
run folder and log under ``build/sweep`` and fails when a run or a figure is missing.
No row reads vxx_full, so neither ``make test`` nor ``signoff run`` runs it, and it
is not part of CI.

The figures below come from ``make sweep`` on 2026-12-25, on the block of the tables
above. On this machine (8 cores) each ``signoff sim``, with its extraction, took
103 s (u6) and 145 s (u8) for the full sweep and 47 s and 36 s for the short set, as
the target records them in ``build/sweep/time.txt``.

.. list-table:: u6 (6 x 6 um units)
   :header-rows: 1

   * - Corner
     - full INL (LSB, code)
     - full DNL (LSB, step)
     - short INL (LSB, code)
     - short DNL (LSB, step)
   * - tt 27
     - -0.0241, 142
     - +0.0125, 191
     - -0.0231, 143
     - +0.0125, 191
   * - tt -40
     - -0.0233, 142
     - +0.0123, 63
     - -0.0227, 143
     - +0.0123, 63
   * - tt 85
     - -0.0245, 142
     - +0.0129, 191
     - -0.0237, 143
     - +0.0129, 191
   * - ss -40
     - -0.0224, 142
     - +0.0115, 191
     - -0.0219, 143
     - +0.0115, 191
   * - ss 27
     - -0.0230, 142
     - +0.0113, 191
     - -0.0226, 143
     - +0.0113, 191
   * - ss 85
     - -0.0238, 142
     - +0.0116, 191
     - -0.0235, 143
     - +0.0116, 191
   * - ff -40
     - -0.0238, 142
     - +0.0138, 191
     - -0.0224, 143
     - +0.0138, 191
   * - ff 27
     - -0.0246, 142
     - +0.0137, 63
     - -0.0236, 143
     - +0.0137, 63
   * - ff 85
     - -0.0250, 142
     - +0.0141, 191
     - -0.0241, 143
     - +0.0141, 191

.. list-table:: u8 (8 x 8 um units)
   :header-rows: 1

   * - Corner
     - full INL (LSB, code)
     - full DNL (LSB, step)
     - short INL (LSB, code)
     - short DNL (LSB, step)
   * - tt 27
     - -0.0714, 15
     - +0.0785, 63
     - -0.0714, 15
     - +0.0785, 63
   * - tt -40
     - -0.0713, 15
     - +0.0786, 191
     - -0.0713, 15
     - +0.0786, 191
   * - tt 85
     - -0.0718, 15
     - +0.0788, 191
     - -0.0718, 15
     - +0.0788, 191
   * - ss -40
     - -0.0633, 15
     - +0.0695, 191
     - -0.0633, 15
     - +0.0695, 191
   * - ss 27
     - -0.0635, 15
     - +0.0696, 191
     - -0.0635, 15
     - +0.0696, 191
   * - ss 85
     - -0.0637, 15
     - +0.0695, 191
     - -0.0637, 15
     - +0.0695, 191
   * - ff -40
     - -0.0809, 15
     - +0.0899, 63
     - -0.0809, 15
     - +0.0899, 63
   * - ff 27
     - -0.0812, 15
     - +0.0899, 191
     - -0.0812, 15
     - +0.0899, 191
   * - ff 85
     - -0.0815, 15
     - +0.0900, 63
     - -0.0815, 15
     - +0.0900, 63

Both decks apply each code in its own transient from the same reset, so a code that
both read gives the same V(TOP), and the two sets' figures agree wherever the full
sweep peaks on a code of the short set. On u8 the worst INL (code 15) and the worst
DNL (a carry step) fall in the short set at all nine corners. On u6 the worst DNL does
too, but the worst INL falls on code 142 at every corner, next to the short set's 143,
and the short set reads it 0.0003 to 0.0014 LSB smaller. Off the short set the largest
\|DNL\| is 0.0031 LSB on u6 and 0.0090 LSB on u8, against 0.0141 and 0.0900 LSB at
the carries.

The short set is enough here because V(TOP) is nearly linear in the bit voltages.
The INL of code 16m + n (m the MSB-side pattern, n the LSB-side one) is then an
MSB-side part in m plus an LSB-side part in n, to within 0.003 LSB on both sizes at
every corner. The short set reads every n at m = 0 and 15, and every m at n = 0, 1 and
15. On u8 the LSB-side part is largest at n = 15, so the worst code, 15, is read. On
u6 the parts at n = 14 and 15 differ by about 0.001 LSB, and the MSB-side part peaks
at m = 8, so the worst code is 142, which the short set does not read. This is the
case that the full sweep is kept for. Here it costs a thousandth of an LSB against the
inl row's 0.5 LSB.

Monte Carlo
-----------

At tt 27 C ``signoff`` runs the bench on 40 mismatch samples with fixed seeds. In
both signoff runs every sample has every DNL above -1 LSB, so no_missing_code is 1 in
40 of 40. The worst \|DNL\| of a sample spreads as follows:

.. list-table::
   :header-rows: 1

   * - Size
     - least
     - mean
     - greatest
     - sigma
   * - u6
     - 0.018
     - 0.048
     - 0.104
     - 0.020
   * - u8
     - 0.066
     - 0.100
     - 0.138
     - 0.019

Planted faults
--------------

``signoff`` extracts no netlist from a layout that fails lvs, so the INL half of the
two block faults is planted again in both the layout and the schematic, and lvs
passes. ``tests/faults/lsb_4c_inl.patch`` draws one bit 2 unit as a dummy in the
plan's map, which the array and the schematic writer both read.
``tests/faults/cs_short_inl.patch`` joins Cs's pad to the TOP track in the array tile,
as the lvs fault does, and joins the array's and the reset's MID to TOP in the block's
schematic, because the map cannot hold a group with both plates on one node. Each
fails the inl row at all nine corners of both signoff runs:

.. list-table::
   :header-rows: 1

   * - Fault
     - u6 INL (LSB)
     - u8 INL (LSB)
   * - lsb_4c_inl
     - 0.807 to 0.809
     - 0.816 to 0.821
   * - cs_short_inl
     - 112.69 to 112.74
     - 112.64 to 112.68

Under lsb_4c_inl the tt 27 C run on u6 reads INL -0.807 LSB at code 4 and a step of
-1.003 LSB from 3 to 4, so no_missing_code is 0 as well (review case R1). Under
cs_short_inl the post script finds the bit 0 to 3 units on TOP and prints no
prediction (third reading, T3).

MID-metal fault
---------------

The MID-metal fault adds capacitance from MID to VSS, so that alpha fails its row and
the INL follows it. ``tests/faults/mid_metal.patch`` adds one method to the block,
which draws a met4 plate on MID of 25 unit areas (5 x 5 units, 30 x 30 um on u6 and
40 x 40 um on u8) left of the array, over a met3 plate on VSS that reaches 2 um past
it on every side. A met4 strap under the array joins the plate to MID's route down to
the reset, crossing the bit 0 to 2 columns, and a met1-to-met3 stack joins the met3
plate to the block's ring. The plate keeps 8 um, Magic's coupling halo, from TOP's
spine at the array's left edge, so it adds next to nothing to MID's extracted
capacitance to TOP. Two entries use the patch, ``mid_metal_alpha`` on the alpha row
and ``mid_metal_inl`` on the inl row.

The plate is counted in unit areas so that it adds about the same alpha on both
sizes. Magic extracts met4 over met3 at 84.03 aF/um2 and 70.52 aF/um of edge
(``defaultoverlap`` and ``defaultsideoverlap`` in ``sky130A.tech``). The area alone
then adds 25 x 36 x 84.03 aF / 75.65 fF = 1.00 of alpha on u6 and 25 x 64 x 84.03 aF
/ 132.85 fF = 1.01 on u8 at tt, so alpha reaches 1.0 before the edge, the strap and
the block's own alpha are counted. By the same figures, with the block's own 0.11
and the strap, 20 unit areas (4 x 5) would bring u8 to about 1.02 at tt, too close to
the mark, and the square of 25 also keeps the edge short. On the built block the
other couplings hold the INL near zero, so the inl row fails only about 0.58 of alpha
above today's value, at ss where Cu is 15% larger (third reading, T2). There the
plate adds 0.97 (u6) and 0.96 (u8) by hand.

``tests/test_mid_metal.py`` builds the block with and without the patch from the same
tree, reads the plate's rectangle from the patched GDS, and runs the parasitics bench
on both at tt 27 C. It holds the extracted difference in alpha within 15% of the hand
figure, so a factor of 2 either way fails it, and holds MID-to-TOP within 0.01 fF of
the clean block. Its run of 2026-12-25 gave:

.. list-table::
   :header-rows: 1

   * - At tt 27 C
     - u6
     - u8
   * - plate
     - 30 x 30 um
     - 40 x 40 um
   * - area part, 84.03 aF/um2
     - 75.63 fF
     - 134.45 fF
   * - edge part, 70.52 aF/um
     - 8.46 fF
     - 11.28 fF
   * - added alpha by hand, over Cu (75.65 and 132.85 fF)
     - 1.112
     - 1.097
   * - added alpha extracted
     - 1.171 (0.122 to 1.293)
     - 1.139 (0.110 to 1.249)
   * - MID to TOP, clean and patched
     - 1.7189 and 1.7200 fF
     - 1.7505 and 1.7516 fF

The extracted figure is 5% (u6) and 4% (u8) above the hand figure. About half of
that is the strap, which the hand figure leaves out (2.4 fF on u6 and 2.8 fF on u8 in
a one-off extraction of the strap without the plate), and the rest is Magic's own
reading of the plate.

``make mid-metal`` applies the patch to a copy of the project in ``build/mid_metal``,
builds both sizes there, runs drc on the patched block, and runs ``signoff sim
signoff/cdac.toml parasitics vxx --samples 0`` at the nine corners on the extracted
block. It lists each corner's alpha and worst INL, with its sign and code, in
``build/mid_metal/table.txt``. The patched block passes drc at both sizes, and lvs,
without which no run below would exist. Its run of 2026-12-25 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - u6 alpha
     - u6 INL (LSB, code)
     - u8 alpha
     - u8 INL (LSB, code)
   * - tt 27
     - 1.2931
     - -0.9490, 15
     - 1.2487
     - -0.9890, 15
   * - tt -40
     - 1.2930
     - -0.9487, 15
     - 1.2487
     - -0.9888, 15
   * - tt 85
     - 1.2931
     - -0.9495, 15
     - 1.2488
     - -0.9893, 15
   * - ss -40
     - 1.1251
     - -0.8361, 15
     - 1.0945
     - -0.8760, 15
   * - ss 27
     - 1.1251
     - -0.8364, 15
     - 1.0945
     - -0.8762, 15
   * - ss 85
     - 1.1252
     - -0.8367, 15
     - 1.0946
     - -0.8763, 15
   * - ff -40
     - 1.4981
     - -1.0824, 15
     - 1.4359
     - -1.1227, 15
   * - ff 27
     - 1.4981
     - -1.0827, 15
     - 1.4360
     - -1.1228, 15
   * - ff 85
     - 1.4982
     - -1.0833, 15
     - 1.4360
     - -1.1232, 15

Both rows fail at every corner of both sizes, and the INL is worst at code 15
throughout. The dnl row fails as well (0.89 to 1.16 LSB on u6 and 0.94 to 1.20 LSB on
u8), which neither entry relies on. ``signoff run signoff/cdac.toml --only faults``
and the same with ``-D unit=u8``, run on 2026-12-25, catch mid_metal_alpha on the
alpha row and mid_metal_inl on the inl row, each missed at all nine corners.
