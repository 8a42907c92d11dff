* padtempadc logic, co-simulated

.subckt padtempadc_logic clk pd bs sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 chop rst_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid VDDL VSS vddl=1.8

* Read the inputs with thresholds either side of VDDL/2
a_inputs [%vd(clk VSS) %vd(pd VSS) %vd(bs VSS)] [clk_d pd_d bs_d] logic_inputs
.model logic_inputs adc_bridge in_low={0.45*vddl} in_high={0.55*vddl} rise_delay=10p fall_delay=10p

* Conversion control and decimation in Verilator. The path stays a quoted
* literal because ngspice lowercases a string that comes through a .param,
* and signoff puts the project's root in place of $ROOT.
a_ctrl [bs_d pd_d clk_d] [valid_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_int_d chop_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] padtempadc_ctrl
.model padtempadc_ctrl d_cosim simulation="$ROOT/build/cosim/padtempadc_ctrl_cosim.so" delay=1n

* Bridge the lines that go to the analog with the edges of a flip-flop output
* into a light load, about 100 ps at tt
a_drive [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d chop_d rst_int_d]
+ [%vd(sel0_l VSS) %vd(sel1_l VSS) %vd(sel2_l VSS) %vd(sel3_l VSS) %vd(sel4_l VSS) %vd(sel5_l VSS) %vd(sel6_l VSS) %vd(sel7_l VSS) %vd(sel8_l VSS) %vd(sel9_l VSS) %vd(sel10_l VSS) %vd(sel11_l VSS) %vd(sel12_l VSS) %vd(chop_l VSS) %vd(rst_int_l VSS)] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

* Output cells of the logic, on transistors
x_sel0 sel0_l VSS VSS VDDL VDDL sel0 sky130_fd_sc_hd__buf_2
x_sel1 sel1_l VSS VSS VDDL VDDL sel1 sky130_fd_sc_hd__buf_2
x_sel2 sel2_l VSS VSS VDDL VDDL sel2 sky130_fd_sc_hd__buf_2
x_sel3 sel3_l VSS VSS VDDL VDDL sel3 sky130_fd_sc_hd__buf_2
x_sel4 sel4_l VSS VSS VDDL VDDL sel4 sky130_fd_sc_hd__buf_2
x_sel5 sel5_l VSS VSS VDDL VDDL sel5 sky130_fd_sc_hd__buf_2
x_sel6 sel6_l VSS VSS VDDL VDDL sel6 sky130_fd_sc_hd__buf_2
x_sel7 sel7_l VSS VSS VDDL VDDL sel7 sky130_fd_sc_hd__buf_2
x_sel8 sel8_l VSS VSS VDDL VDDL sel8 sky130_fd_sc_hd__buf_2
x_sel9 sel9_l VSS VSS VDDL VDDL sel9 sky130_fd_sc_hd__buf_2
x_sel10 sel10_l VSS VSS VDDL VDDL sel10 sky130_fd_sc_hd__buf_2
x_sel11 sel11_l VSS VSS VDDL VDDL sel11 sky130_fd_sc_hd__buf_2
x_sel12 sel12_l VSS VSS VDDL VDDL sel12 sky130_fd_sc_hd__buf_2
x_chop chop_l VSS VSS VDDL VDDL chop sky130_fd_sc_hd__buf_2
x_rst_int rst_int_l VSS VSS VDDL VDDL rst_int sky130_fd_sc_hd__buf_2

* Result lines, which only the bench reads after the output holds
a_result [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d code10_d valid_d]
+ [%vd(code0 VSS) %vd(code1 VSS) %vd(code2 VSS) %vd(code3 VSS) %vd(code4 VSS) %vd(code5 VSS) %vd(code6 VSS) %vd(code7 VSS) %vd(code8 VSS) %vd(code9 VSS) %vd(code10 VSS) %vd(valid VSS)] logic_drive

* Switched supply of the hardened logic: the capacitance that the flow's block
* holds on it, and the charge of its worst clock cycle, which Verilator's logic
* does not draw, taken at each rising edge through an inverter pair as fast
* as the kit's clkbuf_16
c_supply VDDL VSS {logic_supply_cap}
v_edge VDDL edge_supply 0
x_edge_p1 edge_b clk edge_supply edge_supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x_edge_n1 edge_b clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_edge_p2 edge edge_b edge_supply edge_supply sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
x_edge_n2 edge edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
c_edge edge VSS {logic_edge_charge/1.8}

.ends padtempadc_logic

.include $ROOT/spice/logic_supply.spice
