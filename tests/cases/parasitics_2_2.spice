* parasitics_2_2: a flat 2+2 split block with its reset nfets and bit 0's DP inverter, written by hand for the parasitics tests
.subckt block_2_2 VDD VSS VCM TOP RST DP[0] DN[0] B0 B1 B2
+ B3
* bits 0 and 1 on MID, bits 2 and 3 on TOP, Cs and a dummy
X0 MID B0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 MID B1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 MID B1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X5 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X6 MID TOP sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
* reset: a drain and a source on MID, a drain on TOP
X8 MID RST VCM VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
X9 VCM RST MID VSS sky130_fd_pr__nfet_01v8 ad=0.1425 pd=1.57 as=0.07 ps=0.78 w=0.5 l=0.15
X10 TOP RST VCM VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15
* bit 0's VREF pfet gate
X11 xs0_dpb DP[0] VDD VDD sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X12 xs0_dpb DP[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1425 pd=1.57 as=0.1425 ps=1.57 w=0.5 l=0.15
Cw0 MID VSS 2e-15
Cw1 MID untied_substrate 1e-15
Cw2 RST MID 1e-16
Cw3 MID TOP 3e-16
Cw4 B0 MID 4e-16
Cw5 B1 TOP 2e-16
Cw6 DP[0] MID 5e-17
Cw7 MID xs0_dpb 2e-17
Cw8 TOP VSS 4e-15
Cw9 B2 TOP 1e-15
Cw10 VDD VSS 1e-15
Rsubstrate untied_substrate 0 1m
.ends block_2_2
