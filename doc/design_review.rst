Design review findings
======================

The plan of the CDAC was read against the specification before any design work, and
every finding was checked against the kit and the charge equations before the plan
changed. The table keeps one row per finding, with the case that fails, its fix and
the test or run that now covers it. Where the part does not exist yet, the row says
"not built yet" and the part has its row in ``signoff/pending``.

A second reading of the plan raised three more cases (S1 to S3 below). Each was tried
with the shortest calculation or simulation that could show it. All three hold.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On the first 49-code set (carries and codes 0, 1, 254, 255), bit 2 drawn from
       3 units shows only 0.13 LSB of INL and 0.07 LSB of DNL, because every other
       LSB-side unit grows by 16/15. The full sweep shows INL -0.80 at code 4 and
       DNL -1.0 at step 3 to 4.
     - high
     - The short code set reads the first and last 17 codes (0 to 16 and 239 to 255)
       besides the carries.
     - ``tests/test_review_r1.py`` draws one bit 2 unit as a dummy
       (``tests/faults/lsb_4c.patch``), extracts the array and maps every code
       through the charge model. The first 49 codes show INL 0.130 LSB and DNL
       0.067 LSB, while the 74 codes of the plan show INL -0.80 LSB at code 4 and a
       step of -1.00 LSB from 3 to 4. The largest \|DNL\| under the fault is +1.13
       LSB, at step 7 to 8. The code sets and their INL and DNL are in
       ``cdac/codes.py`` with their tests. The lsb_4c fault fails lvs of cdac8 in
       both signoff runs. The lsb_4c_inl fault plants the same unit in the plan's
       map, so lvs passes, and the vxx bench fails the inl row at all nine corners
       (0.81 LSB on u6, 0.82 LSB on u8). ``tests/test_vxx.py`` runs the bench on it
       at tt 27 C: INL -0.807 LSB at code 4 and a step of -1.003 LSB from 3 to 4
       (``doc/vxx.rst``).
   * - R2
     - With every bottom plate sampling and VCM = 0.9 V, MID swings from -0.26 V to
       1.96 V in a conversion, and the reset nfet leaks about 12 nA per um at ff 85 C.
     - medium
     - Only the MSB side samples, the LSB-side plates sit at VSS while SAMP is high,
       VCM is 0.6 V and the input gain is 240/255. MID then stays within
       VCM - 0.04 V and VCM + 1.16 V.
     - The convert bench (``benches/convert.sp``) and our rows ``code_error`` and
       ``top_drift``: whole conversions at 67.5 mV and 1.1975 V on the extracted
       block at ff 85 C, ss -40 C and tt 27 C reach the ideal codes 13 and 239 on
       both sizes, with MID between 0.525 and 1.742 V (``doc/cdac8.rst``). MID's low
       point, 0.525 V at 1.1975 V, lies below VCM - 0.04 V during the hand-off, a
       listed miss of ``tests/test_handoff.py``.
   * - R3
     - A capacitance c from MID to TOP acts on the carries like alpha - 15c/Cu, so
       0.57 fF on u6 costs 0.1 LSB of prediction error. A reader of capacitors alone
       also misses the reset nfet's drain on MID.
     - high
     - Every systematic error other than alpha is held below 0.05 LSB (at most 0.28 fF
       from MID to TOP on u6, the same top-plate metal on every unit, a settling
       residue under 0.01 LSB), and alpha adds the device capacitance on MID from an
       operating point of the extracted netlist.
     - The parasitics bench (``doc/parasitics.rst``) adds the reset nfet's drain
       to MID's wiring from an operating point of the extracted block, and an AC
       run checks the total. It prints the MID-to-TOP capacitance and each bit's
       weight error, which ``tests/test_parasitics.py`` holds to 0.05 LSB. The u6
       block reads 0.058 LSB and stays a listed miss. The vxx post script reads
       alpha the same way for the inl_prediction row, which both signoff runs
       meet (0.092 LSB on u6 and 0.060 LSB on u8 at worst, ``doc/vxx.rst``).
   * - R4
     - Magic does not let capm shield met4 from met3, so a 1 um met4 strap across a
       6 um plate adds 1.4 fF to that unit. A strap over bit 7 and none over bit 6
       moves the major carry by about 2 LSB.
     - high
     - The same met4 pad on every active unit and Cs, joins only in the channels
       between plates, MID never over a dummy or a TOP unit. The unit tile carries a
       1.5 um pad on a 3 x 3 via3 array at its centre.
     - ``cc_array`` refuses met4 of another net over a plate and unequal top-plate
       metal on active units (``tests/test_array.py``). ``tests/test_review_r4_r5.py``
       extracts cdac8 at both units and holds each MSB-side unit's extra coupling
       to TOP within 0.05 fF of the others (1.343 to 1.353 fF on u6, 1.672 to
       1.684 fF on u8). With the 1 um strap of ``tests/cases/long_strap.patch``
       across one bit 4 unit, bit 4 gains 0.90 fF on u6 and 1.34 fF on u8, against
       1.00 and 1.45 fF by hand from Magic's 84.03 aF/um2 and 70.52 aF/um. Its
       weight error moves from -0.007 to +0.168 LSB on u6 and from -0.002 to
       +0.147 LSB on u8, and the coupling report fails it. The same case on the
       array alone is in ``tests/test_array_coupling.py``. The dnl row reads at
       most 0.022 LSB on u6 and 0.094 LSB on u8 over the nine corners.
   * - R5
     - A 0.5 um met2 route of an LSB-side bit under Cs couples about 0.9 fF into TOP,
       which moves that bit by 0.19 LSB on u6.
     - medium
     - No bottom-plate route under Cs, and a VSS met2 plate beneath it.
     - ``cc_array`` refuses a map or a route that puts any other net under Cs
       (``tests/test_array.py``). On the extracted cdac8,
       ``tests/test_review_r4_r5.py`` holds each of bits 0 to 3 below 0.2 fF to
       TOP. Bit 3 is the largest, at 0.110 fF on u6 and 0.101 fF on u8. The case
       ``tests/cases/route_under_cs.patch`` removes the VSS plate under Cs and runs
       0.5 um of B1 met2 across it. Bit 1 then gains 0.93 fF to TOP on u6 and
       1.24 fF on u8, against 0.90 and 1.17 fF by hand from Magic's met2-to-met3
       capacitances. Its weight error moves from +0.011 to +0.203 LSB on u6 and
       from +0.003 to +0.149 LSB on u8, and the coupling report fails it.
   * - R6
     - A 4 um unit (34.4 fF at tt, 29.3 fF at ff) gives alpha 0.17 to 0.34 at ff and
       an INL sum of 0.51 to 0.83 LSB, against the same table.
     - high
     - The second variant is u8 (8 x 8 um, 132.8 fF), with a budget of its own.
     - Both signoff runs in ``.ci/run`` (cdac-u6 and cdac-u8) pass drc, lvs and pex
       on the unit tile and on the block at their variant's size. Alpha at ff is
       0.141 on u6 and 0.126 on u8 (``doc/parasitics.rst``), under the row's 0.5 and
       above the plan's budgets of 0.12 and 0.09. The largest \|INL\| over the nine
       corners is 0.028 LSB on u6 and 0.086 LSB on u8 (``doc/vxx.rst``).
   * - R7
     - The cap corners move density and edge bias together, so a 6 um unit is +15%
       and -14%, not 11%. Alpha at ff is 1.16 times typical, and the INL row fails
       only above alpha 0.586, so metal that just passes alpha 0.5 leaves the inl
       half of the fault uncaught.
     - medium
     - Alpha is budgeted at ff, and the alpha fault adds metal in unit areas so that
       alpha passes 0.8 on both variants.
     - The corner figures of the unit are held to ngspice at tt, high and low cap by
       ``tests/test_mim_model.py``. The MID-metal patch adds 25 unit areas of met4
       on MID (third reading, T2), and its entries mid_metal_alpha and
       mid_metal_inl are caught in both signoff runs: alpha 1.13 to 1.50 (u6) and
       1.09 to 1.44 (u8), INL 0.84 to 1.08 and 0.88 to 1.12 LSB (``doc/vxx.rst``).
   * - R8
     - One signoff run needed 95 to 104 ngspice runs, and two variants on a 2-core
       machine took more than 60 minutes.
     - high
     - The prediction and correction figures come from the vxx run's post script, one
       extracted short vxx run is budgeted at 15 s, and CI has a 2-core budget.
     - One extracted vxx run takes 12.4 s on u6 and 13.2 s on u8 on one thread
       (``make vxx-time``), and its post script gives the prediction and correction
       figures with one operating point of its own. The run times of each landing
       are recorded in its closing note.
   * - R9
     - One committed LEF cannot match both variants' geometry, and one Verilog-A model
       cannot carry both variants' weights.
     - medium
     - Every path that follows the variant holds ``$unit``.
     - ``signoff/cdac.toml`` names cells and layouts by ``$unit``. The LEF and
       Verilog-A views and their rebuilt check are not built yet.
   * - R10
     - At ss -40 C a 1 um transmission gate measures 53 kOhm at 0.9 V and 169 kOhm
       at 1.0 V, because the pfet has only 0.16 V of overdrive at VREF.
     - medium
     - VCM is 0.6 V through nfets, and the VIN and VREF gates are sized from their
       on-resistance over 0 to 1.2 V at ss -40 C.
     - ``make ron`` measures both transmission-gate cells on their extracted netlists
       (``doc/tgate_ron.rst``): the 1 um gate reads 57.6 kOhm at 0.9 V and 176 kOhm
       at 1.0 V at ss -40 C. At ss -40 C the settle bench gives msb_settle_ns =
       4.61 (u6) and 5.46 (u8) on the block's schematic and 5.58 and 6.27 on its
       extracted layout (``doc/cdac8.rst``).
   * - R11
     - V_0 is 0, so the relative model error at code 0 is 0/0.
     - low
     - Relative error for codes 1 to 255, and code 0 within 1e-4 of an LSB.
     - ``model_error`` in ``cdac/measure.py`` and its tests in
       ``tests/test_model_bench.py`` (code 0 just inside and just past 1e-4 LSB)
   * - R12
     - The settle bench never runs code 255, so it cannot form an LSB from its own
       run.
     - low
     - The settle bench uses VREF/255.
     - ``benches/settle.py`` and ``cdac/settle.py``, with the measurement's tests in
       ``tests/test_settle.py``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After SAMP falls, driving code 0 (DN[7:0] high) before the MSB trial takes TOP
       to 0.6 - (240/255) 1.2 = -0.53 V at VIN = 1.2 V. The reset nfet then sees
       0.53 V of gate-source voltage and a forward-biased drain junction, and at
       ff 85 C the sample leaks away. Going straight to code 128 gives +0.07 V.
     - high
     - A driving rule of the block: after SAMP falls, DP[7] rises first, then
       DN[6:4], and code 0 is never applied between sampling and the MSB trial
       (``doc/cdac8.rst``). The convert bench drives this order and prints TOP's
       minimum and the final code.
     - ``make handoff`` and ``tests/test_handoff.py`` on the schematic: TOP ends
       within 0.75 LSB of its ideal value at both corners, and dips to -0.157 V for
       about 2 ns at ss -40 C, a listed miss. The convert bench drives a whole
       conversion in this order, deciding each trial from V(TOP), and every
       conversion on the extracted block reaches its ideal code at ff 85 C,
       ss -40 C and tt 27 C on both sizes, with TOP down to -0.104 V
       (``doc/cdac8.rst``).
   * - S2
     - Sampling 1.05 V after 0 V through an 8 um pair onto bit 7 at ss -40 C takes
       55 ns to come within 0.5 LSB, and after 30 ns the plate is still 17 mV short.
       No bench samples between 0.9 and 1.05 V, and no sampling time is stated.
     - high
     - The VIN switch is sized together with a stated minimum SAMP time, and the
       convert bench samples 0.9 to 1.1 V after 0 V at ss -40 C, with a row of our
       own that holds the sampling error below 0.5 LSB.
     - The sampling bench (``benches/sampling.sp``) and our row ``sampling_error``:
       0.134 LSB on u6 and 0.095 LSB on u8 on the schematic at ss -40 C, with
       ``tests/test_sampling.py``, and 0.214 and 0.131 LSB on the extracted block,
       which the signoff runs hold to the row.
   * - S3
     - With TOP's parasitic beta Cu, V_01 = Vref/((16 + alpha)(16 + beta) - 1), so
       the method of section 4.4 returns about alpha + beta. At alpha 0.1 and
       beta 0.2 it returns 0.30, while the raw INL is 0.088 LSB, so the correction
       works with three times the true alpha and can make INL worse while passing
       the 0.25 LSB row. A comparator load on the chip raises beta further.
     - medium
     - Alpha for the correction is taken from the end points of the same run,
       alpha = ((V_255 - V_0)/(V_01 - V_0) - 255)/15, in which beta and the reset
       offset cancel. The paper's own method stays in the charge model's tests.
     - ``benches/vxx.py`` takes alpha from the end points for the inl_corrected
       row. In ``tests/test_vxx.py`` 40 fF from TOP to ground on the schematic
       raises the reading of section 4.4 from 0.031 to 0.560 and leaves the
       end-point alpha at 0.0087 and 0.0095 and the corrected INL at 0.013 and
       0.012 LSB. On the extracted block the two readings are 0.96 and -0.003 (u6)
       at tt 27 C.

Third reading
-------------

A third reading, of the specification, the plan and the work items for the linearity
benches, the conversion and the views, raised seven cases (T1 to T7 in the plan's
review). T1, T3, T4 and T5 belong to the vxx bench, and T2 and T7 came with the
conversion bench. T6 comes with the LEF.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - On the extracted u6 block Eq. 22 with alpha alone predicts an INL of about
       +0.1 LSB where the run reads -0.026 LSB, an error near the 0.1 LSB row,
       because other couplings of the netlist cancel most of alpha.
     - high
     - The inl_prediction figure takes alpha and Cs/C from the run's netlist, and
       the errors of Eq. 22 with alpha alone and of the charge model with every
       extracted capacitance are printed beside it.
     - ``benches/vxx.py`` prints all three in every nominal run. On u6 they are at
       most 0.092, 0.120 and 0.017 LSB over the nine corners, and on u8 0.060,
       0.035 and 0.010 LSB (``doc/vxx.rst``). ``tests/test_vxx.py`` runs the bench
       at tt 27 C on both sizes and prints them side by side. The general formula
       solves the charge equations with Cs/C, because Eq. 22 with Cs/C written in
       only divides alpha.
   * - T2
     - On the built block the other couplings hold the INL near zero at alpha 0.12,
       so the inl row fails only about 0.58 of alpha above today's value, at ss
       where Cu is largest. MID metal sized for alpha 0.8 at tt leaves about 0.7 at
       ss, near that edge.
     - high
     - The patch adds 25 unit areas of met4 on MID over a VSS met3 plate, so that
       the area alone adds 1.00 of alpha at tt on both sizes, and the document gives
       the faulted alpha and INL at every corner.
     - ``tests/faults/mid_metal.patch`` with the entries mid_metal_alpha and
       mid_metal_inl, caught in both signoff runs at all nine corners. At ss, the
       corner with the least alpha, alpha reads 1.125 (u6) and 1.095 (u8) and the
       INL -0.836 and -0.876 LSB at code 15. ``tests/test_mid_metal.py`` holds the
       added alpha to the hand figure from the plate's area and edge (1.112 and
       1.097 by hand, 1.171 and 1.139 extracted, at tt 27 C), and ``make
       mid-metal`` lists every corner (``doc/vxx.rst``).
   * - T3
     - With Cs's top plate shorted to TOP, MID merges into TOP and the netlist has
       no net MID. A post script that looks MID up by name crashes, and a crash
       catches no fault.
     - high
     - The post script finds the LSB-side node as the net of the bit 0 to 3 units'
       top plates. Where that is TOP it prints the linearity figures, no
       prediction, and exits 0.
     - The cs_short_inl fault fails the inl row at all nine corners of both signoff
       runs (112.7 LSB). ``tests/test_vxx.py`` runs the bench under it at tt
       27 C and finds the merged node and no prediction.
   * - T4
     - At ngspice's default reltol of 1e-3 the floating nodes drift by about
       0.02 LSB, and a PWL written to five digits put two points at one time.
     - medium
     - The deck sets reltol 1e-5 and writes every time in whole picoseconds.
     - ``make vxx-study`` runs the bench beside a copy at reltol 1e-6 at three
       corners on both sizes: no figure moves by more than 0.0005 LSB, and the
       target fails past 0.005 LSB. ``tests/test_vxx.py`` checks that every PWL's
       times rise.
   * - T5
     - At about 30 s per 74-code run, the vxx runs of two variants take far more
       than CI's 60 minutes on a small machine.
     - medium
     - One transient per code from its own operating point, 20 ns read after the
       DP edge, and a run time recorded by a make target.
     - ``make vxx-time``: 12.4 s on u6 and 13.2 s on u8 on one thread, against
       the plan's 15 s. The read time and its residue of 0.0002 LSB at ss -40 C
       are in ``doc/vxx.rst``.
   * - T6
     - The LEF put only drawn metal under OBS, and over the array met4 holds only
       the pads and joins. A user's met4 wire across a unit couples about 1 fF into
       TOP, so one 1.8 V edge moves TOP by about 0.3 LSB, and two crossings use more
       than the conversion's 0.37 LSB of decision margin.
     - medium
     - The array's abstract obstructs met4 and met5 over its whole outline, with
       only its TOP and MID pins left open, and cdac8's over the array and over the
       reset, where TOP and MID leave the array on met4.
     - ``tests/test_lef.py`` checks on both sizes that the outline is covered on
       met5 by OBS, and on met4 by OBS and the two pins, in the abstracts of the
       array and of cdac8, and that cdac8's OBS covers the band over the reset on
       both layers with every met4 run there inside it. ``doc/views.rst`` gives
       the hand estimate (0.15 fF of area and 0.85 fF of edge a unit, 0.32 LSB on
       u6) and the obstructed rectangles.
   * - T7
     - TOP leaks downward at VIN = 67.5 mV, so a signed drift is negative, and
       signoff fails a figure that meets a lone maximum only by being negative.
     - low
     - The convert bench prints the drift's magnitude, \|change of TOP\| over the
       held MSB trial in VREF/255.
     - ``cdac/convert.py`` and its tests in ``tests/test_convert.py``: a fall and a
       rise of 0.1 LSB both read 0.1, and 0.2501 LSB reads as such. Our row
       ``top_drift`` holds it at 0.25 LSB, and the extracted block reads at most
       0.0004 LSB at ff 85 C, ss -40 C and tt 27 C on both sizes
       (``doc/cdac8.rst``).

Fourth reading
--------------

A fourth reading, of the supply range and the bootstrapped input switch that replaces
the VIN transmission gates, raised five cases (B1 to B5). Each is a case of the boot
bench on the extracted driver (``doc/bootstrap.rst``), in ``signoff run`` at both sizes
on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The capacitor charges only while SAMP is low. With SAMP and RST high through
       the supply's ramp at ss -40 C and 1.62 V, SAMPX stood at 0.38 V 1.9 us later,
       and bit 7's plate was 90 LSB wrong. A 2 ns low pulse left SAMPX 0.4 V short.
     - high
     - SAMP must be low for at least 10 ns after VDD enters its range. XMV, from UP
       to VDD, is 2/0.5 um and charges the 12 x 12 um capacitor within 2 ns.
     - Our row ``startup_error`` (0.25 LSB) on the 10 ns case at all eleven
       corners, and the 2 ns case printed beside it. Both read at most 0.0001 LSB on
       both sizes. The power-up case of the conversion bench comes with the driver
       in the block (``babka:part:bootstrap_in_block``).
   * - B2
     - XMV at 0.15 um leaks SAMPX away through a long sample at ff 85 C, 22 mV/us:
       a 100 us sample at 1.62 V ended 14.6 LSB wrong.
     - high
     - XMV at L = 0.5 um, and SAMP high for at most 10 us.
     - Our row ``hold_error`` (0.25 LSB): 10 us of SAMP with VIN stepped from 1.2 to
       1.1 V in the last 100 ns, at all eleven corners including ``ff_85_lv``. It
       reads at most 0.00002 LSB.
   * - B3
     - The driver overstressed its own devices at 1.8 V. A thin-oxide cascode saw
       2.28 V as SAMP fell, LP was pulled to -0.43 V as SAMP rose, and the TOP reset
       nfet reached 1.96 V when VIN = 0 followed plates at VREF.
     - high
     - The thick-oxide cascode (nfet_g5v0d10v5, 1/0.5). LP held at VSS by a 4 um XMG
       until SAMPX has risen, through an L = 1 um inverter into a 4 x 4 um MIM. XMX
       at 1/0.5, so SAMPX rises in about 1 ns and the plates' fall pulls TOP less far
       below VCM. XMV at 2 um, so UP follows SAMPX down as SAMP falls.
     - Our row ``stress`` (1.95 V) on every thin-oxide device of the driver, the VIN
       nfets and the reset nfets, from each rise of SAMP to 10 ns after its fall, at
       all eleven corners: 1.914 V (u6) and 1.936 V (u8) at worst. Our row
       ``stress_thick`` (5.0 V) holds the cascode, at 2.72 V at worst.
       ``tests/test_boot.py`` holds the figure's reading.
   * - B4
     - At 1.98 V every device with VDD across it is over 1.95 V in steady state.
     - high
     - The supply range is 1.60 to 1.95 V. Our corners ``ss_m40_lv`` and
       ``ff_85_lv`` at 1.60 V judge every row without a corner list, and
       ``stress_high`` holds the stress figure at ff -40 C and 1.95 V.
     - ``stress_high`` reads 2.056 V on both sizes and is listed in
       ``signoff/pending`` as out of reach, with the analysis and the three attempts
       of ``doc/attempts/``. The block's rows hold at the new corners on the
       extracted block.
   * - B5
     - The quoted trial drove 8 um of gate on a grounded plate from an ideal 300 fF,
       where SAMPX drives 15 um (u6) and 30 um (u8) from a MIM of 259 to 334 fF.
     - low
     - The boot bench carries the block's bits 7 to 4, TOP with its reset and MID
       with the LSB side, on the extracted driver.
     - ``tests/test_boot_hand.py`` works out the boost by hand from the extracted
       capacitances and a separate run of the gate charge, at VIN = 0 and 1.2 V, and
       holds it to the bench within 3%. At tt 27 C it gives 0.9121 against 0.9091
       and 0.8699 against 0.8768 on u6, and 0.8631 against 0.8648 and 0.8060
       against 0.8157 on u8.

Notes on the second reading
---------------------------

S1 follows from the plan's own charge relation, TOP = VCM + V_dac - (240/255) VIN,
with V_dac = 0, and was first shown from that relation alone. The hand-off bench now
runs the block's schematic in the driven order (``doc/cdac8.rst``).

S2 was simulated with ``make sample-switch`` (``benches/sample_switch.sp``): one
nfet_01v8 and one pfet_01v8, each 8 um by 0.15 um, charging 8 x 87 fF from 0 V at
ss -40 C. Time from SAMP to within 0.5 LSB of the input:

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - 0.9
     - 0.95
     - 1.0
     - 1.05
     - 1.1
     - 1.2
   * - 8 um pair (ns)
     - 6.1
     - 15.9
     - 43.3
     - 54.7
     - 32.4
     - 11.2

With 16 um devices the worst case, again at 1.05 V, took 28.6 ns. As a hand check,
the design review's 169 kOhm for a 1 um pair at 1.0 V gives 21 kOhm for 8 um, so
tau = 21 kOhm x 696 fF = 14.7 ns. The nfet brings the plate to about 0.93 V at once,
and the remaining 70 mV falls to 2.35 mV in ln(70/2.35) = 3.4 tau, or 50 ns, against
the 43 ns simulated at 1.0 V.

The study above holds TOP at an ideal ground. In the block TOP is held by the reset
nfets, which sit in series with the VIN switches while SAMP is high. With 1 um of
reset nfet on TOP the block's sampling error was 0.71 LSB on u6 and 1.45 LSB on u8,
so the reset on TOP is now 4 um (``doc/cdac8.rst``).

S3 follows from the two node equations of the split array with Cp = alpha Cu on MID
and beta Cu on TOP. For a code with m on the MSB side and n on the LSB side,
V = (m (16 + alpha) + n) Vref / ((16 + alpha)(16 + beta) - 1). Beta enters only the
denominator, so it scales the gain and cancels in (V_255 - V_0)/(V_01 - V_0) =
255 + 15 alpha. The figures above (0.088 LSB raw INL, 0.301 from section 4.4 and
0.100 from the end points) were computed from this expression at every code.
