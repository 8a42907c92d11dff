phase_gen order of latched controls in the modulator

.include spice/modulator.spice

.param period=30.517578125u

vsupply VDD 0 {vdd}

* Clock and controls as the logic gives them, 1 ns after each rising edge
vclock clock_source 0 pulse(0 {vdd} 5u 2n 2n {period/2-2n} {period})
rclock clock_source clk 1k
rpd pd 0 1k
vsel sel_source 0 pulse(0 {vdd} {5u+period+1n} 1n 1n {period-1n} {2*period})
rsel sel_source sel_in0 1k
vchop chop_source 0 pulse(0 {vdd} {5u+2*period+1n} 1n 1n {period-1n} {2*period})
rchop chop_source chop_in 1k
vrst rst_source 0 pulse({vdd} 0 {5u+period+1n} 1n 1n {2*period-1n} {3*period})
rrst rst_source rst_in 1k

* Sensor, common mode and bias currents from bench sources
ie1 VDD e1 0.25u
ie2 VDD e2 2u
xsensor e1 e2 0 pnp_pair
ivcm VDD ivcm 100n
xvcm pd ivcm vcm VDD 0 vcm_gen
iota1 VDD iota1 250n
iota2 VDD iota2 100n

xmod clk pd e1 e2 vcm iota1 iota2 sel_in0 0 0 0 0 0 0 0 0 0 0 0 0 chop_in rst_in bs VDD 0 modulator

* The latches hold from power-up until the first window; start them at the
* levels their inputs give, so the operating point is not a metastable one
.ic v(xmod.xphase.rstq)={vdd} v(xmod.xphase.chopq)=0
.ic v(xmod.xphase.selq0)=0 v(xmod.xphase.selq1)=0 v(xmod.xphase.selq2)=0 v(xmod.xphase.selq3)=0 v(xmod.xphase.selq4)=0 v(xmod.xphase.selq5)=0 v(xmod.xphase.selq6)=0 v(xmod.xphase.selq7)=0 v(xmod.xphase.selq8)=0 v(xmod.xphase.selq9)=0 v(xmod.xphase.selq10)=0 v(xmod.xphase.selq11)=0 v(xmod.xphase.selq12)=0

* KLU factors this matrix in about half the time of the default solver
.option klu

.control
set wr_singlescale
set wr_vecnames
save xmod.phi1 xmod.phi2d xmod.sel0 xmod.chop xmod.rst
tran 10n 180u 0 20n
let phi1 = v(xmod.phi1)
let phi2d = v(xmod.phi2d)
let sel0 = v(xmod.sel0)
let chop = v(xmod.chop)
let rst = v(xmod.rst)
wrdata phases.txt phi1 phi2d sel0 chop rst
.endc
.end
