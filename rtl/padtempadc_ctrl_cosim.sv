// Co-simulation top of padtempadc_ctrl

// in_bits = {bs, pd, clk} and out_bits = {valid, code[10:0], rst_int, chop,
// sel[12:0]}. A d_cosim instance lists each vector from its MSB down, so the
// SPICE line reads [bs pd clk] [valid code10 ... code0 rst_int chop sel12 ... sel0].
module padtempadc_ctrl_cosim (
    input  logic [2:0]  in_bits,
    output logic [26:0] out_bits
);

  logic [12:0] sel;
  logic        chop;
  logic        rst_int;
  logic [10:0] code;
  logic        valid;

  padtempadc_ctrl ctrl (
      .clk    (in_bits[0]),
      .pd     (in_bits[1]),
      .bs     (in_bits[2]),
      .sel    (sel),
      .chop   (chop),
      .rst_int(rst_int),
      .code   (code),
      .valid  (valid)
  );

  assign out_bits = {valid, code, rst_int, chop, sel};

endmodule
