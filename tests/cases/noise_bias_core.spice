* bias_core with two trim segments, for the noise bench's resistor parser
.subckt bias_core pd trim0 trim1 trim2 trim3 imaster VDD VSS
XMPA gate_n gate_p VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 mult=36 m=36
XR0 res_8 res_top VSS sky130_fd_pr__res_xhigh_po W=0.69 L=88 mult=1 m=1
XR8 res_4 res_8 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=20.8 mult=2 m=2
.ends
.subckt pnp_pair e1 e2 VSS
XR9 e1 e2 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=5 mult=1 m=1
.ends
