* tgate with A and B tied by a 0 V source, which ngspice can't solve against the bench's sources
.subckt tgate_tied A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
Vtie A B 0
.ends tgate_tied
