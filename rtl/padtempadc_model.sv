// padtempadc real-number model

`timescale 1ns / 1ps

module padtempadc_model (
    input  logic        clk,
    input  logic        pd,
    input  logic [3:0]  trim,
    output logic [10:0] code,
    output logic        valid,
    input  real         temp_c,
    input  real         vdd
);

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
  localparam real KELVIN = 273.15;
  localparam real T35 = 308.15;
  localparam int  UNITS = 13;
  localparam int  SCALARS = 27;
  localparam int  SLOTS = SCALARS + 2 * UNITS;

  // Parameters from the block runs, by the names of the parameter file
  real master_code0_a, master_log_step, ie1_per_master;
  real bias_supply_slope, bias_temp_exponent, bias_resistor_exponent;
  real res_tc1, res_tc2;
  real ie_ratio, ie_ratio_supply, ie_ratio_temp;
  real pnp_n, pnp_eg, pnp_xti, pnp_re, pnp_re_exponent, pnp1_is, pnp2_is;
  real cu_p[UNITS];
  real cu_n[UNITS];
  real cint_p, cint_n;
  real ota1_gain, ota1_offset;
  real int2_gain, comparator_k, comparator_offset;
  real e1_capacitance, e2_capacitance;

  // Sensor and loop state, readable by benches
  real ie1, ie2, veb1, veb2, dveb, mu;
  real e1_residue, e2_residue;
  real x1, x2;
  real high_time;
  realtime rose_at;
  logic bs;

  wire [12:0] sel;
  wire        chop;
  wire        rst_int;

  padtempadc_ctrl control (
      .clk    (clk),
      .pd     (pd),
      .bs     (bs),
      .sel    (sel),
      .chop   (chop),
      .rst_int(rst_int),
      .code   (code),
      .valid  (valid)
  );

  // Names of the parameter file's values, by slot
  function automatic string slot_name(input int slot);
    case (slot)
       0: return "master_code0_a";
       1: return "master_log_step";
       2: return "ie1_per_master";
       3: return "bias_supply_slope";
       4: return "bias_temp_exponent";
       5: return "bias_resistor_exponent";
       6: return "res_tc1";
       7: return "res_tc2";
       8: return "ie_ratio";
       9: return "ie_ratio_supply";
      10: return "ie_ratio_temp";
      11: return "pnp_n";
      12: return "pnp_eg";
      13: return "pnp_xti";
      14: return "pnp_re";
      15: return "pnp_re_exponent";
      16: return "pnp1_is";
      17: return "pnp2_is";
      18: return "cint_p";
      19: return "cint_n";
      20: return "ota1_gain";
      21: return "ota1_offset";
      22: return "int2_gain";
      23: return "comparator_k";
      24: return "comparator_offset";
      25: return "e1_capacitance";
      26: return "e2_capacitance";
      default:
        if (slot >= SCALARS && slot < SCALARS + UNITS) return $sformatf("cu_p%0d", slot - SCALARS);
        else if (slot >= SCALARS + UNITS && slot < SLOTS) return $sformatf("cu_n%0d", slot - SCALARS - UNITS);
        else return "";
    endcase
  endfunction

  function automatic int slot_of(input string name);
    for (int slot = 0; slot < SLOTS; slot++) begin
      if (slot_name(slot) == name) return slot;
    end
    return -1;
  endfunction

  // Read the parameter file named by +model_params. Every value must be given once.
  real values[SLOTS];
  bit  given[SLOTS];

  initial begin : load
    string path, line, name;
    real value;
    int file, count, slot;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count <= 0 || line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
      slot = slot_of(name);
      if (slot < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (given[slot]) $fatal(1, "model: %s is given twice in %s", name, path);
      values[slot] = value;
      given[slot] = 1'b1;
    end
    $fclose(file);
    for (slot = 0; slot < SLOTS; slot++) begin
      if (!given[slot]) $fatal(1, "model: %s lacks %s", path, slot_name(slot));
    end

    master_code0_a = values[0];
    master_log_step = values[1];
    ie1_per_master = values[2];
    bias_supply_slope = values[3];
    bias_temp_exponent = values[4];
    bias_resistor_exponent = values[5];
    res_tc1 = values[6];
    res_tc2 = values[7];
    ie_ratio = values[8];
    ie_ratio_supply = values[9];
    ie_ratio_temp = values[10];
    pnp_n = values[11];
    pnp_eg = values[12];
    pnp_xti = values[13];
    pnp_re = values[14];
    pnp_re_exponent = values[15];
    pnp1_is = values[16];
    pnp2_is = values[17];
    cint_p = values[18];
    cint_n = values[19];
    ota1_gain = values[20];
    ota1_offset = values[21];
    int2_gain = values[22];
    comparator_k = values[23];
    comparator_offset = values[24];
    e1_capacitance = values[25];
    e2_capacitance = values[26];
    for (slot = 0; slot < UNITS; slot++) begin
      cu_p[slot] = values[SCALARS + slot];
      cu_n[slot] = values[SCALARS + UNITS + slot];
    end
    if (e1_capacitance <= 0.0 || e2_capacitance <= 0.0 || cint_p <= 0.0 || cint_n <= 0.0 || ota1_gain <= 0.0)
      $fatal(1, "model: capacitances and ota1_gain in %s must be positive", path);
  end

  // Resistor of the beta multiplier against its value at 35 C
  function automatic real resistor_ratio(input real celsius);
    return 1.0 + res_tc1 * (celsius - 35.0) + res_tc2 * (celsius - 35.0) ** 2;
  endfunction

  // Saturation current of a PNP at temperature
  function automatic real saturation(input real is35, input real kelvin);
    real thermal;
    thermal = BOLTZMANN_OVER_Q * kelvin;
    return is35 * (kelvin / T35) ** (pnp_xti / pnp_n) * $exp((kelvin / T35 - 1.0) * pnp_eg / (pnp_n * thermal));
  endfunction

  // Emitter-base voltage at a bias current, with a series term that grows with temperature
  function automatic real emitter_base(input real current, input real is35, input real kelvin);
    return pnp_n * BOLTZMANN_OVER_Q * kelvin * $ln(current / saturation(is35, kelvin))
           + pnp_re * (kelvin / T35) ** pnp_re_exponent * current;
  endfunction

  // Evaluate the bias and the sensor at the present temperature and supply. The master current is
  // the fit over trim codes at 35 C and 1.8 V. The simulated slope over temperature lacks the
  // resistor's coefficient, which enters through the current's measured power of R.
  task automatic evaluate_sensor;
    real kelvin, master;
    kelvin = temp_c + KELVIN;
    master = master_code0_a * $exp(master_log_step * trim);
    ie1 = ie1_per_master * master * $exp(bias_supply_slope * (vdd - 1.8)) * (kelvin / T35) ** bias_temp_exponent
          * resistor_ratio(temp_c) ** (-bias_resistor_exponent);
    ie2 = ie1 * ie_ratio * (1.0 + ie_ratio_supply * (vdd - 1.8) + ie_ratio_temp * (kelvin - T35));
    veb1 = emitter_base(ie1, pnp1_is, kelvin);
    veb2 = emitter_base(ie2, pnp2_is, kelvin);
    dveb = veb2 - veb1;
    mu = 12.0 * dveb / (12.0 * dveb + veb2);
  endtask

  // Voltage that a charge moved onto an emitter line in one phase leaves at the next sampling
  // instant. The line settles through the emitter's own resistance nVT/IE.
  function automatic real residue(input real charge, input real capacitance, input real current, input real kelvin);
    real tau;
    tau = capacitance * pnp_n * BOLTZMANN_OVER_Q * kelvin / current;
    return charge / capacitance * $exp(-high_time / tau);
  endfunction

  // Index of the one-hot DEM pointer, or -1
  function automatic int pointer(input logic [12:0] value);
    int found;
    found = -1;
    for (int unit = 0; unit < UNITS; unit++) begin
      if (value[unit]) found = (found == -1) ? unit : -2;
    end
    return (found < 0) ? -1 : found;
  endfunction

  // Time the clock's high phase, which is each phase's settling time
  initial high_time = 15258.789e-9;
  always @(posedge clk) rose_at = $realtime;
  always @(negedge clk) if (rose_at > 0) high_time = ($realtime - rose_at) * 1e-9;

  // phic decides on x2 + k x1, then phi2 moves one bus and int2 takes the x1 that it sampled in phi1
  always @(negedge clk or posedge pd) begin : cycle
    int unit, chosen;
    real moved_p, moved_n, top, integration, leak, chopped, packet, kelvin, sampled_dveb, sampled_veb2;

    if (pd) begin
      x1 = 0.0;
      x2 = 0.0;
      bs = 1'b0;
      e1_residue = 0.0;
      e2_residue = 0.0;
    end else begin
      evaluate_sensor();
      kelvin = temp_c + KELVIN;
      if (rst_int) begin
        x1 = 0.0;
        x2 = 0.0;
      end
      bs = (x2 + comparator_k * x1 + comparator_offset) > 0.0;

      if (!rst_int) begin
        chosen = pointer(sel);

        // Charge of the moving bus on each side, with each unit's own capacitance
        sampled_dveb = dveb + e2_residue - e1_residue;
        sampled_veb2 = veb2 + e2_residue;
        moved_p = 0.0;
        moved_n = 0.0;
        top = 0.0;
        for (unit = 0; unit < UNITS; unit++) begin
          top += 0.5 * (cu_p[unit] + cu_n[unit]);
          if (bs && unit == chosen) begin
            moved_p -= cu_p[unit] * sampled_veb2;
            moved_n -= cu_n[unit] * sampled_veb2;
          end else if (!bs && unit != chosen) begin
            moved_p += cu_p[unit] * sampled_dveb;
            moved_n += cu_n[unit] * sampled_dveb;
          end
        end
        packet = moved_p / cint_p + moved_n / cint_n;

        // Finite gain and the offset under the chopper. All 13 top plates reach the summing node
        // in every phi2, so the offset's charge is the same in every cycle and only its sign follows chop.
        integration = 0.5 * (cint_p + cint_n);
        leak = 1.0 / ota1_gain;
        chopped = (chop ? -1.0 : 1.0) * ota1_offset * top / integration;
        x2 = x2 + int2_gain * x1;
        x1 = (x1 * (1.0 + leak) + packet - chopped) / (1.0 + leak + leak * top / integration);

        // A bs = 0 move carries the dVEB charge from e2 to e1, a bs = 1 move takes VEB2's from e2
        if (!bs) begin
          e1_residue = residue(moved_p + moved_n, e1_capacitance, ie1, kelvin);
          e2_residue = -residue(moved_p + moved_n, e2_capacitance, ie2, kelvin);
        end else begin
          e1_residue = 0.0;
          e2_residue = residue(moved_p + moved_n, e2_capacitance, ie2, kelvin);
        end
      end
    end
  end

endmodule
