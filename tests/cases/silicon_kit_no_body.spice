* Stand-in for the kit's res_xhigh_po whose body has no voltage term

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {2000*l/w}
.model resbody r tc1 = -2e-3 tc2 = 5e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
