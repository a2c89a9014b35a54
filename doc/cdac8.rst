The CDAC block cdac8
====================

``cdac8`` is the 8-bit single-ended DAC of the SAR converter, split 4+4 with a
one-unit split capacitor Cs. It is not drawn yet. This page holds the rules that its
schematic, layout and benches are built to, so that the driving logic can be written
against them now.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - VREF
     - input
     - reference, 1.2 V
   * - VIN
     - input
     - analog input, 0 to 1.2 V, sampled on the MSB side
   * - VCM
     - input
     - reset level of TOP and MID, 0.6 V in a conversion
   * - TOP
     - output
     - MSB-side top plate, to the comparator
   * - RST
     - input
     - high: TOP and MID tied to VCM
   * - SAMP
     - input
     - high: MSB-side bottom plates on VIN
   * - DP[7:0]
     - input
     - high: bottom plate of bit i on VREF
   * - DN[7:0]
     - input
     - high: bottom plate of bit i on VSS

Conversion
----------

A conversion starts with RST and SAMP high. The MSB-side bottom plates (bits 7 to 4)
sample VIN while TOP and MID sit at VCM, and the LSB-side plates are held at VSS by
DN[3:0]. RST falls first, then SAMP. The SAR logic then tries each bit from bit 7
down, and TOP settles at VCM + V_dac - (240/255) VIN, between 0 and 1.2 V.

Driving rules
-------------

* SAMP, DP[i] and DN[i] are never high together, and each change leaves a
  break-before-make gap.
* DN[3:0] stay high while SAMP is high.
* After SAMP falls, DP[7] rises first and DN[6:4] follow. Code 0 is never applied
  between sampling and the MSB trial, because at VIN = 1.2 V it would take TOP to
  -0.53 V, where the reset nfet conducts and the sample is lost.
* SAMP stays high for at least the minimum sampling time of the datasheet. The
  worst input is near 1.05 V at ss -40 C, where both devices of the VIN switch are
  nearly off. An 8 um switch on bit 7 needs 55 ns there to come within 0.5 LSB
  (``make sample-switch``), so the VIN switch width and this time are set together.

Correction
----------

The per-code correction of section 6 of "Analysis, Testing and Calibration of Charge
Distribution SAR ADC Architecture with Split Capacitor" needs alpha. We take it from
the end points of the same run, alpha = ((V_255 - V_0)/(V_01 - V_0) - 255)/15,
because the method of section 4.4 also counts TOP's own parasitic and returns about
alpha + beta.
