* the same cell as an extraction writes it: fingers, swapped ends, lost names
.subckt mirror_cell imaster iout ia ib VDD VSS
X0 VDD gate gate VDD sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=8
X1 gate gate VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=8
X2 ib bias net_4_17 VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X3 VDD gate net_4_17 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8
X4 net_4_9 gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8
X5 ia bias net_4_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X6 imaster gate VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.98
X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8
C0 gate VSS 1.5f
.ends
