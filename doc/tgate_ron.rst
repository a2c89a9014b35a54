Transmission-gate on-resistance
===============================

The transmission gate (tile ``tgate``) is an nfet_01v8 with its gate on EN and its
bulk on VSS, in parallel with a pfet_01v8 with its gate on ENB, both from A to B. The
VDD port is only the pfet's n-well tap, so a gate whose VDD port is tied to VREF
instead of VDD is exactly a pfet with its own well on VREF. The CDAC uses the gate as
the VREF and VIN switch of every bit, and finding R10 of *Design review findings* is
that at ss -40 C it barely conducts near 1 V. This note gives the measured
on-resistance of both signed-off cells and sizes bit 7's VREF switch from it.

What is measured
----------------

``make ron`` extracts both cells with ``signoff extract`` and runs the bench on each
extracted netlist at tt 27 C, ss -40 C and ff 85 C, one ngspice run per corner. The
cells are:

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet W
     - pfet W
     - L
     - Fingers
   * - ``tgate_n1_p1_l0p15_f1``
     - 1 um
     - 1 um
     - 0.15 um
     - 1 each
   * - ``tgate_n4_p8_l0p15_f4``
     - 4 um
     - 8 um
     - 0.15 um
     - 4 each

At each signal level (0, 0.3, 0.6, 0.9, 1.0 and 1.2 V) A is held 0.5 mV above the
signal and B 0.5 mV below it, and the on-resistance is the 1 mV over the current
through the gate. The current is averaged over both ends so that junction leakage to
the wells cancels. Five cases are run:

.. list-table::
   :header-rows: 1

   * - Case
     - EN
     - ENB
     - VDD port
   * - Gate, well on VDD
     - 1.8 V
     - 0 V
     - 1.8 V
   * - Gate, well on VREF
     - 1.8 V
     - 0 V
     - 1.2 V
   * - nfet alone
     - 1.8 V
     - 1.8 V
     - 1.8 V
   * - pfet alone
     - 0 V
     - 0 V
     - 1.8 V
   * - pfet alone, well on VREF
     - 0 V
     - 0 V
     - 1.2 V

A single device that is off reads leakage rather than a channel, so a reading below
1 nS is shown as "off". The gate itself must conduct at every level and corner, and
the bench fails if it does not, as it does on any ngspice error or on a value that is
missing, printed twice, unreadable or not finite.

Results
-------

The figures below come from ``make ron`` on 2026-12-24, on the cells as drawn that
day.

.. include:: tgate_ron_table.rst

The weak region is where finding R10 put it. At ss -40 C the 1 um pair reads
57.6 kOhm at 0.9 V and 176 kOhm at 1.0 V, where the nfet has lost its overdrive and
the pfet has not yet gained any. The review quoted 53 and 169 kOhm for the same
point. Below 0.6 V the gate is the nfet alone, and at 1.2 V it is the pfet alone,
because the nfet's gate is only 0.6 V above its source there.

The VREF switch
---------------

A VREF switch only ever passes 1.2 V, and its last time constants are set by its
resistance with both ends near VREF. There the nfet is off at every corner, so the
switch is its pfet alone. At ss -40 C the 4/8 um cell reads 2.23 kOhm with the well
on VDD, which is 17.8 kOhm um of pfet width. With the well on VREF it reads
1.39 kOhm (11.1 kOhm um), 38% less, because the 0.6 V of body bias between well and
source is gone.

We size bit 7 for R C below 1.5 ns, the aim of *babka-tiles architecture*, section
Sizing, with C as bit 7's eight units at the high-cap corner (696 fF on u6 and
1208 fF on u8). That C is pessimistic, because the plate actually charges bit 7 in
series with the rest of TOP's capacitance, which comes to about half of C. The last
table above gives the smallest pfet width for each unit and well.

We would keep the well on VDD. The widths are small next to the array, and every
pfet of the switch bank then shares one n-well at VDD. A well on VREF needs a second
well potential in every slice, with the well spacing and the second ring that come
with it. The architecture keeps that well for a pfet that is too weak, and the bench
does not show one.

The price is sensitivity. With the well on VDD the pfet has only about 0.16 V of
overdrive at ss -40 C, so its resistance follows VT closely (2.8 times from ff to ss,
against 2.0 times with the well on VREF). We would therefore round up and draw bit
7's pfet at 10 um on u6 (tau 1.24 ns, nfet 5 um) and 16 um on u8 (tau 1.34 ns), with
the lower bits scaled by their units. If the settle bench misses its budget at
ss -40 C, moving the VREF pfets' well to VREF is the first fix, since it takes 38% off
the resistance without any more width.

Hand calculation
----------------

One point is compared with a hand calculation: the nfet alone at 0 V, tt 27 C, in
the 1 um cell. The pfet is off there, so one device carries the current. The model
parameters come from the kit's nfet_01v8 model, bin 6 (W = 1.0 um, L = 0.15 um), with
the shifts of its tt corner added:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - vth0
     - 0.47461 - 0.00151 = 0.4731 V
   * - u0
     - 0.030197 - 0.003909 = 0.02629 m2/Vs
   * - ua, ub
     - -1.1777e-9 m/V, 1.8403e-18 (m/V)2
   * - rdsw, prwg
     - 65.968 Ohm um, 0.0215 1/V
   * - toxe
     - 4.148 nm
   * - k1, k3, lpe0
     - 0.907 V^0.5, 2, 103.25 nm
   * - lint, wint
     - 11.93 nm, 21.86 nm

The effective channel is Leff = 0.15 - 2 lint = 0.1261 um by Weff = 1 - 2 wint =
0.9563 um, so W/L = 7.58, and Cox = 3.9 eps0/toxe = 8.32 fF/um2.

The threshold is well above vth0 at this length. The lateral doping term
k1 (sqrt(1 + lpe0/Leff) - 1) sqrt(phis) adds 0.286 V with phis = 0.819 V, and the
narrow-width term k3 toxe phis/Weff adds 0.007 V, so VT = 0.766 V and
VGS - VT = 1.034 V.

The vertical field is Eeff = (VGS - VT + 2 VT)/toxe = 6.19e8 V/m, which gives
mu_eff = u0/(1 + ua Eeff + ub Eeff^2) = 0.02629/(1 - 0.729 + 0.704) = 0.0269 m2/Vs.
The channel is then

   Rch = 1/(mu_eff Cox (W/L) (VGS - VT)) = 569 Ohm.

Two series terms are added. The bin's rdsw gives rdsw/(1 + prwg (VGS - VT))/Weff =
67.5 Ohm. The library that ngspice loads (the kit's combined library) wraps the
device in a subcircuit that also puts rsh nrs on each side, with
rsh = 89.1 nf/W + 443.5 = 532.6 Ohm and nrs = 0.14/W, because the extracted netlist
gives no nrs. That adds 2 x 74.6 = 149.1 Ohm. The bin itself carries rsh = 1 and no
nrs, so this term is not in the model files that the threshold and mobility come
from.

The hand figure is 569 + 67.5 + 149.1 = 786 Ohm, and the bench reads 815 Ohm at this
point in the run above, so the hand figure is 3.6% low. Without the diffusion term it
would be 636 Ohm, 22% low. The model's tnom is 30 C, and the 3 K to the bench is
neglected. The bench's test repeats this comparison on a fresh extraction and fails
when the two differ by more than 30%.
