padtempadc wake from a power-down release

.include spice/padtempadc_analog.spice
.include spice/padtempadc_logic.spice

.param period=30.517578125u
.param first_edge=25u
.param release={first_edge + period + 10n}

* Supplies, the logic's own for its output cells
vsupply VDD 0 pwl(0 0 10u {vdd})
vlogic VDDL 0 pwl(0 0 10u {vdd})

* Clock, power-down and trim code 8 through source resistances
vclock clock_source 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period})
rclock clock_source clk 1k
vpd pd_source 0 pwl(0 0 10u {vdd} {release} {vdd} {release+2n} 0)
rpd pd_source pd 1k
vtrim3 trim3_source 0 pwl(0 0 10u {vdd})
rtrim3 trim3_source trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xanalog clk pd trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int bs VDD 0 padtempadc_analog
xlogic clk pd bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDDL 0 padtempadc_logic vddl={vdd}

.control
set wr_singlescale
set wr_vecnames
save pd xanalog.xmod.rst @m.xanalog.xcore.xmo0.msky130_fd_pr__pfet_01v8[id] @m.xanalog.xcore.xmw1.msky130_fd_pr__nfet_01v8[id] @m.xanalog.xcore.xmw2.msky130_fd_pr__nfet_01v8[id] @m.xanalog.xcore.xmw4.msky130_fd_pr__nfet_01v8[id] @m.xanalog.xcore.xmw8.msky130_fd_pr__nfet_01v8[id]

* Release 10 ns after a rising edge, then 1 us before one
tran 10n 360u 0 50n
let master = -@m.xanalog.xcore.xmo0.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xcore.xmw1.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw2.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw4.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw8.msky130_fd_pr__nfet_01v8[id]
let rst = v(xanalog.xmod.rst)
wrdata wake_after_edge.txt master rst pd
alterparam release = 'first_edge + 2*period - 1u'
reset
tran 10n 360u 0 50n
let master = -@m.xanalog.xcore.xmo0.msky130_fd_pr__pfet_01v8[id] + @m.xanalog.xcore.xmw1.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw2.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw4.msky130_fd_pr__nfet_01v8[id] + @m.xanalog.xcore.xmw8.msky130_fd_pr__nfet_01v8[id]
let rst = v(xanalog.xmod.rst)
wrdata wake_before_edge.txt master rst pd
.endc
.end
