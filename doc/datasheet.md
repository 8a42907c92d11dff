# padtempadc datasheet

padtempadc is a temperature-to-digital macro for SKY130. It converts die
temperature into an 11-bit code with a reference-free second-order incremental
delta-sigma modulator, and the whole macro, logic included, sleeps at a few
nanoamps between conversions. Two substrate PNPs biased at 0.25 uA and 2 uA give ΔVEB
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
| pd | input | CMOS, 0 to VDD | high powers the macro down, logic included, and resets the logic, asynchronous |
| trim[3:0] | input | CMOS, static | bias trim code, set once per part |
| code[10:0] | output | CMOS | last result, held until the next one, low while pd is high |
| valid | output | CMOS | high for one clock cycle when a new code is written |

The logic's inputs are sky130_fd_sc_hd cells of the hardened control block.
code and valid leave it through clamps on VDD, which hold them low while pd is
high and the block is unpowered. `xschem/padtempadc.sym` places the macro in a
schematic with these pins.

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

After pd falls, the logic's supply comes up within about 0.2 us and its reset
is let go 0.8 to 1.6 us after the release. The logic then synchronises the
release in two rising edges of clk and starts the reset cycle at the third. A conversion is the reset cycle and
130 integration cycles (131 cycles, 4.00 ms). In each integration cycle the
comparator's bit is registered, and with Ej the j-th rising edge after the
reset cycle and bj its bit, the filter forms D = Σ (131 − j)·bj for j = 1 to
130. At E130 the code is written as min(2047, round(2048·D/8515)) and valid
rises for one cycle. Conversions then follow back to back, each starting with
its own reset cycle, so the first code after a release arrives 133 rising
edges after the logic's reset is let go (4.03 to 4.06 ms after the release)
and every later one 4.00 ms after the one before.

Read code while valid is high or at any time before the next valid. Take the
last code before you raise pd, because pd clears it at once.

| Quantity | Value |
|---|---|
| Resolution | 11 bits, 0.325 C per LSB at 0 C and 0.333 C at 70 C (slope C1 + 2·C2·code of the fixed transfer in 'Trim and calibration' at its codes of 0 and 70 C; model bench, signoff sim on commit 10c05d1) |
| Code range over 0 to 70 C | about 921 to 1134 at tt, 1.8 V (model bench, signoff sim on commit 10c05d1, the fixed transfer's points) |
| First code after a pd release | 133 rising edges of clk |
| Conversion time | 131 cycles, 4.00 ms |

## Power-down and wake

With pd high the bias, the mirrors, the OTAs, vcm_gen and the phase generator
are off, every switch is held open, and a header switch cuts the supply of the
hardened logic, whose lines are held at their reset levels from VDD. The whole
macro then draws 5.22 nA at ff, 1.98 V, 70 C (2.38 nA at tt and 1.93 nA at ss; sleep bench,
schematic with the drawn cells extracted, with the switch's drain held at VSS,
CI run of commit 22bd9d6). Of that the analog part draws 5.10 nA (pd bench).

After a release the logic's supply reaches 95% of VDD at least 0.78 us
before the logic's reset lets go (row logic_supply_ready), and the bias settles
within 2% before the first integration cycle begins, at most 93.03 us after the
release (wake bench, schematic with the drawn cells extracted, both release
times at every corner, CI run of commit 22bd9d6). Through a conversion's clock edges the logic's supply stays
within 2.85% of VDD (row logic_supply_droop, conv bench).

![Wake at tt](plots/wake_tt.png)

The wake plot is the wake bench's record at tt in the CI run of commit 22bd9d6
(schematic with the drawn cells extracted). rst_int is the latched line at int1, which stays low while pd
cuts phase_gen's clocks and rises when pd is released. vddl is the logic's
switched supply and lrst its reset.

## Trim and calibration

trim[3:0] sets the master bias current in steps of about 5.0% (trim bench,
extracted bias cells, CI run of commit 22bd9d6). The code that brings it nearest 250 nA at 35 C and 1.8 V leaves
at most 2.7% at any supply and 2.7% for mismatch samples (rows bias_trim and
bias_trim_mismatch). The current cannot be read at the pins; the benches pick
the code by that search (6 at tt, 9 at ss and 3 at ff), and a production test
can pick it from the macro's supply current, which follows the master current.

Temperature is read from the code by one fixed transfer with a one-point
offset trim:

1. Hold the part at a known temperature near 35 C and the supply at 1.8 V,
   convert, and take code c35.
2. Store the offset k = c35 − 1028.47, where 1028.47 is the transfer's code
   at 35 C.
3. Read every later code as T = C0 + C1·(code − k) + C2·(code − k)², with
   C0 = −282.5674579 C, C1 = 0.2886639655 C and C2 = 1.9555451e−5 C.

The transfer is fitted to the model's ideal code at the typical corner and
1.8 V over 0 to 70 C, with the bias resistor's temperature coefficient as the
kit states it (`scripts/fit_temperature.py`, which writes
`measure/temperature_fit.py`; the fit's residual is 0.002 C). A trim at
another temperature T0 uses the transfer's code at T0 in place of 1028.47.

![Code against temperature](plots/model_code.png)

![Error after trim](plots/model_error.png)

Both curves are the model bench's tables from the CI run of commit 22bd9d6.

The error after the trim stays within 0.58 C at the three process corners and
within 0.56 C for eight mismatch samples at typical, over 0 to 70 C and
1.62 to 1.98 V (model bench with the extracted sensor and bias, CI run of
commit 22bd9d6). The unrounded code 2048·μ, trimmed by its own offset, stays
within 0.11, 0.39 and 0.41 C at tt, ss and ff. About 0.17 C of it is
the code's own rounding, at each point and at the trim point.

## Power

| Quantity | Value | Source |
|---|---|---|
| Conversion power at tt, 1.8 V, 27 C | 12.41 uW: analog with the always-on cells 12.209, logic output cells 0.0039, logic 0.193 | schematic with the drawn cells extracted, conv bench, CI run of commit 22bd9d6; the logic's part is OpenSTA's estimate |
| Conversion power at tt, 1.8 V, 37 C | 12.75 uW | the same bench by `signoff sim` at 37 C on commit d7a92ed, before the front end was drawn; not run again |
| Conversion power at ff, 1.98 V, 70 C | 16.11 uW | conv bench, CI run of commit 22bd9d6 |
| Whole macro with pd high, switch's drain at VSS | tt 2.38 nA, ss 1.93 nA, ff 5.22 nA (tt at 37 C: 2.42 nA) | schematic with the drawn cells extracted, sleep bench, CI run of commit 22bd9d6 (37 C by `signoff sim` on commit d7a92ed) |
| Analog part alone with pd high, ff, 1.98 V, 70 C | 5.10 nA | pd bench, CI run of commit 22bd9d6 |
| Logic switch's leakage with its drain at VSS | tt 0.015 nA, ss 0.005 nA, ff 0.046 nA | sleep bench, CI run of commit 22bd9d6 |
| Hardened logic's own leakage at ff, 1.98 V, 70 C, pd high | 35.8 nA on VDD without the switch, 0.090 nA behind it | routed netlist on the kit's cell SPICE, `make logic-leakage`, run on the hardened logic and switch of commit d7a92ed |
| Hardened logic's leakage by OpenSTA | 7.23 uW, 3.71 uA at 1.95 V | ff_100C_1v95 Liberty, flow bench; the Liberty is at 100 C, beyond the macro's range |

The average supply current at one reading every T is
I = I_conv·t_on/T + I_sleep·(1 − t_on/T), where t_on = 4.06 ms runs from the
pd release to valid and the system raises pd right after it:

| Corner | One reading a second | One reading a minute |
|---|---|---|
| tt, 1.8 V, 37 C | 31.2 nA | 2.90 nA |
| ff, 1.98 V, 70 C | 38.2 nA | 5.77 nA |

Both come from the conversion power and the sleep current above.

## Results

<!-- results table: generated by scripts/datasheet_table.py, do not edit by hand -->

Figures from the run of .ci/run on a clean clone of commit 22bd9d6. The last column is signoff's own verdict, which names the source.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Transistor conversion against the ratio of its own sensor voltages, typical | at most 2 LSB | 0.719 LSB | tt_1v80_27C |  | met on the schematic |
| Transistor conversion against the ratio of its own sensor voltages | at most 3 LSB | 0.719 LSB | tt_1v80_27C | 0.009 to 0.719 | met on the schematic |
| Transistor conversion (extracted first integrator) against the model's code | at most 3 LSB | 1 LSB | tt_1v80_27C | 0 to 1 | met on the schematic |
| Model: temperature error after a one-point code-offset trim at 35 C | at most 2 C | 0.5841 C | ss_1v62_0C | 0.4663 to 0.5841 | met on the schematic |
| Model: temperature error after trim, mismatch samples | at most 2 C | 0.5584 C | tt_1v80_27C sample 3 | 0.3289 to 0.5584 | met on the schematic |
| Schematic: master bias current with its best trim code, from nominal | at most 4 % | 2.6902 % | ff_1v98_70C temp=35 vdd=1.98 | 0.189 to 2.6902 | met |
| Schematic: master bias current with its best trim code, mismatch samples | at most 4 % | 2.6293 % | ss_1v62_0C temp=35 vdd=1.62 sample 5 | 0.141 to 2.6293 | met |
| Schematic: conversion power, logic included | at most 20 uW | 12.406 uW | tt_1v80_27C |  | met on the schematic |
| Schematic: analog power-down current | at most 100 nA | 5.1027 nA | ff_1v98_70C |  | met on the schematic |
| Schematic: pd release to bias within 2% and first conversion begun | at most 100 us | 93.03 us | ss_1v62_0C | 91.795 to 93.03 | met on the schematic |
| Extracted: ota1 phase margin into its switched-capacitor load | at least 55 deg | 74.44 deg | ff_1v98_70C | 74.44 to 77.07 | met on the schematic |
| ota1 common-mode loop phase margin | at least 45 deg | 82.17 deg | ss_1v62_0C | 82.17 to 83.51 | met on the schematic |
| ota2 phase margin into its switched-capacitor load | at least 55 deg | 79.57 deg | ff_1v98_70C | 79.57 to 81.54 | met on the schematic |
| ota2 common-mode loop phase margin | at least 45 deg | 71.28 deg | ss_1v62_0C | 71.28 to 73.4 | met on the schematic |
| Master bias current after a supply ramp from 0 V | at least 125 nA | 209.98 nA | ss_1v62_0C | 209.98 to 358.15 | met |
| Failures of the self-checking logic bench around the model | at most 0 | 0 | tt_1v80_27C |  | met |
| Outputs unknown after reset | at most 0 | 0 | tt_1v80_27C |  | met |
| Routing and DRC violations of the hardened logic | at most 0 | 0 | tt_1v80_27C |  | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 95.785 ns | tt_1v80_27C |  | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1241 ns | tt_1v80_27C |  | met |
| Model: temperature error after trim, stretch | at most 1 C | 0.5841 C | ss_1v62_0C | 0.4663 to 0.5841 | met on the schematic (stretch) |
| Thermal and flicker noise of a conversion, an estimate from .noise | at most 0.05 C | 0.06628 C | ff_1v98_70C | 0.05944 to 0.06628 | missed on the schematic (stretch) |
| Schematic, with the drawn cells extracted: ota1 DC gain in its switched-capacitor load, the least of hold and integration | at least 75 dB | 84.04 dB | ss_1v62_0C | 84.04 to 86.57 | met on the schematic |
| Schematic, with the drawn cells extracted: ramp-weighted charge of int1 with a mismatch sample against the matched run | at most 1 LSB | 0.2658 LSB | tt_1v80_27C sample 1 | 0.1728 to 0.2658 | met on the schematic |
| Schematic, with the drawn cells extracted: sel, chop and rst change only after phi2d falls and well before phi1 falls | at least 20 ns | 67.19 ns | ff_1v98_70C | 67.19 to 138.09 | met on the schematic |
| Schematic, with the drawn cells extracted: changes of bs outside phic, of the held decision and of sel, chop and rst outside their latch windows, in the conversion run | at most 0 | 0 | tt_1v80_27C |  | met on the schematic |
| Schematic, with the drawn cells extracted: the same count over both wake runs, from each pd release | at most 0 | 0 | tt_1v80_27C |  | met on the schematic |
| Schematic, with the drawn cells extracted: largest difference of int1's summing nodes in phi2, within ota1's input range | at most 140 mV | 101.38 mV | ss_1v62_0C | 86.88 to 101.38 | met on the schematic |
| Schematic: highest level that the sample and move lines of one int1 bus reach together, bs held between the rails | at most 0.2 V | 0.0103 V | ff_1v98_70C | 0.0037 to 0.0103 | met on the schematic |
| Extracted bias_core, bias_dist and pnp_pair: largest step of the master current between neighbouring trim codes, searched at 1.8 V and 35 C | at most 8 % | 4.972 % | ff_1v98_70C temp=35 vdd=1.62 | 4.966 to 4.972 | met |
| Extracted bias_core, bias_dist and pnp_pair: 1 where the master current rises or falls with the trim code throughout | at least 1 | 1 | tt_1v80_27C temp=35 vdd=1.62 |  | met |
| Extracted bias_core, bias_dist and pnp_pair: least VSD over VDsat of the reference's current sources, each output loaded by its block's input stack | at least 0 mV | 65 mV | ff_1v98_70C | 65 to 89.9 | met |
| Schematic, with the drawn cells extracted: whole macro with pd high, the analog part, the logic's switch with its drain held at VSS, the output holds and the reset hold | at most 100 nA | 5.2187 nA | ff_1v98_70C | 1.9275 to 5.2187 | met on the schematic |
| Schematic, with the drawn cells extracted: largest dip of the logic's switched supply below VDD through a conversion's clock edges | at most 5 % | 2.848 % | ff_1v98_70C | 2.396 to 2.848 | met on the schematic |
| Schematic, with the drawn cells extracted: time from the logic's supply reaching 95% of VDD to the release of the logic's reset, the least of both wake runs | at least 0 us | 0.7768 us | ff_1v98_70C | 0.7768 to 1.3956 | met on the schematic |

<!-- end of results table -->

"Schematic" means a transistor run of the xschem schematics with the kit's
models, junction areas and estimated wire loads; in benches that hold a
drawn cell (ota1, cmfb1, cap_array1, pnp_pair, bias_dist, bias_core and the
comparator) that cell is its extracted layout (capacitance only). "Model" means the real-number model with parameters from block runs at
the same corner; signoff writes "met on the schematic" for the model rows too,
because those block runs are schematic. The logic and flow rows run once, with
no analog corner, and are filed under tt_1v80_27C. The noise row is an estimate from .noise, because ngspice has
no periodic noise analysis.

![Transistor conversion at tt](plots/conversion_tt.png)

The first conversion after a pd release at tt, from the conv bench's record in
the CI run of commit 22bd9d6 (code 1003).

## Views

| View | Status | Where |
|---|---|---|
| Schematic | every block, xschem leaf cells and SPICE levels above them | `xschem/`, `spice/` |
| Symbol | the whole macro with its pins | `xschem/padtempadc.sym` |
| Layout, first integrator core | ota1, cmfb1 and cap_array1 drawn, DRC and LVS clean, extracted with capacitance | `layout/` (`make layout`) |
| Layout, sensing front end and comparator | pnp_pair (cross-quad in a ring of dummies), bias_dist (1:8 units in one column with dummies), bias_core (matched pair and mirror, five resistor meanders of unit strips) and the comparator (mirror-symmetric), drawn, DRC and LVS clean, extracted with capacitance; the macro's runs take the front end's extraction with each transistor's fingers merged (`scripts/merge_fingers.py`) | `layout/` (`make layout`) |
| Real-number model | SystemVerilog, runs in Icarus and Verilator | `rtl/padtempadc_model.sv` |
| Control logic | SystemVerilog RTL and its sky130_fd_sc_hd netlist, hardened by the OpenROAD flow | `rtl/padtempadc_ctrl.sv`, `flow/` (`make flow`) |
| Logic supply switch and output holds | logic_switch and logic_hold, xschem leaf cells | `xschem/` |
| Layout of the other blocks (vcm_gen, phase_gen, sw_int1, int2, logic_switch, logic_hold) and of the whole macro | not drawn yet | |
| Abstract (LEF) and timing (Liberty) views of the macro | not made yet | |
| SPICE view of the whole macro | `spice/padtempadc.spice`, which takes the logic as the subcircuit padtempadc_logic; the benches co-simulate it through d_cosim | `spice/` |

The drawn cells, the first integrator's core and then the front end and the
comparator:

![ota1](plots/ota1_layout.png)
![cmfb1](plots/cmfb1_layout.png)
![cap_array1](plots/cap_array1_layout.png)
![pnp_pair](plots/pnp_pair_layout.png)
![bias_dist](plots/bias_dist_layout.png)
![bias_core](plots/bias_core_layout.png)
![comparator](plots/comparator_layout.png)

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
