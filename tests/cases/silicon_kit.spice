* Stand-in for the kit's res_xhigh_po with round numbers and a strong voltage term

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rsheet = 2000
+ rbody = {rsheet*l/w}
rbody r0 r1 resbody r = {rbody*(1+0.1*abs(v(r0,r1)))}
.model resbody r tc1 = {-1e-3-5e-7*rsheet} tc2 = 5e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
