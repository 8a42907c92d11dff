* schematic of a small mirror cell, as xschem writes it
.subckt mirror_cell imaster iout ia ib VDD VSS
XMP0 gate gate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad='0.29*W' mult=4 m=4
XMO0 mid_a gate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 mult=1 m=1
XMO1 mid_b gate VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 mult=1 m=1
XMC0 ia bias mid_a VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XMC1 ib bias mid_b VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XR0 gate imaster VSS sky130_fd_pr__res_xhigh_po W=0.69 L=20
.ends
