* a mirror as an extraction writes it, fingers alternating in direction
.subckt mirror_cell imaster iout VDD VSS
X0 VDD gate gate VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.5 l=8
X1 gate gate VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=0.5 l=8
X2 iout gate VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=0.5 l=8
X3 iout gate VDD VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=2.5 as=0.2 ps=1.5 w=1 l=8
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=8
X5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 imaster gate VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
C0 gate VSS 1.5f
.ends
