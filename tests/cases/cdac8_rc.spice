* cdac8 stand-in: TOP follows the DP code through 1 kOhm and 1 pF
.subckt cdac8 vdd vss vref vin vcm top rst samp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
bcode code vss v = v(vref, vss) / 255 * (128*v(dp7) + 64*v(dp6) + 32*v(dp5) + 16*v(dp4)
+ + 8*v(dp3) + 4*v(dp2) + 2*v(dp1) + v(dp0)) / v(vdd, vss)
rout code top 1k
cout top vss 1p
.ends cdac8
