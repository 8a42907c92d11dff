* Bias start-up from a supply ramp with pd low

.param vdd=1.8
.param trim_code=8
.param bit0={trim_code - 2*floor(trim_code/2)}
.param bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param bit3={floor(trim_code/8) - 2*floor(trim_code/16)}
.option method=gear

* supply ramp from 0 V through the supply's own resistance
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply VDD 10
cdecouple VDD 0 10p

* pd held low, trim pins strapped to the ramping supply or to VSS
rpd pd 0 1k
vtrim0 tie0 0 pwl(0 0 5u {vdd*bit0})
vtrim1 tie1 0 pwl(0 0 5u {vdd*bit1})
vtrim2 tie2 0 pwl(0 0 5u {vdd*bit2})
vtrim3 tie3 0 pwl(0 0 5u {vdd*bit3})
rtrim0 tie0 trim0 1k
rtrim1 tie1 trim1 1k
rtrim2 tie2 trim2 1k
rtrim3 tie3 trim3 1k

* reference into its distribution, the sensor and the block input diodes
xcore pd trim0 trim1 trim2 trim3 imaster VDD 0 bias_core
vmaster imaster imaster_dist 0
xdist pd imaster_dist e1 e2 iota1 iota2 ivcm VDD 0 bias_dist
xsensor e1 e2 0 pnp_pair
xload1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload3 ivcm ivcm 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
save i(vmaster)
tran 20n 80u 0 200n

* Print the master current only once the reference has reached half of 250 nA
meas tran master_end find i(vmaster) at=79u
let master_na = master_end*1e9
if master_na > 125
  print master_na
end
.endc

.end
