* padtempadc macro
.subckt padtempadc clk pd trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDD VSS vlogic=1.8

* analog part on VDD
xanalog clk pd trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ chop rst_int bs VDD VSS padtempadc_analog

* logic on its switched supply, held in reset until that supply is up
xswitch pd vddl lrst VDD VSS logic_switch
xlogic clk lrst bs sel0_l sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ chop rst_int_l code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid vddl VSS padtempadc_logic vddl={vlogic}

* output holds on VDD
xhold lrst sel0_l rst_int_l sel0 rst_int sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ chop code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDD VSS logic_hold

xwires lrst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int VSS padtempadc_wires
.ends padtempadc

.include padtempadc_wires.spice
.include padtempadc_analog.spice
