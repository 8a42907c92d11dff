// Model conversions over a list of points

`timescale 1ns / 1ps

module model_sweep;

  localparam realtime PERIOD = 30517.578125;
  localparam int TIMEOUT_CYCLES = 140;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic [3:0]  trim = 4'd8;
  wire  [10:0] code;
  wire         valid;
  real         temp_c = 27.0;
  real         vdd = 1.8;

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

  // Convert once at each "temperature supply" line of +points, from a pd release
  initial begin : sweep
    string path, line;
    int file, count, trim_code, waited;
    real point_temp, point_vdd, peak;

    if (!$value$plusargs("points=%s", path)) $fatal(1, "model_sweep: no +points=FILE");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "model_sweep: no +trim=CODE");
    trim = trim_code[3:0];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_sweep: cannot open %s", path);

    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count <= 0 || line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%f %f", point_temp, point_vdd) != 2) $fatal(1, "model_sweep: unreadable point %s", line);

      // Power down, set the point, and release pd just after a rising edge
      pd = 1'b1;
      temp_c = point_temp;
      vdd = point_vdd;
      @(posedge clk);
      #10 pd = 1'b0;

      // Wait for the first conversion, and track x1's largest swing
      waited = 0;
      peak = 0.0;
      while (!valid && waited < 2 * TIMEOUT_CYCLES) begin
        @(clk);
        waited++;
        if (dut.x1 > peak) peak = dut.x1;
        if (-dut.x1 > peak) peak = -dut.x1;
      end
      if (!valid) $fatal(1, "model_sweep: no valid within %0d cycles at %g C, %g V", TIMEOUT_CYCLES, point_temp, point_vdd);
      #1;
      $display("point %0.3f %0.4f code %0d weighted %0d mu %0.9f dveb %0.9e veb2 %0.9e ie1 %0.6e ie2 %0.6e x1_peak %0.5f",
               point_temp, point_vdd, code, dut.control.weighted, dut.mu, dut.dveb, dut.veb2, dut.ie1, dut.ie2, peak);
    end
    $fclose(file);
    $display("model_sweep: done");
    $finish;
  end

endmodule
