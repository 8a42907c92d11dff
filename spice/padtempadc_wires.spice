* padtempadc wire loads of the logic's lines
.subckt padtempadc_wires lrst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int VSS
* Estimated at 0.15 fF/um of metal 1 to 3 over substrate.
* logic_switch to the logic's reset pin and along logic_hold, 300 um
cw_lrst lrst VSS 45f
* logic_hold to phase_gen's control latches, 100 um each
cw_sel0 sel0 VSS 15f
cw_sel1 sel1 VSS 15f
cw_sel2 sel2 VSS 15f
cw_sel3 sel3 VSS 15f
cw_sel4 sel4 VSS 15f
cw_sel5 sel5 VSS 15f
cw_sel6 sel6 VSS 15f
cw_sel7 sel7 VSS 15f
cw_sel8 sel8 VSS 15f
cw_sel9 sel9 VSS 15f
cw_sel10 sel10 VSS 15f
cw_sel11 sel11 VSS 15f
cw_sel12 sel12 VSS 15f
cw_chop chop VSS 15f
cw_rst_int rst_int VSS 15f
.ends padtempadc_wires
