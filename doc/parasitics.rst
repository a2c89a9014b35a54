Alpha and the coupling of the block
===================================

Alpha is the parasitic capacitance Cp of the LSB-side node MID over the unit
capacitor Cu, both at the same corner. The parasitics bench (``benches/parasitics.py``
with its logic in ``cdac/parasitics.py``) reads it from the extracted ``cdac8`` at
every corner, and prints the coupling report of the whole block from the same
netlist. ``signoff`` judges ``alpha_lsb_node`` against the alpha row of the limits.

How Cp is read
--------------

Cp has two parts. The wiring part is the sum of the extracted capacitors from MID to
every net that holds still while a code is applied. The device part is the
capacitance of the reset nfet's MID end, which Magic leaves on the device and does not
write as a capacitor. Every other net that touches MID or TOP must have a role, or the
bench fails and names it:

.. list-table::
   :header-rows: 1

   * - Net
     - Role
   * - VSS, VDD, VREF, VIN, VCM, RST, SAMP, each slice's SAMPB, ground, any net that a resistor ties to ground (Magic's substrate)
     - holds still, counts in Cp on MID (and in beta on TOP)
   * - B0 to B7
     - bit plates, step by VREF
   * - DP[i]
     - moves with bit i, step +VDD
   * - DN[i], each slice's DPB
     - move with bit i, step -VDD
   * - TOP (from MID)
     - the Cs error, printed as ``c_mid_top_ff``

The shields and dummies of the array are on VSS, and the block's guard ring ties the
substrate to VSS, so on the drawn block MID's wiring part is its capacitance to RST,
VCM and VSS.

The device part comes from an operating point of the same netlist with the corner's
header. The bench writes a copy of the netlist with MID added as a port (TOP already
is one), holds MID and TOP at VCM = 0.6 V, RST and SAMP low, every DN high and every
DP low, and reads the BSIM4 values of each transistor end on MID: ``cdd + capbd +
cgdo`` for a drain and ``css + capbs + cgso`` for a source. A transistor with its gate
or body on MID or TOP fails the bench, because no such device belongs there.

An AC run at the same point (1 V on MID at 100 kHz) then gives the total capacitance
on MID as the simulator sees it. It must equal the MIM units at the corner, every
extracted capacitor on MID and the device part, within 0.01 fF. This also checks that
Cu is taken at the header's cap corner, because a cap setting that differs from the
header's misses by 15% of 16 units.

Cu is the kit's model, Ca (w + dw)(l + dw), at the corner's cap setting, which
``signoff`` passes as ``SIGNOFF_CAP`` (typ, low or high). A mismatch sample would move
every unit away from that, so the bench refuses to run with ``SIGNOFF_SEED`` set.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``alpha_lsb_node``
     - Cp/Cu, the alpha row
   * - ``cp_mid_ff``
     - Cp, wiring and device
   * - ``cp_wiring_ff``, ``cp_device_ff``
     - its two parts
   * - ``cu_ff``
     - one unit at the corner's cap setting
   * - ``c_mid_top_ff``
     - extracted MID-to-TOP capacitance beside Cs
   * - ``worst_weight_error_lsb``
     - largest bit weight error, as in ``doc/cc_array.rst``

Above them the bench prints the coupling table of ``cdac.coupling``: each bit's
coupling to TOP and MID and its weight error, and each node's capacitance by net.
For the block, a bit's coupling also holds its DP, DN and DPB nets, scaled by their
step over the plate's (VDD/VREF = 1.5). On the drawn block none of them touches MID
or TOP.

The bench runs by ``signoff sim signoff/cdac.toml parasitics`` (add ``-D unit=u8``
for the larger unit), or by hand on any extracted netlist and header::

   build/venv/bin/python benches/parasitics.py --netlist build/extracted/cdac8.spice \
       --header HEADER --dir build/parasitics --cap typ --vdd 1.8 --vref 1.2

One corner takes about 1.5 s, most of it ngspice loading the kit.

Results
-------

``signoff sim signoff/cdac.toml parasitics -j 2``, with and without ``-D unit=u8``, on
the block as drawn when this page was written, at all nine corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - u6 Cu (fF)
     - u6 alpha
     - u8 Cu (fF)
     - u8 alpha
   * - tt (-40, 27, 85 C)
     - 75.65
     - 0.1212, 0.1213, 0.1213
     - 132.85
     - 0.1095, 0.1095, 0.1096
   * - ss (-40, 27, 85 C)
     - 86.97
     - 0.1059, 0.1060, 0.1060
     - 151.60
     - 0.0962, 0.0962, 0.0963
   * - ff (-40, 27, 85 C)
     - 65.26
     - 0.1398, 0.1399, 0.1400
     - 115.49
     - 0.1256, 0.1256, 0.1256

.. list-table::
   :header-rows: 1

   * - Part at 27 C
     - u6
     - u8
     - Plan
   * - MID wiring to fixed nets
     - 8.60 fF (VSS 8.34, VCM 0.19, RST 0.07)
     - 13.98 fF (VSS 13.71, VCM 0.19, RST 0.07)
     -
   * - MID device (two fingers of the reset nfet)
     - 0.57 fF tt, 0.53 fF ff, 0.61 fF ss
     - the same
     -
   * - Cp at tt
     - 9.17 fF
     - 14.55 fF
     - 5 to 8 fF (u6), 6 to 10 fF (u8)
   * - Alpha at the ff corners
     - 0.140
     - 0.126
     - 0.08 to 0.12 (u6), 0.05 to 0.09 (u8)
   * - MID to TOP beside Cs
     - 1.77 fF
     - 1.80 fF
     - 0.28 fF (u6), 0.5 fF (u8)

Every corner meets the alpha row (0.5), but both units are over the plan's budget at
the ff corners, u6 by 0.02 and u8 by 0.04, because the wiring on MID is above the
plan's Cp. The array alone gave 7.9 fF on u6 and 13.2 fF on u8. The block adds 0.7 fF
on u6 and 0.8 fF on u8, of which 0.26 fF is to VCM and RST.

The MID-to-TOP capacitance is the same stub and track that every LSB-side unit gains
to MID, so Cs keeps its ratio to those units, and its effect on the carries is in the
weight errors below rather than on its own.

Coupling at tt 27 C (fF, and weight error in LSB):

.. list-table::
   :header-rows: 1

   * - Bit
     - u6 to TOP, MID
     - u6 error
     - u8 to TOP, MID
     - u8 error
   * - 0
     - 0.059, 1.746
     - +0.0189
     - 0.064, 2.200
     - +0.0098
   * - 1
     - 0.029, 3.403
     - +0.0184
     - 0.027, 4.300
     - +0.0070
   * - 2
     - 0.073, 6.072
     - +0.0303
     - 0.066, 7.617
     - +0.0081
   * - 3
     - 0.086, 12.642
     - +0.0544
     - 0.083, 15.935
     - +0.0155
   * - 4
     - 1.325, 0.036
     - -0.0112
     - 1.653, 0.031
     - -0.0047
   * - 5
     - 2.674, 0.080
     - -0.0175
     - 3.326, 0.073
     - -0.0070
   * - 6
     - 5.394, 0.044
     - -0.0268
     - 6.720, 0.038
     - -0.0068
   * - 7
     - 10.729, 0.051
     - -0.0664
     - 13.372, 0.040
     - -0.0219

At ff 27 C the same couplings weigh more against the smaller unit, and the worst bit
is bit 7 at -0.077 LSB on u6 and -0.025 LSB on u8. The u6 block is over the 0.05 LSB
budget for all non-alpha errors at both corners (``tests/test_parasitics.py`` keeps
that case as a strict xfail). Against the array alone (``doc/cc_array.rst``) the
block adds 0.06 fF from B0 and 0.03 fF from B1 to TOP, where an LSB-side plate weighs
16 times its share on MID, and bit 0 moves from +0.006 to +0.019 LSB.

Second check by transient
-------------------------

``tests/test_parasitics.py`` runs the same extracted netlist at tt 27 C in ngspice:
codes 0, 1 and 255, each in its own copy of the block, after a reset with VIN and VCM
at 0 V. It recovers alpha from the end points, ((V_255 - V_0)/(V_01 - V_0) - 255)/15.
That form also counts every coupling at the carries. Bit 0's own weight error counts
17 times in it, and a capacitance c from MID to TOP about -15 c/Cu (design review R3).
The test therefore compares the transient with the end-point alpha that the bench's
own figures give through the same charge equations (``Figures.endpoint_alpha``), and
holds them within 0.02. A factor of 2 either way or a swapped sign in Cp misses by
more than that.

.. list-table::
   :header-rows: 1

   * -
     - u6
     - u8
   * - Alpha (bench)
     - 0.1213
     - 0.1095
   * - End-point alpha from the bench's figures
     - -0.2008
     - -0.0593
   * - End-point alpha from the transient
     - -0.1937
     - -0.0549

The remaining 0.007 and 0.004 are the reset nfets' junctions, whose capacitance the
bench reads at 0.6 V while the transient sweeps TOP from 0 to 1.1 V. Note that the
end points read alpha as negative on u6, so a correction built on the end-point
alpha (the inl_corrected row) takes the couplings for alpha.

The same test file checks Cu against the kit formula by hand at every cap setting
for both units, the device part of a hand-written case against an AC run of each
reset nfet alone, and the bench's refusals on a hand-written 2+2 case
(``tests/cases/parasitics_2_2.spice``).
