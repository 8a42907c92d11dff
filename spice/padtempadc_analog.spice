* padtempadc analog top
.subckt padtempadc_analog clk pd trim0 trim1 trim2 trim3 sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 chop_in rst_in bs VDD VSS

* reference and distribution
xcore pd trim0 trim1 trim2 trim3 imaster VDD VSS bias_core
xdist pd imaster e1 e2 iota1 iota2 ivcm VDD VSS bias_dist

* sensor and common mode
xsensor e1 e2 VSS pnp_pair
xvcm pd ivcm vcm VDD VSS vcm_gen

xmod clk pd e1 e2 vcm iota1 iota2 sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 chop_in rst_in bs VDD VSS modulator

xwires imaster e1 e2 iota1 iota2 ivcm e1 e2 vcm VSS padtempadc_analog_wires
.ends padtempadc_analog

.include padtempadc_analog_wires.spice
.include modulator.spice
