* modulator
.subckt modulator clk pd e1 e2 vcm iota1 iota2 sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 chop_in rst_in bs VDD VSS

* phases and latched controls
xphase clk pd bs bsb sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 sel_in6 sel_in7 sel_in8 sel_in9 sel_in10 sel_in11 sel_in12 chop_in rst_in
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb phic
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ chop chopb rst rstb VDD VSS phase_gen

* first integrator, chopped
xint1 e1 e2 vcm iota1
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ chop chopb rst rstb phi1 phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb
+ x1p x1n VDD VSS int1

* second integrator
xint2 x1p x1n vcm iota2 rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db x2p x2n VDD VSS int2

* comparator on x2 + 2 x1
xcomp phic x1p x1n x2p x2n bs bsb VDD VSS comparator

xwires phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb phic sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb x1p x1n x2p x2n bs bsb VSS modulator_wires
.ends modulator

.include modulator_wires.spice
.include int1.spice
.include int2.spice
