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

``signoff run signoff/cdac.toml``, with and without ``-D unit=u8``, runs the bench at
all nine corners. On the block of this landing (2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - u6 Cu (fF)
     - u6 alpha
     - u8 Cu (fF)
     - u8 alpha
   * - tt (-40, 27, 85 C)
     - 75.65
     - 0.1216, 0.1217, 0.1217
     - 132.85
     - 0.1097, 0.1097, 0.1098
   * - ss (-40, 27, 85 C)
     - 86.97
     - 0.1062, 0.1063, 0.1063
     - 151.60
     - 0.0964, 0.0964, 0.0965
   * - ff (-40, 27, 85 C)
     - 65.26
     - 0.1403, 0.1404, 0.1404
     - 115.49
     - 0.1258, 0.1258, 0.1259

.. list-table::
   :header-rows: 1

   * - Part at 27 C
     - u6
     - u8
     - Plan
   * - MID wiring to fixed nets
     - 8.63 fF (VSS 8.36, VCM 0.19, RST 0.08)
     - 14.00 fF (VSS 13.73, VCM 0.19, RST 0.08)
     -
   * - MID device (two fingers of the reset nfet)
     - 0.57 fF tt, 0.53 fF ff, 0.61 fF ss
     - the same
     -
   * - Cp at tt
     - 9.20 fF
     - 14.58 fF
     - 5 to 8 fF (u6), 6 to 10 fF (u8)
   * - Alpha at the ff corners
     - 0.141
     - 0.126
     - 0.08 to 0.12 (u6), 0.05 to 0.09 (u8)
   * - MID to TOP beside Cs
     - 1.72 fF
     - 1.75 fF
     - 0.28 fF (u6), 0.5 fF (u8)

Every corner meets the alpha row (0.5), but both units are over the plan's budget at
the ff corners, u6 by 0.02 and u8 by 0.04, because the wiring on MID is above the
plan's Cp. The array alone gave 7.9 fF on u6 and 13.2 fF on u8, mostly its MID tracks
and spine. The block adds 0.8 fF on both, of which 0.27 fF is to VCM and RST. The rest lies on
MID's run down to the reset, its via stack and the reset's ring, which the netlist
does not tell apart.

The MID-to-TOP capacitance is the same stub and track that every LSB-side unit gains
to MID, so Cs keeps its ratio to those units, and its effect on the carries is in the
weight errors below rather than on its own. The block adds 0.06 fF to the array's,
0.017 fF of it inside the reset's switches and 0.02 fF from the reset's compensating
capacitor, whose TOP plate also reaches bits 0 and 1 with 7 and 5 aF
(``doc/cdac8.rst``). Together they move the worst weight error on u6 by about
0.004 LSB.

Coupling at tt 27 C (fF, and weight error in LSB):

.. list-table::
   :header-rows: 1

   * - Bit
     - u6 to TOP, MID
     - u6 error
     - u8 to TOP, MID
     - u8 error
   * - 0
     - 0.007, 1.747
     - +0.0076
     - 0.007, 2.201
     - +0.0028
   * - 1
     - 0.005, 3.403
     - +0.0123
     - 0.005, 4.300
     - +0.0037
   * - 2
     - 0.059, 6.072
     - +0.0250
     - 0.052, 7.617
     - +0.0051
   * - 3
     - 0.105, 12.635
     - +0.0538
     - 0.096, 15.929
     - +0.0144
   * - 4
     - 1.341, 0.036
     - -0.0074
     - 1.669, 0.031
     - -0.0024
   * - 5
     - 2.691, 0.080
     - -0.0129
     - 3.343, 0.073
     - -0.0041
   * - 6
     - 5.411, 0.045
     - -0.0210
     - 6.737, 0.038
     - -0.0030
   * - 7
     - 10.751, 0.051
     - -0.0575
     - 13.390, 0.041
     - -0.0165

At ff 27 C the same couplings weigh more against the smaller unit, and the worst bit
is bit 7 at -0.066 LSB on u6 and -0.019 LSB on u8. The u6 block is over the 0.05 LSB
budget for all non-alpha errors at tt and ff (``tests/test_parasitics.py`` keeps that
case as a strict xfail). Most of it is the array's own: an LSB-side unit gains 1.52 to
1.74 fF to MID where an MSB-side unit gains 1.33 to 1.35 fF to TOP, which leaves the
array alone at +0.045 LSB on bit 3 and -0.044 LSB on bit 7 (``doc/cc_array.rst``).
``doc/cdac8.rst`` lists the routings of the block that were tried on the way.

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
     - 0.1220
     - 0.1099
   * - End-point alpha from the bench's figures
     - 0.0192
     - 0.0779
   * - End-point alpha from the transient
     - 0.0264
     - 0.0823

The remaining 0.007 and 0.004 are the reset nfets' junctions, whose capacitance the
bench reads at 0.6 V while the transient sweeps TOP from 0 to 1.1 V. Note that the
end points read alpha far below the bench's on u6, so a correction built on the
end-point alpha (the inl_corrected row) takes the couplings for alpha.

The same test file checks Cu against the kit formula by hand at every cap setting
for both units, the device part of a hand-written case against an AC run of each
reset nfet alone, and the bench's refusals on a hand-written 2+2 case
(``tests/cases/parasitics_2_2.spice``).
