// Written for tests/test_verilog_spice.py: a cut-down netlist of the flow's cells, with a decap, a diode and an assign
module padtempadc_ctrl (clk,
    pd,
    chop,
    code);
 input clk;
 input pd;
 output chop;
 output [1:0] code;

 wire net1;
 wire \cycle[1] ;
 wire _0001_;
 wire sum;

 sky130_fd_sc_hd__dfrtp_1 \cycle[1]$_DFF_PP0_  (.D(_0001_),
    .Q(\cycle[1] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _1005_ (.A(pd),
    .Y(net1));
 sky130_fd_sc_hd__ha_1 _1180_ (.A(\cycle[1] ),
    .B(1'b1),
    .SUM(_0001_),
    .COUT());
 sky130_fd_sc_hd__buf_1 output1 (.A(\cycle[1] ),
    .X(chop));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(clk));
 sky130_fd_sc_hd__decap_3 FILLER_0_0 ();
 assign code[1] = net1;
 assign code[0] = 1'b0;
endmodule
