cdac8 settling of each bit's switches, and VIN sampling on bits 7 to 4

* The sampling run reuses the plate drives. Code 240 opens DN[7:4], SAMP rises
* where DP would, DP stays low and RST stays high.
.param bit = 7 sampling = 0
.param first = {sampling*240 + (1-sampling)*pow(2, bit)} second = {sampling*240}
.param vin_level = {sampling*1.05} vcm_level = {sampling*0.6}
.param edge = 0.1n gap = 2n t1 = 12.1n t2 = {t1 + 210n}

* bits of both codes
.param a0 = {floor(first/1) - 2*floor(first/2)} b0 = {floor(second/1) - 2*floor(second/2)}
.param a1 = {floor(first/2) - 2*floor(first/4)} b1 = {floor(second/2) - 2*floor(second/4)}
.param a2 = {floor(first/4) - 2*floor(first/8)} b2 = {floor(second/4) - 2*floor(second/8)}
.param a3 = {floor(first/8) - 2*floor(first/16)} b3 = {floor(second/8) - 2*floor(second/16)}
.param a4 = {floor(first/16) - 2*floor(first/32)} b4 = {floor(second/16) - 2*floor(second/32)}
.param a5 = {floor(first/32) - 2*floor(first/64)} b5 = {floor(second/32) - 2*floor(second/64)}
.param a6 = {floor(first/64) - 2*floor(first/128)} b6 = {floor(second/64) - 2*floor(second/128)}
.param a7 = {floor(first/128) - 2*floor(first/256)} b7 = {floor(second/128) - 2*floor(second/256)}
.param on = {vdd*(1-sampling)}

xdut vdd 0 vref vin vcm top rst samp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac8

vdd vdd 0 {vdd}
vref vref 0 {vref}
vin vin 0 {vin_level}
vcm vcm 0 {vcm_level}
vrst rst 0 pwl(0 {vdd} 10n {vdd} {10n + edge} {vdd*sampling})
vsamp samp 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {vdd*sampling})

* plate drives
vdp0 dp0 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a0} {t2+(edge+gap)*(1-a0)} {on*a0} {t2+(edge+gap)*(1-a0)+edge} {on*b0})
vdp1 dp1 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a1} {t2+(edge+gap)*(1-a1)} {on*a1} {t2+(edge+gap)*(1-a1)+edge} {on*b1})
vdp2 dp2 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a2} {t2+(edge+gap)*(1-a2)} {on*a2} {t2+(edge+gap)*(1-a2)+edge} {on*b2})
vdp3 dp3 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a3} {t2+(edge+gap)*(1-a3)} {on*a3} {t2+(edge+gap)*(1-a3)+edge} {on*b3})
vdp4 dp4 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a4} {t2+(edge+gap)*(1-a4)} {on*a4} {t2+(edge+gap)*(1-a4)+edge} {on*b4})
vdp5 dp5 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a5} {t2+(edge+gap)*(1-a5)} {on*a5} {t2+(edge+gap)*(1-a5)+edge} {on*b5})
vdp6 dp6 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a6} {t2+(edge+gap)*(1-a6)} {on*a6} {t2+(edge+gap)*(1-a6)+edge} {on*b6})
vdp7 dp7 0 pwl(0 0 {t1+edge+gap} 0 {t1+2*edge+gap} {on*a7} {t2+(edge+gap)*(1-a7)} {on*a7} {t2+(edge+gap)*(1-a7)+edge} {on*b7})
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

foreach bit 0 1 2 3 4 5 6 7
  alterparam bit = $bit
  reset
  tran 0.1n 430n
  wrdata bits_b{$bit}.txt v(top) v(dp{$bit}) v(dn{$bit})
end

alterparam sampling = 1
reset
tran 0.1n 420n
wrdata bits_sampling.txt v(samp) v(vin) v(xdut.b7) v(xdut.b6) v(xdut.b5) v(xdut.b4)
.endc
.end
