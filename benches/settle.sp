cdac8 settling of the MSB step and the two carries, VCM = VIN = 0

.param first = 0 second = 128 hold = 1n
.param edge = 0.1n gap = 2n t1 = 12.1n t2 = {t1 + hold}

* bits of both codes
.param a0 = {floor(first/1) - 2*floor(first/2)} b0 = {floor(second/1) - 2*floor(second/2)}
.param a1 = {floor(first/2) - 2*floor(first/4)} b1 = {floor(second/2) - 2*floor(second/4)}
.param a2 = {floor(first/4) - 2*floor(first/8)} b2 = {floor(second/4) - 2*floor(second/8)}
.param a3 = {floor(first/8) - 2*floor(first/16)} b3 = {floor(second/8) - 2*floor(second/16)}
.param a4 = {floor(first/16) - 2*floor(first/32)} b4 = {floor(second/16) - 2*floor(second/32)}
.param a5 = {floor(first/32) - 2*floor(first/64)} b5 = {floor(second/32) - 2*floor(second/64)}
.param a6 = {floor(first/64) - 2*floor(first/128)} b6 = {floor(second/64) - 2*floor(second/128)}
.param a7 = {floor(first/128) - 2*floor(first/256)} b7 = {floor(second/128) - 2*floor(second/256)}

xdut vdd 0 vref vin vcm top rst samp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac8

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin vin 0 0
vcm vcm 0 0
vsamp samp 0 0
vrst rst 0 pwl(0 {vdd} 10n {vdd} {10n + edge} 0)

* plate drives
* The switch that opens moves first and the one that closes a gap later, so each
* edge time depends on the bit's old value.
vdp0 dp0 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a0} {t2+(edge+gap)*(1-a0)} {vdd*a0} {t2+(edge+gap)*(1-a0)+edge} {vdd*b0})
vdp1 dp1 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a1} {t2+(edge+gap)*(1-a1)} {vdd*a1} {t2+(edge+gap)*(1-a1)+edge} {vdd*b1})
vdp2 dp2 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a2} {t2+(edge+gap)*(1-a2)} {vdd*a2} {t2+(edge+gap)*(1-a2)+edge} {vdd*b2})
vdp3 dp3 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a3} {t2+(edge+gap)*(1-a3)} {vdd*a3} {t2+(edge+gap)*(1-a3)+edge} {vdd*b3})
vdp4 dp4 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a4} {t2+(edge+gap)*(1-a4)} {vdd*a4} {t2+(edge+gap)*(1-a4)+edge} {vdd*b4})
vdp5 dp5 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a5} {t2+(edge+gap)*(1-a5)} {vdd*a5} {t2+(edge+gap)*(1-a5)+edge} {vdd*b5})
vdp6 dp6 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a6} {t2+(edge+gap)*(1-a6)} {vdd*a6} {t2+(edge+gap)*(1-a6)+edge} {vdd*b6})
vdp7 dp7 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*a7} {t2+(edge+gap)*(1-a7)} {vdd*a7} {t2+(edge+gap)*(1-a7)+edge} {vdd*b7})
vdn0 dn0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a0)} {t2+(edge+gap)*a0} {vdd*(1-a0)} {t2+(edge+gap)*a0+edge} {vdd*(1-b0)})
vdn1 dn1 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a1)} {t2+(edge+gap)*a1} {vdd*(1-a1)} {t2+(edge+gap)*a1+edge} {vdd*(1-b1)})
vdn2 dn2 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a2)} {t2+(edge+gap)*a2} {vdd*(1-a2)} {t2+(edge+gap)*a2+edge} {vdd*(1-b2)})
vdn3 dn3 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a3)} {t2+(edge+gap)*a3} {vdd*(1-a3)} {t2+(edge+gap)*a3+edge} {vdd*(1-b3)})
vdn4 dn4 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a4)} {t2+(edge+gap)*a4} {vdd*(1-a4)} {t2+(edge+gap)*a4+edge} {vdd*(1-b4)})
vdn5 dn5 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a5)} {t2+(edge+gap)*a5} {vdd*(1-a5)} {t2+(edge+gap)*a5+edge} {vdd*(1-b5)})
vdn6 dn6 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a6)} {t2+(edge+gap)*a6} {vdd*(1-a6)} {t2+(edge+gap)*a6+edge} {vdd*(1-b6)})
vdn7 dn7 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} {vdd*(1-a7)} {t2+(edge+gap)*a7} {vdd*(1-a7)} {t2+(edge+gap)*a7+edge} {vdd*(1-b7)})

.control
set wr_singlescale
set wr_vecnames

* 0 to 128
tran 0.1n 220n
wrdata settle_msb.txt v(top) v(dp7) v(dp4)

* 127 to 128
alterparam first = 127
alterparam hold = 200n
reset
tran 0.1n 420n
wrdata settle_carry_127.txt v(top) v(dp7) v(dp4)

* 15 to 16
alterparam first = 15
alterparam second = 16
reset
tran 0.1n 420n
wrdata settle_carry_15.txt v(top) v(dp7) v(dp4)
.endc
.end
