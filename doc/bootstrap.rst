Bootstrap driver
================

In the plan the VIN switches of bits 7 to 4 become nfets whose gates share one net,
SAMPX. The driver (``tiles.bootstrap``, cells ``bootstrap_u6`` and ``bootstrap_u8``)
holds SAMPX at VSS while SAMP is low, and while SAMP is high lifts it to VIN plus most
of VDD, so every VIN nfet sees nearly the same gate drive whatever the input. The
nfets are to replace the VIN transmission gates, which have neither device on between
0.9 and 1.05 V once the supply falls to 1.62 V at ss -40 C. The driver is signed off
as a tile and is not in cdac8 yet. The two cells are drawn alike. They differ in the
load they are checked against: 15 um of VIN nfet gate on u6 and 30 um on u8.

Schematic
---------

UP is the capacitor's upper plate (capm) and LP its lower plate (met3). The bottom
plate carries most of the capacitor's parasitic capacitance, and on LP it is driven
by VIN and costs no boost.

.. list-table::
   :header-rows: 1
   :widths: 10 22 12 24 32

   * - Device
     - Form
     - W/L (um)
     - D G S B
     - Role
   * - XC1
     - MIM, 12 x 12 um
     -
     - UP, LP
     - the boost capacitor, 259 to 334 fF over the cap corners
   * - XMV
     - pfet, n-well on UP
     - 2/0.5
     - UP SAMPX VDD UP
     - charges UP to VDD while SAMPX is low
   * - XMX
     - pfet, n-well on UP
     - 1/0.5
     - SAMPX P UP UP
     - joins UP to SAMPX while SAMP is high
   * - XMP
     - pfet
     - 1/0.15
     - P SAMP VDD VDD
     - holds XMX off while SAMP is low
   * - XMN
     - nfet
     - 1/0.15
     - P SAMP LP VSS
     - takes XMX's gate to LP while SAMP is high
   * - XMI
     - nfet
     - 2/0.15
     - LP SAMPX VIN VSS
     - takes LP to VIN while SAMPX is high
   * - XMG
     - nfet
     - 4/0.15
     - LP SAMPBD VSS VSS
     - holds LP at VSS while SAMP is low, and until SAMPX has risen
   * - XMC
     - nfet_g5v0d10v5
     - 1/0.5
     - SAMPX VDD CAS VSS
     - cascode of SAMPX's pull-down, takes SAMPX's full swing
   * - XMS
     - nfet
     - 1/0.15
     - CAS SAMPB VSS VSS
     - SAMPX's pull-down switch
   * - XI1N, XI1P
     - inverter
     - 0.5/0.15, 1/0.15
     - SAMP to SAMPB
     -
   * - XI2N, XI2P
     - inverter
     - 0.42/1, 0.42/1
     - SAMPB to SAMPD
     - the delay of LP's release
   * - XC2
     - MIM, 4 x 4 um
     -
     - SAMPD, VSS
     - load of the delay stage
   * - XI3N, XI3P
     - inverter
     - 0.42/0.15, 0.84/0.15
     - SAMPD to SAMPBD
     - drives XMG

Operation
---------

While SAMP is low, SAMPB is high: XMS and the cascode hold SAMPX at VSS, XMG holds LP
at VSS, and XMV charges UP to VDD. XMP holds P at VDD, so XMX is off.

When SAMP rises, XMS opens and XMN takes P down to LP, which XMG still holds at VSS.
XMX turns on and UP shares its charge with SAMPX, which reaches 90% of its level
1.5 ns (u6) or 2.4 ns (u8) after SAMP at tt 27 C, and 2.5 ns or 4.2 ns at ss -40 C
and 1.60 V. XMI turns on with it. SAMPBD falls 4.3 ns after SAMP at tt 27 C, 3.4 ns at
ff -40 C and 9.4 ns at ss -40 C and 1.60 V, and XMG releases LP, which XMI then takes
to VIN. The capacitor lifts UP and
SAMPX by the same step, and P follows LP through XMN. SAMPX thus stands at VIN plus
the boost for the rest of the sample, and every VIN nfet of the block settles its
plate to VIN.

Until XMG lets go, XMI and XMG join VIN to VSS through 6 um of nfet. On the extracted
u6 driver at tt 27 C and VIN = 1.2 V this draws 0.7 mA from VIN at its peak and about
2.2 pC a sample besides the plates' charge (the boot deck of ``signoff run`` rerun with
VIN's current written out). The block's VIN source supplies it along with the plates'
charge, at the start of the sample, so it costs no accuracy at the end.

When SAMP falls, SAMPB rises and XMS pulls the cascode's source to VSS. The cascode
takes SAMPX down from VIN plus the boost, and XMP turns XMX off. The VIN nfets and XMI
open as SAMPX falls, and XMG takes LP back to VSS after its delay, by which time XMI
is off, so VIN is never joined to VSS.

Sizing
------

Each size below follows a case that the fourth reading of the plan raised or that
the bench showed (``doc/design_review.rst``, B1 to B5).

* XMV is at L = 0.5 um. At L = 0.15 um its leakage with a gate-source voltage near 0
  drains SAMPX by 22 mV/us at ff 85 C (B2). It is 2 um wide, because as SAMP falls at
  VIN = 1.2 V the cascode takes SAMPX down faster than a 1 um XMV brings UP back to
  VDD, which left 1.95 V from SAMPX to UP on XMX and XMV in the extracted driver at
  ff -40 C and 1.8 V.
* The cascode is the thick-oxide nfet, because SAMPX falls from up to 2.9 V while the
  cascode's source is already at VSS. It takes that step itself, and the thin-oxide
  XMS below it sees at most VDD less a threshold (B3).
* LP is held at VSS until SAMPX has risen. When XMG let go with SAMP, the charge that
  SAMPX draws from UP pulled LP, and P with it, to -0.43 V (B3). Held by a 1 um XMG it
  still dipped to -0.2 V, since SAMPX's charging current returns through XMG. At 4 um
  LP stays above -0.1 V at every corner, and P above -0.1 V (-95 mV and -92 mV at
  ss -40 C and 1.60 V on u6, in the runs of the figures below).
* XMX is 1/0.5 rather than the plan's 2/0.15, which slows SAMPX's rise to about 1 ns.
  At full speed the plates fall from VREF to VIN = 0 so fast that TOP, held by the
  reset nfet, dips far enough below VCM to put 2.00 V from gate to drain on that nfet
  at ff -40 C and 1.8 V.
* The delay is one L = 1 um inverter into a 4 x 4 um MIM. Two L = 1 um inverters
  alone gave the delay, but SAMPB's fast edge coupled through their large gates and
  took SAMPD 0.2 to 0.5 V past the rails, which the stress row counts. The MIM holds
  that overshoot near 0.1 V, and the last inverter, at L = 0.15 um, follows a slow
  edge and adds none.

The boot bench
--------------

The bench (``benches/boot_u6.sp`` and ``boot_u8.sp``, written by ``cdac/boot.py``, with
the post script ``benches/boot.py``) runs the extracted driver on a copy of the block's
bits 7 to 4: the VIN nfets at the unit size's finger (1 um a unit on u6, 2 um on u8)
on their plates, the bits' units to TOP, Cs to MID with the LSB side's 15 units on VSS,
0.3 Cu more on TOP for its wiring and the comparator, and the 4/0.15 reset nfet from
TOP to VCM = 0.6 V with MID's 1 um one beside it. RST is high throughout. One
transient holds four copies of driver and load:

* The main copy samples each of 0.9, 0.95, 1.0, 1.05 and 1.1 V after a sample of
  0 V, then each after a sample of 1.2 V, then the full steps from 0 to 1.2 V and back.
  SAMP is high for 100 ns and low for 20 ns between samples, and VIN moves half way
  through each low phase.
* Two start-up copies ramp their own supply from 0 V over 1 us with SAMP and RST
  high, hold SAMP high 100 ns more, drop it for 10 ns and for 2 ns, and sample
  VIN = 1.0 V for 100 ns.
* The hold copy keeps SAMP high for 10 us at VIN = 1.2 V and steps VIN to 1.1 V 100 ns
  before the end.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Reading
   * - ``boot_error_lsb``
     - the largest \|V(plate) - V(VIN)\| of bits 7 to 4 after 100 ns of SAMP, over
       the ten cases from 0 V and from 1.2 V, in VREF/255
   * - ``boot_error_full_lsb``
     - the same over the two full steps
   * - ``boost_ratio_0v``, ``boost_ratio_1v2``
     - (V(SAMPX) - V(VIN))/VDD at the end of the first sample at 0 V and at 1.2 V
   * - ``stress_v``
     - the largest \|Vgs\|, \|Vgd\| or \|Vds\| of a thin-oxide device of the driver,
       a VIN nfet or a reset nfet, from the first sample of SAMP at VSS before each
       rise to 10 ns after it is back at VSS. The post script names the device and
       the pair, and lists every device's peak.
   * - ``stress_thick_v``
     - the same for the thick-oxide cascode
   * - ``startup_error_lsb``, ``startup_error_2ns_lsb``
     - the plate error after the start-up with a 10 ns and a 2 ns low pulse
   * - ``hold_error_lsb``
     - the plate error at the end of the 10 us sample

Rows and limits
---------------

Our rows judge the extracted driver, cell ``bootstrap_$unit``, at the nine locked
corners and at our two low-supply corners ``ss_m40_lv`` and ``ff_85_lv`` (ss -40 C and
ff 85 C at 1.60 V, with the cap and resistance corners of their process corner).

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Row
     - Limit
     - Why
   * - ``boot_error``
     - 0.25 LSB
     - half of the block's 0.5 LSB sampling row, which leaves the other half for the
       block's own routing and the reset that the bench models only in part
   * - ``startup_error``
     - 0.25 LSB
     - the first sample after power-up must be as good as any other
   * - ``hold_error``
     - 0.25 LSB
     - a sample of 10 us, the longest the driving logic may use, must be as good as
       one of 100 ns
   * - ``stress``
     - 1.95 V
     - the top of the range over which the kit characterises its 1.8 V devices
   * - ``stress_high``
     - 1.95 V
     - the same figure at ff -40 C with VDD = 1.95 V, the top of the supply range
   * - ``stress_thick``
     - 5.0 V
     - the gate rating of nfet_g5v0d10v5, below its 10.5 V drain rating

Figures
-------

The figures below come from ``signoff run signoff/cdac.toml`` and
``signoff run signoff/cdac.toml -D unit=u8`` on the extracted drivers (2026-12-25, at
commit 5157654). Every figure prints to 1 uV or 0.000001 LSB, and errors under
0.00005 LSB read 0.0000.

``bootstrap_u6``, 15 um of load:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 20 10 12 10

   * - Corner
     - Boot error (LSB)
     - Boost at 0 V
     - Boost at 1.2 V
     - Stress (V, device, pair)
     - Cascode (V)
     - Start-up 10 ns, 2 ns (LSB)
     - Hold (LSB)
   * - tt_27
     - 0.0001
     - 0.909
     - 0.877
     - 1.894 XMX gd
     - 2.64
     - 0.0000, 0.0000
     - 0.0000
   * - tt_m40
     - 0.0001
     - 0.911
     - 0.878
     - 1.902 XMX gd
     - 2.65
     - 0.0000, 0.0000
     - 0.0000
   * - tt_85
     - 0.0001
     - 0.908
     - 0.875
     - 1.889 XMX gd
     - 2.63
     - 0.0000, 0.0000
     - 0.0000
   * - ss_m40
     - 0.0001
     - 0.921
     - 0.892
     - 1.914 XMX gd
     - 2.69
     - 0.0000, 0.0000
     - 0.0000
   * - ss_27
     - 0.0001
     - 0.920
     - 0.891
     - 1.905 XMX gd
     - 2.67
     - 0.0000, 0.0000
     - 0.0000
   * - ss_85
     - 0.0001
     - 0.918
     - 0.890
     - 1.898 XMX gd
     - 2.66
     - 0.0000, 0.0000
     - 0.0000
   * - ff_m40
     - 0.0001
     - 0.898
     - 0.861
     - 1.897 XI2P ds
     - 2.61
     - 0.0000, 0.0000
     - 0.0000
   * - ff_27
     - 0.0001
     - 0.897
     - 0.860
     - 1.898 XI2P ds
     - 2.60
     - 0.0000, 0.0000
     - 0.0000
   * - ff_85
     - 0.0002
     - 0.896
     - 0.858
     - 1.898 XI2P ds
     - 2.59
     - 0.0000, 0.0000
     - 0.0000
   * - ss_m40_lv
     - 0.0001
     - 0.924
     - 0.891
     - 1.764 XMX gd
     - 2.53
     - 0.0000, 0.0000
     - 0.0000
   * - ff_85_lv
     - 0.0001
     - 0.898
     - 0.855
     - 1.688 XMX gd
     - 2.44
     - 0.0000, 0.0000
     - 0.0000
   * - ff_m40 at 1.95 V
     - 0.0001
     - 0.897
     - 0.863
     - 2.056 XI2P ds
     - 2.72
     - 0.0000, 0.0000
     - 0.0000

``bootstrap_u8``, 30 um of load:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 20 10 12 10

   * - Corner
     - Boot error (LSB)
     - Boost at 0 V
     - Boost at 1.2 V
     - Stress (V, device, pair)
     - Cascode (V)
     - Start-up 10 ns, 2 ns (LSB)
     - Hold (LSB)
   * - tt_27
     - 0.0001
     - 0.865
     - 0.816
     - 1.895 XMX gd
     - 2.55
     - 0.0000, 0.0000
     - 0.0000
   * - tt_m40
     - 0.0001
     - 0.866
     - 0.817
     - 1.902 XMX gd
     - 2.56
     - 0.0000, 0.0000
     - 0.0000
   * - tt_85
     - 0.0001
     - 0.864
     - 0.814
     - 1.890 XMX gd
     - 2.54
     - 0.0000, 0.0000
     - 0.0000
   * - ss_m40
     - 0.0001
     - 0.881
     - 0.838
     - 1.915 XMX gd
     - 2.60
     - 0.0000, 0.0000
     - 0.0000
   * - ss_27
     - 0.0001
     - 0.879
     - 0.837
     - 1.915 reset_top gd
     - 2.59
     - 0.0000, 0.0000
     - 0.0000
   * - ss_85
     - 0.0001
     - 0.879
     - 0.835
     - 1.936 reset_top gd
     - 2.58
     - 0.0000, 0.0000
     - 0.0000
   * - ff_m40
     - 0.0001
     - 0.849
     - 0.793
     - 1.897 XI2P ds
     - 2.51
     - 0.0000, 0.0000
     - 0.0000
   * - ff_27
     - 0.0001
     - 0.848
     - 0.791
     - 1.898 XI2P ds
     - 2.50
     - 0.0000, 0.0000
     - 0.0000
   * - ff_85
     - 0.0001
     - 0.848
     - 0.790
     - 1.898 XI2P ds
     - 2.49
     - 0.0000, 0.0000
     - 0.0000
   * - ss_m40_lv
     - 0.0056
     - 0.884
     - 0.835
     - 1.726 XMX gd
     - 2.46
     - 0.0000, 0.0001
     - 0.0000
   * - ff_85_lv
     - 0.0001
     - 0.850
     - 0.785
     - 1.688 XMX gd
     - 2.35
     - 0.0000, 0.0000
     - 0.0000
   * - ff_m40 at 1.95 V
     - 0.0001
     - 0.847
     - 0.795
     - 2.056 XI2P ds
     - 2.62
     - 0.0000, 0.0000
     - 0.0000

Every row is met at every corner on both loads but ``stress_high``. The boost is
lowest at the low cap corners, where C_boot is 259 fF, and on u8, whose 30 um of load
takes twice the gate charge. It falls from VIN = 0 to 1.2 V by 3.6% (u6) and 5.7%
(u8), because the VIN nfets' gates start that sample 1.2 V below their channels and
take that charge as well. The largest plate error is 0.0056 LSB, on u8 at ss -40 C and
1.60 V. No start-up or hold case moves a plate by more than 0.0001 LSB. A 2 ns low pulse
after the supply's ramp charges the capacitor enough for the first sample, and at
L = 0.5 um XMV leaks too little to move the plates in 10 us.

The stress peaks stay at 1.94 V or under at 1.80 V and at 1.77 V or under at 1.60 V.
At 1.80 V the peaks come from three places, each within 0.15 V of VDD: SAMP's edge
lifting P above VDD while SAMPX is still at VSS (XMX from gate to drain), the delay
inverters' outputs going 0.1 V past the rails on SAMPB's edges (XI2P), and on u8 TOP
dipping below VCM as the plates fall from 1.2 V to 0 V against the reset nfet. At
1.95 V the same peaks reach 2.056 V on both sizes, and ``stress_high`` is listed in
``signoff/pending`` as out of reach: at that supply every conducting switch already
has exactly 1.95 V from gate to source, so no overshoot past a rail can be left, and
the three attempts in ``doc/attempts/`` got no closer than 0.1 V. The cascode sees at
most 2.72 V, against its 5.0 V gate rating.

Hand check
----------

The boost is a figure that signoff does not simulate, so ``tests/test_boot_hand.py``
works it out by hand. Before SAMP rises UP holds VDD and SAMPX holds VSS. After it,
both stand at one voltage V and LP at VIN. V is where the charge on UP and SAMPX
together is the same after as before:

* C_boot from the extracted MIM's W and L and the kit's density at the typical corner,
* every extracted wiring capacitor from UP or SAMPX to another net, with that net's
  voltage before and after (VSS, VDD and VIN stand still, SAMP rises, SAMPB and P fall,
  LP rises to VIN),
* the gate charge of the VIN nfets and XMI from 0 V to V with their channels at VIN,
  and of XMV with its channel at VDD, from a second ngspice run of those devices
  alone at tt 27 C.

Where C_gate and C_wire are small against C_boot, V/VDD at VIN = 0 reduces to
C_boot/(C_boot + C_gate + C_wire). At VIN = 1.2 V the gate charge counts from 1.2 V
below the channel, which is where the boost loses its share. The hand figure leaves
out XMC's drain and the junctions of XMV and XMX, and takes XMV's channel to stay at
VDD, P to follow VIN and CAS to stand still. It reads within 1.2% of the bench:

.. list-table::
   :header-rows: 1

   * - Driver
     - VIN
     - Boot bench, extracted, tt 27 C
     - By hand
   * - ``bootstrap_u6``
     - 0 V
     - 0.9091
     - 0.9121
   * - ``bootstrap_u6``
     - 1.2 V
     - 0.8768
     - 0.8699
   * - ``bootstrap_u8``
     - 0 V
     - 0.8648
     - 0.8631
   * - ``bootstrap_u8``
     - 1.2 V
     - 0.8157
     - 0.8060

A capacitor of half its size or a load of twice its width moves the hand figure by 7%
or more, so the 3% of the test catches either.
