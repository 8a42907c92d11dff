padtempadc whole-macro current in sleep

.include spice/padtempadc.spice

.param period=30.517578125u

* Logic unpowered: the switch's drain is held at VSS, where its leakage is
* largest, and the output cells give 0 V on every line
.subckt padtempadc_logic clk pd bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDDL VSS vddl=1.8
vheld VDDL VSS 0
r_sel0 sel0 VSS 1meg
r_sel1 sel1 VSS 1meg
r_sel2 sel2 VSS 1meg
r_sel3 sel3 VSS 1meg
r_sel4 sel4 VSS 1meg
r_sel5 sel5 VSS 1meg
r_sel6 sel6 VSS 1meg
r_sel7 sel7 VSS 1meg
r_sel8 sel8 VSS 1meg
r_sel9 sel9 VSS 1meg
r_sel10 sel10 VSS 1meg
r_sel11 sel11 VSS 1meg
r_sel12 sel12 VSS 1meg
r_chop chop VSS 1meg
r_rst_int rst_int VSS 1meg
r_code0 code0 VSS 1meg
r_code1 code1 VSS 1meg
r_code2 code2 VSS 1meg
r_code3 code3 VSS 1meg
r_code4 code4 VSS 1meg
r_code5 code5 VSS 1meg
r_code6 code6 VSS 1meg
r_code7 code7 VSS 1meg
r_code8 code8 VSS 1meg
r_code9 code9 VSS 1meg
r_code10 code10 VSS 1meg
r_valid valid VSS 1meg
.ends padtempadc_logic

* One supply for the whole macro
vsupply VDD 0 pwl(0 0 10u {vdd})

* pd held high from the ramp on, with the clock running
vclock clock_source 0 pulse(0 {vdd} 25u 2n 2n {period/2-2n} {period})
rclock clock_source clk 1k
vpd pd_source 0 pwl(0 0 10u {vdd})
rpd pd_source pd 1k
vtrim3 trim3_source 0 pwl(0 0 10u {vdd})
rtrim3 trim3_source trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xmacro clk pd trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDD 0 padtempadc vlogic={vdd}

* KLU factors this matrix in about half the time of the default solver
.option klu

.control
set wr_singlescale
set wr_vecnames
save i(vsupply) i(v.xmacro.xlogic.vheld)

* Run until the floating nodes of the analog part settle, as the pd bench does,
* from all nodes at 0 V (uic), and average over whole clock periods
tran 1u 2.2m 0 5u uic
let supply = -i(vsupply)
let switch = i(v.xmacro.xlogic.vheld)
wrdata powerdown.txt supply switch
meas tran switch_a avg switch from=1.7m to=2.2m
let switch_leakage_na = switch_a*1e9
print switch_leakage_na
.endc
.end
