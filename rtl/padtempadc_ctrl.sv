// Conversion control and decimation

module padtempadc_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        bs,
    output logic [12:0] sel,
    output logic        chop,
    output logic        rst_int,
    output logic [10:0] code,
    output logic        valid
);

  localparam logic [7:0] LAST_CYCLE = 8'd130;
  localparam logic [12:0] FIRST_UNIT = 13'd1;

  // round(2048·D/8515) equals (D·2017601 + 2^22 - 2^11) >> 23 for every D from
  // 0 to 8515 (8515 is odd, so no D lies on a tie). 2017601 has the signed
  // digits 2^21 - 2^16 - 2^14 + 2^11 + 2^8 + 2^6 + 1. The terms are summed
  // already divided by 2^11 with their fractions dropped, and then ROUNDING
  // keeps every D exact. Both were found by an exhaustive search, and the
  // adders shrink from 36 to 25 bits.
  localparam logic [24:0] ROUNDING = 25'd2048;
  localparam int SHIFT = 12;

  logic [1:0]  pd_sync;
  logic [7:0]  cycle;
  logic [7:0]  ones;
  logic [13:0] weighted;

  logic        released;
  logic        legal;
  logic [7:0]  ones_next;
  logic [13:0] weighted_next;
  logic [24:0] wide;
  logic [12:0] rounded;
  logic [10:0] code_next;

  // Check the one-hot pointer and the cycle range
  function automatic logic one_hot(input logic [12:0] value);
    logic seen, twice;
    seen = 1'b0;
    twice = 1'b0;
    for (int unit = 0; unit < 13; unit++) begin
      twice = twice | (seen & value[unit]);
      seen = seen | value[unit];
    end
    return seen & ~twice;
  endfunction

  assign released = ~pd_sync[1];
  assign legal = (cycle <= LAST_CYCLE) && one_hot(sel);

  // Cascade of two accumulators
  assign ones_next = ones + {7'd0, bs};
  assign weighted_next = weighted + {6'd0, ones_next};

  // Scale, round and saturate
  assign wide = {11'd0, weighted_next};
  assign rounded = 13'(((wide << 10) - (wide << 5) - (wide << 3) + wide + (wide >> 3)
                        + (wide >> 5) + (wide >> 11) + ROUNDING) >> SHIFT);
  assign code_next = (rounded > 13'd2047) ? 11'd2047 : rounded[10:0];

  // Chop follows + - - + as count[1] xor count[0] with count = cycle - 1,
  // which is bit 1 of cycle itself, so it comes glitch-free from a register.
  // rst_int is a NOR of the cycle bits. At E0 only bit 0 rises, and on the
  // way back to 0 the bits only fall, so it cannot glitch either.
  assign chop = cycle[1];
  assign rst_int = (cycle == 8'd0);

  // Synchronise the release of pd
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};
  end

  // Step the conversion
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      cycle    <= 8'd0;
      sel      <= FIRST_UNIT;
      ones     <= 8'd0;
      weighted <= 14'd0;
      code     <= 11'd0;
      valid    <= 1'b0;
    end else if (!released || !legal || cycle == 8'd0) begin
      // Wait state and reset cycle. Leaving the reset cycle is E0, whose
      // stale bit is dropped, and cycle 1 runs on the first unit.
      cycle    <= (released && legal) ? 8'd1 : 8'd0;
      sel      <= FIRST_UNIT;
      ones     <= 8'd0;
      weighted <= 14'd0;
      valid    <= 1'b0;
    end else if (cycle == LAST_CYCLE) begin
      // Write the code at E130 and start the next reset cycle
      cycle    <= 8'd0;
      sel      <= FIRST_UNIT;
      ones     <= ones_next;
      weighted <= weighted_next;
      code     <= code_next;
      valid    <= 1'b1;
    end else begin
      cycle    <= cycle + 8'd1;
      sel      <= {sel[11:0], sel[12]};
      ones     <= ones_next;
      weighted <= weighted_next;
      valid    <= 1'b0;
    end
  end

endmodule
