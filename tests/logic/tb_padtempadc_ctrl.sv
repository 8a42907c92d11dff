// padtempadc_ctrl testbench

`timescale 1ns / 1ps

module tb_padtempadc_ctrl;

  localparam realtime PERIOD = 30517.578125;
  localparam int CYCLES = 130;
  localparam int CONVERSION = CYCLES + 1;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic        bs = 1'b0;
  wire  [12:0] sel;
  wire         chop;
  wire         rst_int;
  wire  [10:0] code;
  wire         valid;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  realtime last_edge = 0;
  logic [10:0] held_code = 11'd0;
  int seed = 20261222;
  bit scattering = 1'b0;
  int recovered = 0;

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

  // Run the 32.768 kHz clock
  always #(PERIOD / 2) clk = ~clk;

  // Count the rising edges
  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
  end

  // Flag outputs that move away from a rising edge of clk or of pd. A gate
  // netlist with unit delays gets a settling window after each edge.
  realtime settle = 0;
  initial if ($value$plusargs("settle=%f", settle)) $display("settling window: %0.1f ns", settle);

  always @(sel or chop or rst_int or valid or code) begin
    if (!pd && !scattering && $realtime > last_edge + settle && $realtime > 0) begin
      check(1'b0, "an output changed between clock edges");
    end
  end

  // Expected results of a bit pattern
  function automatic int weighted_sum(input logic [CYCLES:0] bits);
    int sum = 0;
    for (int j = 1; j <= CYCLES; j++) sum += (CYCLES + 1 - j) * bits[j];
    return sum;
  endfunction

  function automatic int expected_code(input int sum);
    int rounded = (4096 * sum + 8515) / 17030;
    return rounded > 2047 ? 2047 : rounded;
  endfunction

  function automatic logic [12:0] unit_of(input int cycle);
    return 13'd1 << ((cycle - 1) % 13);
  endfunction

  function automatic logic chop_of(input int cycle);
    int count = cycle - 1;
    return count[1] ^ count[0];
  endfunction

  // Count a failed check, and print the first hundred
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 100)
        $display("FAIL at %t: %s (sel %h chop %b rst_int %b valid %b code %0d)", $realtime, what, sel,
                 chop, rst_int, valid, code);
      if (failures == 100) $display("further failures are counted, not printed");
    end
  endtask

  // Check the outputs of integration cycle j
  task automatic check_cycle(input int cycle, input string name);
    check(rst_int === 1'b0, $sformatf("%s: rst_int low in cycle %0d", name, cycle));
    check(sel === unit_of(cycle), $sformatf("%s: pointer in cycle %0d", name, cycle));
    check(chop === chop_of(cycle), $sformatf("%s: chop in cycle %0d", name, cycle));
    check(valid === 1'b0, $sformatf("%s: valid low in cycle %0d", name, cycle));
    check(code === held_code, $sformatf("%s: code held in cycle %0d", name, cycle));
  endtask

  // Check the reset cycle, with valid high after a conversion
  task automatic check_reset_cycle(input logic valid_expected, input string name);
    check(rst_int === 1'b1, {name, ": rst_int high in the reset cycle"});
    check(sel === 13'd1, {name, ": pointer at unit 0 in the reset cycle"});
    check(chop === 1'b0, {name, ": chop low in the reset cycle"});
    check(valid === valid_expected, {name, ": valid in the reset cycle"});
  endtask

  // Run one conversion from its reset cycle. bits[0] is the stale bit that
  // E0 registers, and bits[j] the bit that Ej registers. bs moves at the
  // falling edge, half a cycle before the edge that registers it.
  task automatic convert(input logic [CYCLES:0] bits, input string name, input bit quiet = 0);
    int sum = weighted_sum(bits);
    int wanted = expected_code(sum);
    for (int k = 0; k <= CYCLES; k++) begin
      @(negedge clk) bs = bits[k];
      @(posedge clk) #(PERIOD / 4);
      if (k < CYCLES) check_cycle(k + 1, name);
    end
    check_reset_cycle(1'b1, name);
`ifndef NETLIST
    check(int'(dut.weighted) == sum, $sformatf("%s: D %0d, expected %0d", name, dut.weighted, sum));
`endif
    check(code === 11'(wanted), $sformatf("%s: code %0d, expected %0d for D %0d", name, code, wanted, sum));
    held_code = code;
    if (!quiet) $display("conversion %s: D %0d code %0d", name, sum, code);
  endtask

  // Release pd at an offset from a rising edge and check that rst_int falls
  // at the third rising edge
  task automatic release_pd(input realtime offset, input string name);
    if (offset >= 0) begin
      @(posedge clk) #(offset) pd = 1'b0;
    end else begin
      @(posedge clk) #(PERIOD + offset) pd = 1'b0;
    end
    held_code = 11'd0;
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      @(posedge clk) #(PERIOD / 4);
      check_reset_cycle(1'b0, $sformatf("%s, edge %0d after release", name, edge_count));
      check(code === 11'd0, {name, ": code cleared while waiting"});
    end
    $display("release %s: waiting as expected", name);
  endtask

  // Check the power-down state, which pd reaches without a clock edge
  task automatic check_power_down(input string name);
    check(rst_int === 1'b1 && sel === 13'd1 && chop === 1'b0, {name, ": reset outputs while pd is high"});
    check(code === 11'd0 && valid === 1'b0, {name, ": code and valid cleared while pd is high"});
  endtask

  // Bits of a first-order modulator at density mu
  function automatic logic [CYCLES:0] modulated(input real mu, input logic stale);
    logic [CYCLES:0] bits;
    real state = 0.5;
    bits[0] = stale;
    for (int j = 1; j <= CYCLES; j++) begin
      state += mu;
      bits[j] = state >= 1.0;
      if (bits[j]) state -= 1.0;
    end
    return bits;
  endfunction

  function automatic logic [CYCLES:0] random_bits();
    logic [CYCLES:0] bits;
    for (int j = 0; j <= CYCLES; j++) bits[j] = 1'($unsigned($random(seed)) & 1);
    return bits;
  endfunction

  // Greedy bits for any D from 0 to 8515, heaviest weight first
  function automatic logic [CYCLES:0] bits_for(input int sum, input logic stale);
    logic [CYCLES:0] bits;
    int rest = sum;
    bits[0] = stale;
    for (int j = 1; j <= CYCLES; j++) begin
      bits[j] = rest >= CYCLES + 1 - j;
      if (bits[j]) rest -= CYCLES + 1 - j;
    end
    return bits;
  endfunction

`ifndef NETLIST
  // Random start with pd low: a full, correct conversion must end within
  // two conversion times, and the next one must be correct too
  task automatic random_start(output bit found);
    logic [CYCLES:0] bits;
    logic [12:0] unit;
    int start = edges;
    int first_edge = -1;
    int cycle = -1;
    logic fed[0:3*CONVERSION];
    logic seen_reset = 1'b0;
    found = 0;

    // Scatter the registers between two edges
    @(negedge clk);
    scattering = 1'b1;
    unit = 13'($unsigned($random(seed)));
    if ($unsigned($random(seed)) % 3 == 0) unit = 13'd1 << ($unsigned($random(seed)) % 13);
    dut.pd_sync = 2'($unsigned($random(seed)));
    dut.cycle = ($unsigned($random(seed)) % 2) ? 8'($unsigned($random(seed))) : 8'($unsigned($random(seed)) % 131);
    dut.sel = unit;
    dut.ones = 8'($unsigned($random(seed)));
    dut.weighted = 14'($unsigned($random(seed)));
    dut.code = 11'($unsigned($random(seed)));
    dut.valid = 1'($unsigned($random(seed)));
    #1 scattering = 1'b0;

    // Track candidate conversions edge by edge
    for (int n = 1; n <= 2 * CONVERSION && !found; n++) begin
      logic bit_value = 1'($unsigned($random(seed)) & 1);
      fed[n] = bit_value;
      @(negedge clk) bs = bit_value;
      @(posedge clk) #(PERIOD / 4);
      if (rst_int === 1'b1) begin
        seen_reset = (sel === 13'd1 && chop === 1'b0);
        if (cycle == CYCLES && valid === 1'b1) begin
          int sum = 0;
          for (int j = 1; j <= CYCLES; j++) sum += (CYCLES + 1 - j) * fed[first_edge + j];
          found = code === 11'(expected_code(sum));
        end
        cycle = -1;
      end else if (cycle < 0 && seen_reset) begin
        first_edge = n;
        cycle = 1;
        if (!(sel === unit_of(1) && chop === 1'b0 && valid === 1'b0)) cycle = -2;
        seen_reset = 1'b0;
      end else if (cycle > 0 && cycle < CYCLES) begin
        cycle++;
        if (!(sel === unit_of(cycle) && chop === chop_of(cycle) && valid === 1'b0)) cycle = -2;
        seen_reset = 1'b0;
      end else begin
        cycle = -2;
        seen_reset = 1'b0;
      end
    end
    check(found, $sformatf("random start: a full conversion within %0d edges", 2 * CONVERSION));
    if (found) begin
      held_code = code;
      bits = random_bits();
      convert(bits, "after random start", 1);
    end
  endtask
`endif

  initial begin
    logic [CYCLES:0] bits;
    bit found;
    real mu;

    $timeformat(-6, 3, " us", 0);

    // Power-down from the start
    #(PERIOD * 2.3);
    check_power_down("initial power-down");

    // Release 1 us before an edge, then back-to-back conversions
    $display("test: release 1 us before a rising edge");
    release_pd(-1000.0, "1 us before an edge");
    $display("test: known bit sequences");
    convert({130'd0, 1'b1}, "zeros, stale 1");
    convert({{130{1'b1}}, 1'b0}, "ones, stale 0");
    convert({{65{2'b10}}, 1'b1}, "alternating, stale 1");
    convert({{65{2'b01}}, 1'b0}, "alternating, stale 0");
    convert({129'd0, 1'b1, 1'b0}, "one in cycle 1");
    convert({1'b1, 129'd0, 1'b1}, "one in cycle 130, stale 1");
    convert({{129{1'b1}}, 1'b0, 1'b1}, "ones but cycle 1, stale 1");
    for (int step = 0; step < 3; step++) begin
      mu = 0.44 + 0.05 * step;
      convert(modulated(mu, 1'b0), $sformatf("mu %0.2f, stale 0", mu));
      convert(modulated(mu, 1'b1), $sformatf("mu %0.2f, stale 1", mu));
    end
    for (int trial = 0; trial < 8; trial++) begin
      bits = random_bits();
      convert(bits, $sformatf("random %0d, stale %b", trial, bits[0]));
    end

    // pd in mid-conversion, then a release 10 ns after an edge
    $display("test: pd high in mid-conversion");
    repeat (60) @(posedge clk);
    #(PERIOD / 3) pd = 1'b1;
    #(settle + 1) check_power_down("pd in mid-conversion");
    repeat (3) @(posedge clk);
    #(settle + 1) check_power_down("pd held over clock edges");
    $display("test: release 10 ns after a rising edge");
    release_pd(10.0, "10 ns after an edge");
    convert(modulated(0.49, 1'b1), "first after restart, stale 1");
    convert(modulated(0.51, 1'b0), "second after restart, stale 0");

    // Every D against the exact rounding. A quick run takes both ends and
    // every 97th D between them.
    $display("test: every D from 0 to 8515");
    for (int sum = 0; sum <= 8515; sum += ($test$plusargs("quick") && sum > 20 && sum < 8490) ? 97 : 1) begin
      convert(bits_for(sum, 1'(sum)), $sformatf("D %0d", sum), 1);
      if (sum % 1000 == 0) $display("exhaustive: D %0d done, %0d failures so far", sum, failures);
    end

`ifndef NETLIST
    // Random register states with pd low
    $display("test: random starts with pd low");
    for (int trial = 0; trial < 60; trial++) begin
      random_start(found);
      recovered += found;
    end
    $display("random starts: %0d of 60 recovered", recovered);
`endif

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
