padtempadc logic co-simulation, two conversions

.include spice/padtempadc_logic.spice

.param period=30.517578125u

* Supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* Clock with its first rising edge at half a period, pd released between the
* first two edges, and bs alternating at the falling edges
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vpd pd 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vbs bs 0 pulse(0 {vdd} {period} 1n 1n {period-1n} {2*period})

xlogic clk pd bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid vddl 0 padtempadc_logic vddl={vdd}

* Input load of a phase_gen latch on each driven line
csel0 sel0 0 5f
csel1 sel1 0 5f
csel2 sel2 0 5f
csel3 sel3 0 5f
csel4 sel4 0 5f
csel5 sel5 0 5f
csel6 sel6 0 5f
csel7 sel7 0 5f
csel8 sel8 0 5f
csel9 sel9 0 5f
csel10 sel10 0 5f
csel11 sel11 0 5f
csel12 sel12 0 5f
cchop chop 0 5f
crst_int rst_int 0 5f

.control
save vdd vddl i(vvddl) valid rst_int chop sel0 sel1 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
tran 1u 8.1025m
let period = 30.517578125e-6
let vmid = 0.5 * v(vdd)[0]

* Time the first falling edge of rst_int, due at the third rising edge
meas tran start_s when v(rst_int)=$&vmid fall=1
let start_us = start_s * 1e6
echo "start_us: $&start_us, due 106.81"

* Read both codes a quarter cycle after E130, edges 133 and 264
let at1 = (133 + 0.75) * period
meas tran valid1 find v(valid) at=$&at1
meas tran c1b0 find v(code0) at=$&at1
meas tran c1b1 find v(code1) at=$&at1
meas tran c1b2 find v(code2) at=$&at1
meas tran c1b3 find v(code3) at=$&at1
meas tran c1b4 find v(code4) at=$&at1
meas tran c1b5 find v(code5) at=$&at1
meas tran c1b6 find v(code6) at=$&at1
meas tran c1b7 find v(code7) at=$&at1
meas tran c1b8 find v(code8) at=$&at1
meas tran c1b9 find v(code9) at=$&at1
meas tran c1b10 find v(code10) at=$&at1
let first_code = 1*(c1b0 gt vmid) + 2*(c1b1 gt vmid) + 4*(c1b2 gt vmid) + 8*(c1b3 gt vmid) + 16*(c1b4 gt vmid) + 32*(c1b5 gt vmid) + 64*(c1b6 gt vmid) + 128*(c1b7 gt vmid) + 256*(c1b8 gt vmid) + 512*(c1b9 gt vmid) + 1024*(c1b10 gt vmid)
let high1 = valid1 gt vmid
echo "conversion 1: code $&first_code, valid $&high1"
let at2 = (264 + 0.75) * period
meas tran valid2 find v(valid) at=$&at2
meas tran c2b0 find v(code0) at=$&at2
meas tran c2b1 find v(code1) at=$&at2
meas tran c2b2 find v(code2) at=$&at2
meas tran c2b3 find v(code3) at=$&at2
meas tran c2b4 find v(code4) at=$&at2
meas tran c2b5 find v(code5) at=$&at2
meas tran c2b6 find v(code6) at=$&at2
meas tran c2b7 find v(code7) at=$&at2
meas tran c2b8 find v(code8) at=$&at2
meas tran c2b9 find v(code9) at=$&at2
meas tran c2b10 find v(code10) at=$&at2
let second_code = 1*(c2b0 gt vmid) + 2*(c2b1 gt vmid) + 4*(c2b2 gt vmid) + 8*(c2b3 gt vmid) + 16*(c2b4 gt vmid) + 32*(c2b5 gt vmid) + 64*(c2b6 gt vmid) + 128*(c2b7 gt vmid) + 256*(c2b8 gt vmid) + 512*(c2b9 gt vmid) + 1024*(c2b10 gt vmid)
let high2 = valid2 gt vmid
echo "conversion 2: code $&second_code, valid $&high2"

* Average the output cells' supply over the second conversion, E0 - T/2 to E131 - T/2
let from = 134 * period
let to = 265 * period
meas tran vddl_current avg i(vvddl) from=$&from to=$&to
let buffer_nw = -vddl_current * v(vddl)[0] * 1e9
echo "output cells: $&buffer_nw nW"

* Alternating bits give D = 4225 (code 1016), then 4290 (code 1032)
print first_code second_code
rusage time
.endc
.end
