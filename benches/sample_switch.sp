VIN switch sampling near 1 V, schematic level, ss -40 C
* Bit 7's bottom plate (8 units at high cap) is charged through one
* transmission gate from 0 V to each input. TOP is held at VCM by the
* reset switch during sampling, so the plate load is an AC ground.

.include header.spice
.param wsw = 8
.param cplate = {8 * 87.0f}
.temp -40

Vdd vdd 0 1.8
Vin vin 0 1.0
Vsamp samp 0 pulse(0 1.8 1n 0.1n 0.1n 1u 2u)
Vsampb sampb 0 pulse(1.8 0 1n 0.1n 0.1n 1u 2u)

XMn vin samp plate 0 sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XMp vin sampb plate vdd sky130_fd_pr__pfet_01v8 W={wsw} L=0.15
Cplate plate 0 {cplate}
.ic v(plate)=0

.control
* settled means within 0.5 LSB (1.2 V / 510) of the input
foreach vin 0.9 0.95 1.0 1.05 1.1 1.2
  alter vin dc = $vin
  tran 0.05n 101n uic
  let target = $vin - 1.2 / 510
  meas tran settled when v(plate) = $&target cross = 1
  meas tran at30 find v(plate) at = 31n
  let samp_ns = (settled - 1n) * 1e9
  let error30_mv = ($vin - at30) * 1e3
  echo "vin = $vin samp_ns = $&samp_ns error30_mv = $&error30_mv"
end
.endc
.end
