# padtempadc datasheet

padtempadc is a temperature-to-digital macro for SKY130. It converts die
temperature into an 11-bit code with a reference-free second-order incremental
delta-sigma modulator, and it sleeps at a few nanoamps of analog current
between conversions. Two substrate PNPs biased at 0.25 uA and 2 uA give ΔVEB
and VEB2, and the modulator balances 12·ΔVEB against VEB2, so the bitstream
density is μ = 12ΔVEB/(12ΔVEB+VEB2) and the code is 2048·μ. No voltage
reference is generated. A trimmed beta-multiplier sets the bias, the first
integrator is chopped and rotates its 13 unit capacitors (DEM), and one
SystemVerilog block counts, decimates and controls the conversion.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground and substrate |
| clk | input | CMOS, 0 to VDD | 32.768 kHz conversion clock |
| pd | input | CMOS, 0 to VDD | high powers the macro down and resets the logic, asynchronous |
| trim[3:0] | input | CMOS, static | bias trim code, set once per part |
| code[10:0] | output | CMOS | last result, held until the next one, cleared while pd is high |
| valid | output | CMOS | high for one clock cycle when a new code is written |

The logic inputs and outputs are sky130_fd_sc_hd cells of the hardened control
block. `xschem/padtempadc.sym` places the macro in a schematic with these pins.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Die temperature | 0 to 70 C |
| Clock | 32.768 kHz, 50% duty cycle |

pd must be high while VDD ramps. The logic then starts from its reset state;
an illegal state that it might power up in returns to the wait state, but only
a conversion begun after a pd release is a full one.

## Conversion

After pd falls, the logic synchronises the release in two rising edges of clk
and starts the reset cycle at the third. A conversion is the reset cycle and
130 integration cycles (131 cycles, 4.00 ms). In each integration cycle the
comparator's bit is registered, and with Ej the j-th rising edge after the
reset cycle and bj its bit, the filter forms D = Σ (131 − j)·bj for j = 1 to
130. At E130 the code is written as min(2047, round(2048·D/8515)) and valid
rises for one cycle. Conversions then follow back to back, each starting with
its own reset cycle, so the first code after a release arrives 133 rising
edges after it (from 4.06 to 4.09 ms) and every later one 4.00 ms after the
one before.

Read code while valid is high or at any time before the next valid. Take the
last code before you raise pd, because pd clears it at once.

| Quantity | Value |
|---|---|
| Resolution | 11 bits, about 0.29 C per LSB at 0 C and 0.34 C at 70 C |
| Code range over 0 to 70 C | about 910 to 1117 at tt, 1.8 V (model) |
| First code after a pd release | 133 rising edges of clk |
| Conversion time | 131 cycles, 4.00 ms |

## Power-down and wake

With pd high the bias, the mirrors, the OTAs, vcm_gen and the phase generator
are off, and every switch is held open. The analog supply then draws 5.07 nA
at ff, 1.98 V, 70 C (schematic with the int1 core extracted, pd bench). The
hardened logic stays powered and leaks beside it (see Power). After a release
the bias settles within 2% before the first integration cycle begins, at most
92.0 us after the release (wake bench, schematic, both release times at every
corner).

![Wake at tt](plots/wake_tt.png)

## Trim and calibration

trim[3:0] sets the master bias current in steps of about 5.2% (trim bench,
schematic). The code that brings it nearest 250 nA at 35 C and 1.8 V leaves
at most 2.2% at any supply and 3.3% for mismatch samples (rows bias_trim and
bias_trim_mismatch). The current cannot be read at the pins; the benches pick
the code by that search (8 at tt, 11 at ss and 5 at ff), and a production test
can pick it from the macro's supply current, which follows the master current.

Temperature is read from the code by one fixed transfer with a one-point
offset trim:

1. Hold the part at a known temperature near 35 C and the supply at 1.8 V,
   convert, and take code c35.
2. Store the offset k = c35 − 1014.49, where 1014.49 is the transfer's code
   at 35 C.
3. Read every later code as T = C0 + C1·(code − k) + C2·(code − k)², with
   C0 = −282.0778 C, C1 = 0.287715 C and C2 = 2.44782e−5 C.

The transfer is fitted to the model's ideal code at the typical corner and
1.8 V over 0 to 70 C, with the bias resistor's temperature coefficient as the
kit states it (`scripts/fit_temperature.py`, which writes
`measure/temperature_fit.py`; the fit's residual is 0.001 C). A trim at
another temperature T0 uses the transfer's code at T0 in place of 1014.49.

![Code against temperature](plots/model_code.png)

![Error after trim](plots/model_error.png)

The error after the trim stays within 0.54 C at the three process corners and
within 0.67 C for eight mismatch samples at typical, over 0 to 70 C and
1.62 to 1.98 V (model, signoff sim of the model bench at each corner and with
the eight samples). About 0.17 C of it is the code's own rounding, at each
point and at the trim point.

## Power

| Quantity | Value | Source |
|---|---|---|
| Conversion power at tt, 1.8 V, 27 C | 12.47 uW: analog 12.27, logic output cells 0.0017, logic 0.190 | schematic with the int1 core extracted, conv bench; the logic's part is OpenSTA's estimate |
| Analog power-down current at ff, 1.98 V, 70 C | 5.07 nA | schematic with the int1 core extracted, pd bench |
| Hardened logic's leakage with pd high, fast corner | 7.23 uW, 3.71 uA at 1.95 V | OpenSTA on the routed netlist with its extracted parasitics, ff_100C_1v95 Liberty (flow bench); an upper bound, because the kit's fast Liberty is at 100 C |

Note that the logic leaks far more than the analog part sleeps. Gating the
logic's supply is a later mode.

## Results

<!-- results table: generated by scripts/datasheet_table.py, do not edit by hand -->
<!-- end of results table -->

"Schematic" means a transistor run of the xschem schematics with the kit's
models, junction areas and estimated wire loads; in benches that hold ota1,
cmfb1 and cap_array1 these three are their extracted layouts (capacitance
only). "Model" means the real-number model with parameters from block runs at
the same corner. The noise row is an estimate from .noise, because ngspice has
no periodic noise analysis.

![Transistor conversion at tt](plots/conversion_tt.png)

## Views

| View | Status | Where |
|---|---|---|
| Schematic | every block, xschem leaf cells and SPICE levels above them | `xschem/`, `spice/` |
| Symbol | the whole macro with its pins | `xschem/padtempadc.sym` |
| Layout, first integrator core | ota1, cmfb1 and cap_array1 drawn, DRC and LVS clean, extracted with capacitance | `layout/` (`make layout`) |
| Real-number model | SystemVerilog, runs in Icarus and Verilator | `rtl/padtempadc_model.sv` |
| Control logic | SystemVerilog RTL and its sky130_fd_sc_hd netlist, hardened by the OpenROAD flow | `rtl/padtempadc_ctrl.sv`, `flow/` (`make flow`) |
| Layout of the other blocks and of the whole macro | not drawn yet | |
| Abstract (LEF) and timing (Liberty) views of the macro | not made yet | |
| SPICE view of the whole macro with its logic | not made; the logic is co-simulated through d_cosim in the benches | |

The layout of the first integrator's core:

![ota1](plots/ota1_layout.png)
![cmfb1](plots/cmfb1_layout.png)
![cap_array1](plots/cap_array1_layout.png)

## Model

`rtl/padtempadc_model.sv` has the macro's pins and two real inputs, temp_c
(die temperature in C) and vdd (supply in V). It instantiates padtempadc_ctrl,
so it shares its control and decimation with the transistors. Its parameters
are read at time 0 from the file that `+model_params=FILE` names. The model
bench (`benches/model.py`) writes that file from transistor block runs at a
corner: the trim search, the sensor over 0 to 70 C and 1.62 to 1.98 V, the
master current's power of the resistor, the array's unit capacitances, ota1's
gain and offset and the emitter lines' capacitance. Each run gives a part of
its own; with a mismatch sample it gives that sample's units, PNPs and offset.

Compile it with either simulator:

```
iverilog -g2012 -o model.vvp TOP.sv rtl/padtempadc_model.sv rtl/padtempadc_ctrl.sv
verilator --binary --timing --top-module TOP TOP.sv rtl/padtempadc_model.sv rtl/padtempadc_ctrl.sv
```

The model is compared with a transistor conversion at every corner (row
agreement), with the resistor's coefficient as ngspice simulates it, because
ngspice drops the kit's coefficient of res_xhigh_po.
