* split_2_2: a 2+2 split array written by hand for the netlist reader's tests
.subckt unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=6 L=6
.ends unit

.subckt array_2_2 top bp0 bp1 bp2 bp3 VSS
* LSB side on MID
xl0 MID BP0 unit
xl1a MID bp1 unit
xl1b mid bp1 unit
* MSB side on TOP
xm2 TOP bp2 unit
XM3A TOP bp3 unit
xm3b top bp3
+ unit
* split capacitor, capm on MID
xcs MID TOP unit
* dummies
xd0 VSS VSS unit
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=6
+ l=6
.ends array_2_2
