* four nfet fingers of 1 um and four pfet fingers of 2 um, two of them as m=2
.subckt tgate_fingers A B EN ENB VDD VSS
X0 B ENB A VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 A EN B VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=0.15
X2 A ENB B VDD sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.15 m=2
X4 A EN B VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 B EN A VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.15
X7 B EN A VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X6 A ENB B VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
Cw0 A B 2.34488e-15
.ends tgate_fingers
