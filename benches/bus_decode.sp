phase_gen bus lines with bs held between the rails

.include spice/modulator_wires.spice

.param period=30.517578125u
.param first=5u

vsupply VDD 0 {vdd}

* Clock and power-down through a source resistance
vclock clock_source 0 pulse(0 {vdd} {first} 2n 2n {period/2-2n} {period})
rclock clock_source clk 1k
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_source pd 1k

* Decisions, each set 10 ns after the clock falls and held through the next phi2d:
* 0 and 1 to show both lines moving, then 0.50, 0.45 and 0.55 of the supply, with
* bsb as their complement, as the comparator's latch gives them
vbs bs_source 0 pwl(0 0
+ {first+1.5*period+10n} 0 {first+1.5*period+12n} {vdd}
+ {first+2.5*period+10n} {vdd} {first+2.5*period+12n} {0.5*vdd}
+ {first+3.5*period+10n} {0.5*vdd} {first+3.5*period+12n} {0.45*vdd}
+ {first+4.5*period+10n} {0.45*vdd} {first+4.5*period+12n} {0.55*vdd})
rbs bs_source bs 1k
vbsb bsb_source 0 pwl(0 {vdd}
+ {first+1.5*period+10n} {vdd} {first+1.5*period+12n} 0
+ {first+2.5*period+10n} 0 {first+2.5*period+12n} {0.5*vdd}
+ {first+3.5*period+10n} {0.5*vdd} {first+3.5*period+12n} {0.55*vdd}
+ {first+4.5*period+10n} {0.55*vdd} {first+4.5*period+12n} {0.45*vdd})
rbsb bsb_source bsb 1k

xpg clk pd bs bsb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb phic
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ chop chopb rst rstb VDD 0 phase_gen

* Wire loads of the modulator, and the gates of the bus switches; the integrator
* outputs are not part of this bench, so their wires go to ground
xwires phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb phic
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ chop chopb rst rstb 0 0 0 0 bs bsb 0 modulator_wires
cgates_d1 dsamp 0 10f
cgates_d2 dmove 0 10f
cgates_v1 vsamp 0 5f
cgates_v2 vmove 0 5f

* Start the latches at the levels their inputs give, not at a metastable point
.ic v(xpg.bsh)=0 v(xpg.rstq)=0 v(xpg.chopq)=0

* KLU factors this matrix in about half the time of the default solver
.option klu

.control
set wr_singlescale
set wr_vecnames
save dsamp dmove vsamp vmove bs phi2d
tran 10n 176u 0 20n
wrdata bus_lines.txt dsamp dmove vsamp vmove bs phi2d
.endc
.end
