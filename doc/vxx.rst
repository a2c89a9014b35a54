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
alone on one thread. On this machine (8 cores, 2026-12-25) one run took 12.7 s on u6
and 13.4 s on u8, against the plan's 15 s. A signoff run holds 9 corners, 40
samples and the two INL faults at 9 corners, 67 vxx runs for each size.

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

On the extracted block V_01 alone reads alpha 0.95 (u6) and 0.76 (u8) at tt 27 C,
against 0.026 and 0.082 from the end points, so TOP's own capacitance to ground is
about 0.9 and 0.7 units. On the schematic, 40 fF added from TOP to ground raises the
V_01 reading from 0.031 to 0.560 (beta 0.529) and leaves the end-point alpha at
0.0094 and 0.0095 and the corrected INL at 0.013 and 0.012 LSB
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
     - -0.0142, 127
     - +0.0059, 239
     - -0.0116
     - -0.0116
     - -0.0116
     - -0.0131, 112
   * - schematic, ss -40
     - -0.0149, 95
     - +0.0066, 95
     - -0.0121
     - -0.0121
     - -0.0121
     - -0.0130, 113
   * - schematic, ff 85
     - -0.0151, 95
     - +0.0063, 239
     - -0.0120
     - -0.0120
     - -0.0120
     - -0.0137, 128
   * - extracted, tt 27
     - -0.0264, 143
     - +0.0193, 191
     - -0.0775
     - -0.0973
     - -0.0165
     - -0.0270, 144
   * - extracted, tt -40
     - -0.0259, 143
     - +0.0192, 63
     - -0.0774
     - -0.0972
     - -0.0159
     - -0.0263, 144
   * - extracted, tt 85
     - -0.0267, 143
     - +0.0196, 191
     - -0.0771
     - -0.0969
     - -0.0172
     - -0.0278, 144
   * - extracted, ss -40
     - -0.0248, 143
     - +0.0174, 191
     - -0.0681
     - -0.0852
     - -0.0161
     - -0.0259, 144
   * - extracted, ss 27
     - -0.0251, 143
     - +0.0174, 191
     - -0.0676
     - -0.0846
     - -0.0167
     - -0.0259, 144
   * - extracted, ss 85
     - -0.0260, 143
     - +0.0176, 191
     - -0.0678
     - -0.0849
     - -0.0173
     - -0.0272, 144
   * - extracted, ff -40
     - -0.0263, 143
     - +0.0218, 191
     - -0.0887
     - -0.1119
     - -0.0151
     - -0.0265, 144
   * - extracted, ff 27
     - -0.0271, 143
     - +0.0218, 191
     - -0.0890
     - -0.1122
     - -0.0162
     - -0.0276, 144
   * - extracted, ff 85
     - -0.0275, 143
     - +0.0217, 191
     - -0.0892
     - -0.1125
     - -0.0167
     - -0.0285, 144

On the extracted u6 block the INL stays near -0.026 LSB at every corner, although
alpha is 0.10 to 0.14 of C. The couplings cancel most of alpha: with every one of
them the charge model predicts the INL to 0.017 LSB. The general formula carries
only the MID-to-TOP part, as Cs/C = 1.0012 to 1.0016, which acts on the carries like
-15 (Cs/C - 1), about -0.02 of alpha. It misses by up to 0.089 LSB. Eq. 22 with
alpha alone misses by up to 0.112 LSB at ff, which would fail the 0.1 LSB row.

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
     - -0.0084, 79
     - +0.0040, 191
     - -0.0064
     - -0.0064
     - -0.0064
     - -0.0074, 112
   * - schematic, ss -40
     - -0.0091, 127
     - +0.0045, 143
     - -0.0078
     - -0.0078
     - -0.0078
     - -0.0089, 128
   * - schematic, ff 85
     - -0.0079, 95
     - +0.0037, 207
     - -0.0064
     - -0.0064
     - -0.0064
     - -0.0078, 128
   * - extracted, tt 27
     - -0.0751, 15
     - +0.0824, 191
     - -0.0511
     - -0.0286
     - -0.0096
     - -0.0120, 128
   * - extracted, tt -40
     - -0.0750, 15
     - +0.0822, 191
     - -0.0512
     - -0.0284
     - -0.0093
     - -0.0116, 128
   * - extracted, tt 85
     - -0.0756, 15
     - +0.0824, 191
     - -0.0517
     - -0.0293
     - -0.0102
     - -0.0129, 128
   * - extracted, ss -40
     - -0.0666, 15
     - +0.0724, 63
     - -0.0453
     - -0.0260
     - -0.0095
     - -0.0117, 143
   * - extracted, ss 27
     - -0.0666, 15
     - +0.0725, 191
     - -0.0453
     - -0.0263
     - -0.0099
     - -0.0124, 144
   * - extracted, ss 85
     - -0.0669, 15
     - +0.0725, 191
     - -0.0455
     - -0.0263
     - -0.0102
     - -0.0125, 128
   * - extracted, ff -40
     - -0.0853, 15
     - +0.0940, 191
     - -0.0589
     - -0.0317
     - -0.0091
     - -0.0121, 143
   * - extracted, ff 27
     - -0.0854, 15
     - +0.0939, 191
     - -0.0584
     - -0.0316
     - -0.0093
     - -0.0124, 143
   * - extracted, ff 85
     - -0.0857, 15
     - +0.0938, 63
     - -0.0590
     - -0.0323
     - -0.0099
     - -0.0127, 128

On u8 the couplings are a smaller share of the unit, and the INL keeps the shape of
alpha, worst at code 15 and at the step into each carry. Cs/C reads 0.9976 to
0.9982, because the LSB-side units gain more to MID than Cs gains to TOP, so here the
general formula with Cs/C misses by more than alpha alone. The end-point alpha of
0.07 to 0.09 brings the INL down to 0.013 LSB.

On both schematics the INL is -0.008 to -0.015 LSB and bows over the range rather
than stepping at the carries, which no linear capacitance predicts. We have not
traced its cause.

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
     - 0.053
     - 0.155
     - 0.030
   * - u8
     - 0.076
     - 0.109
     - 0.169
     - 0.023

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
     - 0.808 to 0.811
     - 0.817 to 0.822
   * - cs_short_inl
     - 112.68 to 112.74
     - 112.64 to 112.68

Under lsb_4c_inl the tt 27 C run on u6 reads INL -0.809 LSB at code 4 and a step of
-1.001 LSB from 3 to 4, so no_missing_code is 0 as well (review case R1). Under
cs_short_inl the post script finds the bit 0 to 3 units on TOP and prints no
prediction (third reading, T3).
