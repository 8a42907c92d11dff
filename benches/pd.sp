padtempadc analog current in power-down

.include spice/padtempadc_analog.spice
.include spice/padtempadc_logic.spice

.param period=30.517578125u

* Supplies: VDD feeds the analog alone, VDDL the logic and its output cells
vsupply VDD 0 pwl(0 0 10u {vdd})
vlogic VDDL 0 pwl(0 0 10u {vdd})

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

xanalog clk pd trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int bs VDD 0 padtempadc_analog
xlogic clk pd bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDDL 0 padtempadc_logic vddl={vdd}

* KLU factors this matrix in about half the time of the default solver
.option klu

.control
set wr_singlescale
set wr_vecnames
save i(vsupply)

* Run long enough for the floating nodes to settle, then average the last windows;
* the phases are static in power-down, so 5 us steps between clock edges suffice,
* and the current is averaged over whole clock periods. Every source starts at 0 V, so the
* run starts from all nodes at 0 V (uic): the operating point at zero supply found the
* comparator's floating tail at 117 kV through the resistor bodies at ss, 70 C.
tran 1u 2.2m 0 5u uic
let supply = -i(vsupply)
wrdata powerdown.txt supply
.endc
.end
