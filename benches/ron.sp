Transmission-gate on-resistance, DC operating points from 0 to 1.2 V
* header.spice holds the corner's .lib and .temp, and dut.spice the cell wrapped
* as subcircuit dut with the ports A B EN ENB VDD VSS.

.include header.spice
.include dut.spice

xdut a b en enb vdd 0 dut
va a 0 0
vb b 0 0
ven en 0 1.8
venb enb 0 0
vdd vdd 0 1.8

.control
* gate drive and well of each case, in the order of the foreach below
compose en_level values 1.8 1.8 1.8 0 0
compose enb_level values 0 0 1.8 0 0
compose vdd_level values 1.8 1.2 1.8 1.8 1.2

let index = 0
foreach case tg tg_vref n p p_vref
  let level = en_level[index]
  alter ven dc = $&level
  let level = enb_level[index]
  alter venb dc = $&level
  let level = vdd_level[index]
  alter vdd dc = $&level

  * A sits 0.5 mV above the signal and B 0.5 mV below it. The current is
  * averaged over both ends, so junction leakage to the wells cancels.
  foreach signal 0 300 600 900 1000 1200
    let high = $signal / 1000 + 0.5m
    let low = $signal / 1000 - 0.5m
    alter va dc = $&high
    alter vb dc = $&low
    op
    let ron_{$case}_$signal = 1m / ((i(vb) - i(va)) / 2)
    print ron_{$case}_$signal
  end

  let index = index + 1
end
.endc
.end
