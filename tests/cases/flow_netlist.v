// Written for tests/test_flow.py: a cut-down final netlist with 6 cells, 2 of them flip-flops
module padtempadc_ctrl (clk,
    pd,
    chop);
 input clk;
 input pd;
 output chop;

 wire net1;
 wire \cycle[1] ;
 wire _0001_;

 sky130_fd_sc_hd__dfrtp_1 \cycle[1]$_DFF_PP0_  (.D(_0001_),
    .Q(\cycle[1] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__dfstp_1 \pd_sync[0]$_DFF_PP1_  (.D(1'b0),
    .SET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _1005_ (.A(pd),
    .Y(net1));
 sky130_fd_sc_hd__nand2_1 _1180_ (.A(\cycle[1] ),
    .B(net1),
    .Y(_0001_));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (.A(\cycle[1] ),
    .X(chop));
endmodule
