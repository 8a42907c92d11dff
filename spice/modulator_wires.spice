* modulator wire loads
.subckt modulator_wires phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb phic sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 chop chopb rst rstb x1p x1n x2p x2n bs bsb VSS
* Estimated from a floorplan of about 400 x 300 um at 0.15 fF/um of metal 1 to 3 over substrate,
* for the routes between blocks only; the wiring inside the comparator comes from its extraction.
* phase_gen to int1, int2 and both CMFBs, 250 um
cw_phi1 phi1 VSS 37.5f
cw_phi1b phi1b VSS 37.5f
cw_phi2 phi2 VSS 37.5f
cw_phi2b phi2b VSS 37.5f
* phase_gen to int2, 150 um
cw_phi1d phi1d VSS 22.5f
cw_phi1db phi1db VSS 22.5f
cw_phi2d phi2d VSS 22.5f
cw_phi2db phi2db VSS 22.5f
* phase_gen to the bus switches of int1, 200 um
cw_dsamp dsamp VSS 30.0f
cw_dsampb dsampb VSS 30.0f
cw_dmove dmove VSS 30.0f
cw_dmoveb dmoveb VSS 30.0f
cw_vsamp vsamp VSS 30.0f
cw_vsampb vsampb VSS 30.0f
cw_vmove vmove VSS 30.0f
cw_vmoveb vmoveb VSS 30.0f
* phase_gen to the comparator, 120 um
cw_phic phic VSS 18.0f
* phase_gen to the steering switches, one pair a unit column, 180 um
cw_sel0 sel0 VSS 27.0f
cw_sel1 sel1 VSS 27.0f
cw_sel2 sel2 VSS 27.0f
cw_sel3 sel3 VSS 27.0f
cw_sel4 sel4 VSS 27.0f
cw_sel5 sel5 VSS 27.0f
cw_sel6 sel6 VSS 27.0f
cw_sel7 sel7 VSS 27.0f
cw_sel8 sel8 VSS 27.0f
cw_sel9 sel9 VSS 27.0f
cw_sel10 sel10 VSS 27.0f
cw_sel11 sel11 VSS 27.0f
cw_sel12 sel12 VSS 27.0f
cw_selb0 selb0 VSS 27.0f
cw_selb1 selb1 VSS 27.0f
cw_selb2 selb2 VSS 27.0f
cw_selb3 selb3 VSS 27.0f
cw_selb4 selb4 VSS 27.0f
cw_selb5 selb5 VSS 27.0f
cw_selb6 selb6 VSS 27.0f
cw_selb7 selb7 VSS 27.0f
cw_selb8 selb8 VSS 27.0f
cw_selb9 selb9 VSS 27.0f
cw_selb10 selb10 VSS 27.0f
cw_selb11 selb11 VSS 27.0f
cw_selb12 selb12 VSS 27.0f
* phase_gen to int1 and int2, 200 um
cw_chop chop VSS 30.0f
cw_chopb chopb VSS 30.0f
cw_rst rst VSS 30.0f
cw_rstb rstb VSS 30.0f
* int1 to int2 and the comparator, 120 um
cw_x1p x1p VSS 18.0f
cw_x1n x1n VSS 18.0f
* int2 to the comparator, 80 um
cw_x2p x2p VSS 12.0f
cw_x2n x2n VSS 12.0f
* comparator to phase_gen and the logic edge, 150 um
cw_bs bs VSS 22.5f
cw_bsb bsb VSS 22.5f
.ends modulator_wires
