cdac8 hand-off from sampling to the MSB trial at VIN = 1.2 V and 66 mV

.param vin_mv = 1200 hold = 100n
.param edge = 0.1n gap = 2n
* DN[6:4] rise on DP[7]'s edge. Later, plates 6 to 4 would float while bit 7 lifts
* TOP, and TOP would reach 1.6 V at VIN = 66 mV.
.param t_samp = {5n + edge + gap} t_trial = {t_samp + hold + edge + gap} t_follow = {t_trial}

xdut vdd 0 vref vin vcm top rst samp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac8

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin vin 0 {vin_mv / 1000}
vcm vcm 0 0.6

vrst rst 0 pwl(0 {vdd} {t_samp+hold-2n} {vdd} {t_samp+hold-2n+edge} 0)
vsamp samp 0 pwl(0 0 {t_samp} 0 {t_samp+edge} {vdd} {t_samp+hold} {vdd} {t_samp+hold+edge} 0)

* MSB trial, code 128
vdp7 dp7 0 pwl(0 0 {t_trial} 0 {t_trial+edge} {vdd})
vdn7 dn7 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
vdn6 dn6 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 {t_follow} 0 {t_follow+edge} {vdd})
vdn5 dn5 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 {t_follow} 0 {t_follow+edge} {vdd})
vdn4 dn4 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 {t_follow} 0 {t_follow+edge} {vdd})

* LSB side on VSS throughout
vdp6 dp6 0 0
vdp5 dp5 0 0
vdp4 dp4 0 0
vdp3 dp3 0 0
vdp2 dp2 0 0
vdp1 dp1 0 0
vdp0 dp0 0 0
vdn3 dn3 0 {vdd}
vdn2 dn2 0 {vdd}
vdn1 dn1 0 {vdd}
vdn0 dn0 0 {vdd}

.control
* Each run keeps only what follows the start of RST's fall at 105.1 ns and ends
* 200 ns after DP[7] rises, where TOP's end value is read.
tran 0.1n 309.2n 105.1n
let top_min_v_1p2 = vecmin(v(top))
let top_max_v_1p2 = vecmax(v(top))
let mid_min_v_1p2 = vecmin(v(xdut.mid))
let mid_max_v_1p2 = vecmax(v(xdut.mid))
let top_end_v_1p2 = v(top)[length(time) - 1]
print top_min_v_1p2 top_max_v_1p2 mid_min_v_1p2 mid_max_v_1p2 top_end_v_1p2

alterparam vin_mv = 66
reset
tran 0.1n 309.2n 105.1n
let top_min_v_0p066 = vecmin(v(top))
let top_max_v_0p066 = vecmax(v(top))
let mid_min_v_0p066 = vecmin(v(xdut.mid))
let mid_max_v_0p066 = vecmax(v(xdut.mid))
let top_end_v_0p066 = v(top)[length(time) - 1]
print top_min_v_0p066 top_max_v_0p066 mid_min_v_0p066 mid_max_v_0p066 top_end_v_0p066
.endc
.end
