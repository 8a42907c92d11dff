// padtempadc_ctrl reset test

`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 30517.578125;
  localparam int CONVERSION = 131;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        bs = 1'b0;
  wire  [12:0] sel;
  wire         chop;
  wire         rst_int;
  wire  [10:0] code;
  wire         valid;

  int unknown = 0;
  int samples = 0;
  bit armed = 1'b0;
  int seed = 7;

  padtempadc_ctrl dut (
      .clk    (clk),
      .pd     (pd),
      .bs     (bs),
      .sel    (sel),
      .chop   (chop),
      .rst_int(rst_int),
      .code   (code),
      .valid  (valid)
  );

  // Count unknown output bits at one moment
  task automatic sample(input string when);
    logic [26:0] outputs = {valid, code, rst_int, chop, sel};
    samples++;
    for (int index = 0; index < 27; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d (%b) %s at %0.3f us", index, outputs[index], when,
                 $realtime / 1000.0);
      end
    end
  endtask

  // Run the clock and feed random bits at the falling edge
  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) bs = 1'($unsigned($random(seed)) & 1);

  // Sample every output a quarter cycle after each rising edge, once pd has
  // been high
  always @(posedge clk) if (armed) #(PERIOD / 4) sample("after a clock edge");

  initial begin
    // Raise pd between edges, with every register still unknown
    #(PERIOD * 1.3);
    pd = 1'b1;
    armed = 1'b1;
    #100 sample("100 ns after pd rose");
    $display("reset: pd high, %0d unknown bits so far", unknown);

    // Hold pd over a few edges, then run two conversions
    #(PERIOD * 3);
    pd = 1'b0;
    repeat (2 * CONVERSION + 5) @(posedge clk);
    #(PERIOD / 2);
    $display("reset: %0d samples after release", samples);

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
