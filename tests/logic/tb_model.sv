// Model and control testbench

`timescale 1ns / 1ps

module tb_model;

  localparam realtime PERIOD = 30517.578125;
  localparam int CONVERSION = 131;
  localparam int FIRST_VALID = 3 + 130;  // two synchroniser edges, E0, then E1 to E130

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic [3:0]  trim = 4'd8;
  wire  [10:0] code;
  wire         valid;
  real         temp_c = 27.0;
  real         vdd = 1.8;

  real temps[5] = '{0.0, 20.0, 35.0, 50.0, 70.0};
  int failures = 0;
  int checks = 0;
  int edges = 0;

  padtempadc_model dut (
      .clk   (clk),
      .pd    (pd),
      .trim  (trim),
      .code  (code),
      .valid (valid),
      .temp_c(temp_c),
      .vdd   (vdd)
  );

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) edges++;

  // Count a failed check, and print the first fifty
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 50) $display("FAIL at %t: %s (valid %b code %0d)", $realtime, what, valid, code);
    end
  endtask

  // Flag a code or valid that moves away from a rising edge while pd is low. A gate netlist with
  // unit delays gets a settling window after each edge.
  realtime last_edge = 0;
  realtime settle = 1.0;
  initial if ($value$plusargs("settle=%f", settle)) $display("settling window: %0.1f ns", settle);
  always @(posedge clk) last_edge = $realtime;
  always @(code or valid) begin
    if (!pd && $realtime > last_edge + settle && $realtime > 0) check(1'b0, "code or valid moved between clock edges");
  end

  // Wait for valid, counting rising edges; the code must match the model's mu within the loop's error
  task automatic expect_conversion(input int wanted_edges, input string name, output int result);
    int start = edges;
    int budget = wanted_edges + 5;
    real ideal;
    while (!valid && edges - start < budget) @(posedge clk or valid);
    check(valid === 1'b1, $sformatf("%s: no valid within %0d edges", name, budget));
    check(edges - start == wanted_edges, $sformatf("%s: valid after %0d edges, expected %0d", name, edges - start, wanted_edges));
    #(PERIOD / 4);
    ideal = 2048.0 * dut.mu;
    check(code !== 11'bx && (code - ideal) < 1.0 && (ideal - code) < 1.0,
          $sformatf("%s: code %0d against 2048 mu = %0.2f", name, code, ideal));
    result = code;

    // valid lasts one cycle and the code holds
    @(posedge clk) #(PERIOD / 4);
    check(valid === 1'b0, {name, ": valid lasts exactly one cycle"});
    check(code === 11'(result), {name, ": code holds after valid"});
    $display("conversion %s at %0.1f C, %0.2f V: code %0d, 2048 mu %0.2f", name, temp_c, vdd, result, ideal);
  endtask

  // Release pd 10 ns after a rising edge
  task automatic release_pd();
    @(posedge clk) #10 pd = 1'b0;
  endtask

  initial begin
    int first, second, third, fresh, temp_index;

    // Conversions from a pd release at several temperatures
    for (temp_index = 0; temp_index < 5; temp_index++) begin
      pd = 1'b1;
      temp_c = temps[temp_index];
      #(3 * PERIOD);
      check(code === 11'd0 && valid === 1'b0, "code and valid cleared while pd is high");
      release_pd();
      expect_conversion(FIRST_VALID, $sformatf("first at %0.0f C", temp_c), first);
    end

    // Back-to-back conversions at one temperature give the same code
    pd = 1'b1;
    temp_c = 35.0;
    #(2 * PERIOD);
    release_pd();
    expect_conversion(FIRST_VALID, "first of three", first);
    expect_conversion(CONVERSION - 1, "second of three", second);
    check(second == first, $sformatf("back to back: %0d then %0d at one temperature", first, second));

    // A temperature step between conversions shows in the next code
    temp_c = 60.0;
    expect_conversion(CONVERSION - 1, "third, after a step to 60 C", third);
    check(third > second + 50, $sformatf("a step from 35 to 60 C moved the code from %0d to %0d", second, third));

    // pd rising in the middle of a conversion clears the code and gives no valid
    repeat (60) @(posedge clk);
    #(PERIOD / 3) pd = 1'b1;
    #(settle);
    check(code === 11'd0 && valid === 1'b0, "pd mid-conversion clears the code at once");
    repeat (200) begin
      @(posedge clk);
      check(valid === 1'b0, "no valid while pd is high");
    end

    // A clean restart converts as a fresh release does
    temp_c = 35.0;
    release_pd();
    expect_conversion(FIRST_VALID, "restart at 35 C", fresh);
    check(fresh == first, $sformatf("restart gave %0d, a fresh release %0d", fresh, first));

    // A release 1 us before a rising edge counts the same edges, so it converts a cycle sooner
    pd = 1'b1;
    #(2 * PERIOD);
    @(posedge clk) #(PERIOD - 1000) pd = 1'b0;
    expect_conversion(FIRST_VALID, "release 1 us before an edge", fresh);
    check(fresh == first, $sformatf("late release gave %0d, an early one %0d", fresh, first));

    $display("tb_model: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
