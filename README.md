# padtempadc

padtempadc is a temperature-to-digital macro for a SKY130 wearable patch SoC. It
converts die temperature into an 11-bit code with a reference-free second-order
incremental delta-sigma modulator. Two substrate PNPs biased at 0.25 uA and 2 uA
give ΔVEB and VEB2, and the first integrator takes 12·ΔVEB when the bitstream is 0
and −VEB2 when it is 1, on 13 unit capacitors per side with a rotating DEM pointer.
The code is 2048·μ with μ = 12ΔVEB/(12ΔVEB+VEB2), about 0.33 C per LSB. A conversion
is one reset cycle and 130 cycles of a 32.768 kHz clock (4.0 ms), and a single pd
pin powers the macro down. The first integrator is chopped around ota1. While pd
is high a header switch also cuts the logic's supply, so the whole macro sleeps
at a few nanoamps.

```
   trim[3:0]   pd                                           clk
       |        |                                            |
 +-----v--------v------+   IE1 0.25u  +----------+     +-----v-----+
 | bias_core bias_dist |------------->| pnp_pair |     | phase_gen |--> phases, held bs, bus lines,
 | beta multiplier,    |   IE2 2u     |  e1  e2  |     |           |    latched sel, chop, rst
 | start-up, trim      |------------->|          |     +-----------+
 +---------+-----------+              +--+----+--+
           | ibias, vcm_gen              |    |
           v                             v    v
 +--------------------------------+    +-------------------+    +------------+
 | int1: sw_int1 + cap_array1 +   | x1 | int2: int2_sc +   | x2 | comparator |--> bs
 |   ota1 + cmfb1 (chopped, DEM)  |--->|   ota2 + cmfb2    |--->| StrongARM  |
 +--------------------------------+    +-------------------+    +------------+
        ^ sel[12:0] chop rst_int                                        |
 +----------------------------------------------------------------------v---+
 | padtempadc_ctrl (SystemVerilog) on vddl: wake wait, reset cycle, 130-cycle |
 | count, DEM pointer, chop, cascade-of-integrators filter, code[10:0], valid |
 +---------------------------------------------------------------------------+
        ^ vddl, lrst                         | its lines
 +------+-----------------------+   +--------v-------------------------------+
 | logic_switch: header on pd,  |   | logic_hold: lines at their reset levels |
 | reset held until vddl is up  |   | while lrst is high                     |
 +------------------------------+   +----------------------------------------+
```

## Results

Seven leaf cells are drawn: the first integrator's core (ota1, cmfb1 and
cap_array1), the sensing front end (pnp_pair, bias_dist and bias_core) and the
comparator are Magic layouts, and every bench that holds them simulates their
extraction (capacitance only). The whole-macro runs take the front end's
extraction with each transistor's fingers merged into one device (see CPU time
below). The other blocks (vcm_gen, phase_gen, sw_int1, int2, logic_switch and
logic_hold) are simulated from their xschem schematics with the kit's models,
junction areas and the estimated wire loads of `spice/`, so signoff reports
each row as met on the schematic. Unless a row says
otherwise, the figures are from the run of .ci/run on a clean clone of commit
22bd9d6, at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V,
70 C). The clean-clone run of commit 1fd7d9b, the same circuit, gave the same
codes and the same worst figure of every row. "drawn cells extracted" marks
the rows whose bench holds drawn cells, which it simulates extracted. signoff reports the model rows as met "on the
schematic", because the model's block runs hold schematic blocks beside the
extracted sensor, bias and first integrator; the figures themselves are the
model's.

| Row | Limit | Result | Bench | Source |
|---|---|---|---|---|
| conversion_tt | at most 2 LSB | 0.72 LSB (code 1003, ideal 1003.72) | conv | schematic, drawn cells extracted |
| conversion | at most 3 LSB | tt 0.72, ss 0.01 (918 against 917.99), ff 0.68 (1139 against 1139.68) | conv | schematic, drawn cells extracted |
| conversion_power | at most 20 uW | 12.41 uW at tt: analog with the always-on cells 12.209, logic output cells 0.0039, logic by OpenSTA 0.193 (an estimate); 16.11 uW at ff | conv | schematic, drawn cells extracted, OpenSTA |
| powerdown_current | at most 100 nA | 5.10 nA at ff | pd | schematic, drawn cells extracted |
| wake | at most 100 us | 91.80 (ff) to 93.03 us (ss) | wake | schematic, drawn cells extracted |
| bias_trim | within 4% | worst 2.69% (ff, 1.98 V) | trim | extracted bias_core, bias_dist and pnp_pair |
| bias_trim_mismatch | within 4% | worst 2.63% (ss, 1.62 V, sample 5) | trim | extracted bias_core, bias_dist and pnp_pair |
| ota1_phase_margin | at least 55 deg | 74.4 (ff) to 77.1 deg (ss); the row asks for extraction, and the bench's sw_int1 and int2_sc are not drawn yet | ota1 | schematic, drawn cells extracted |
| ota1_cm_phase_margin | at least 45 deg | 82.2 to 83.5 deg | ota1 | schematic, drawn cells extracted |
| ota2_phase_margin | at least 55 deg | 79.6 to 81.5 deg | ota2 | schematic, drawn bias cells extracted |
| ota2_cm_phase_margin | at least 45 deg | 71.3 to 73.4 deg | ota2 | schematic, drawn bias cells extracted |
| startup | at least 125 nA | 210.0 (ss) to 358.2 nA (ff), at trim code 8 | startup | extracted bias_core, bias_dist and pnp_pair |
| logic_reset | 0 unknown outputs | 0 | logic | RTL and synthesised netlist in Icarus |
| ota1_gain (project) | at least 75 dB | 84.0 to 86.6 dB | ota1 | schematic, drawn cells extracted |
| int1_chop_offset (project) | at most 1 LSB | 0.17 and 0.27 LSB for two mismatch samples | int1_chop | schematic, drawn cells extracted |
| control_order (project) | at least 20 ns | 67.2 (ff) to 138.1 ns (ss) | phase_gen | schematic, drawn cells extracted |
| conv_latch_changes (project) | 0 | 0 at every corner | conv | schematic, drawn cells extracted |
| wake_latch_changes (project) | 0 | 0 at every corner | wake | schematic, drawn cells extracted |
| summing_excursion (project) | at most 140 mV | tt 96.0, ss 101.4, ff 86.9 | conv | schematic, drawn cells extracted |
| bus_decode (project) | at most 0.2 V | 3.7 to 10.3 mV | bus_decode | schematic |
| trim_step (project) | at most 8% | 4.97% at every corner | trim | extracted bias_core, bias_dist and pnp_pair |
| trim_monotonic (project) | 1 | 1 at every corner | trim | extracted bias_core, bias_dist and pnp_pair |
| bias_room (project) | at least 0 mV | 65.0 (ff) to 89.9 mV | trim | extracted bias_core, bias_dist and pnp_pair |
| macro_sleep_current (project) | at most 100 nA | tt 2.38, ss 1.93, ff 5.22 nA | sleep | schematic, drawn cells extracted |
| logic_supply_droop (project) | at most 5% | tt 2.72, ss 2.40, ff 2.85% | conv | schematic, drawn cells extracted, with the logic's load from the flow and OpenSTA |
| logic_supply_ready (project) | at least 0 us | 0.78 (ff) to 1.40 us (ss) | wake | schematic, drawn cells extracted |
| agreement | at most 3 LSB | 0 to 1 LSB: model codes 1004, 918 and 1140 against the transistors' 1003, 918 and 1139 | conv | schematic, drawn cells extracted, against the model |
| temperature_error | within 2.0 C | tt 0.47, ss 0.58, ff 0.50 C over 0 to 70 C and 1.62 to 1.98 V | model | model, with the extracted sensor and bias |
| temperature_error_mismatch | within 2.0 C | 0.33 to 0.56 C over 8 samples at tt (sample 3 the worst) | model | model, with the extracted sensor and bias |
| logic_bench | 0 failures | 0, around the RTL and around the synthesised netlist | logic | model with RTL and netlist in Icarus |
| flow_violations | 0 | 0 (routing 0, antenna 0) | flow | extracted layout of the hardened logic |
| flow_setup_slack | at least 0 ns | 95.79 ns (ss_n40C_1v60) | flow | extracted layout of the hardened logic |
| flow_hold_slack | at least 0 ns | 0.124 ns (ff_n40C_1v95) | flow | extracted layout of the hardened logic |
| temperature_error_1c (stretch) | within 1.0 C | 0.58 C (ss), met | model | model |
| noise (stretch) | at most 0.05 C | tt 0.0632, ss 0.0594, ff 0.0663 C from 2.5 Hz, missed at every corner (a stretch row gates nothing) | noise | estimate from .noise, schematic, drawn cells extracted |

The trim bench also prints the temperature coefficient of res_xhigh_po as
ngspice simulates it (-0.4 ppm/K) beside the kit's (about -2,480 ppm/K at tt);
the design notes say what the difference does to the master current in silicon.

Each drawn cell is also signed off alone, extracted, by its own configuration:

| Cell | Row | Result | Area |
|---|---|---|---|
| ota1 | ota1_phase_margin into its switched-capacitor load (ota1_load bench) | 61.3 to 67.5 deg | 919.5 um² |
| cmfb1 | cmfb1_sense: cmc against vref plus the outputs' common mode less vcm, at most 20 mV | 6.8 to 12.8 mV | 705.7 um² |
| cap_array1 | cap_array1_match: top-plate capacitance, one side against the other, at most 0.5% | 0% (tp and tn 1880.1 fF, sp and sn 730.9 fF at tt) | 11,252 um² |
| pnp_pair | pnp_pair_delta: ΔVEB at 0.25 and 2 uA over (kT/q) ln 8, less 1, within 0.7 to 1.7% | 1.19 to 1.21% | 6,908 um² |
| bias_dist | bias_dist_ratio: IE2/IE1 against 8, within 0.5%, into the extracted pair | -0.0049 to -0.0052% | 3,502 um² |
| bias_core | bias_core_master: master current at the nearest of the 16 codes at 35 C, at most 3% from 250 nA, with every step 4 to 6% | 0.70 (tt, code 6) to 1.96% (ff, code 2) | 9,635 um² |
| comparator | comparator_offset: x2 at which bs changes, x1 at zero, -20 mV within 3 mV (the offset device's preference diluted by the wiring) | -20.60 (ss) to -18.89 mV (ff) | 1,468 um² |

Each has zero DRC errors in the kit's KLayout deck and in Magic's full rules and
an LVS match, as `signoff run` judges them. cap_array1's configuration plants
a layout fault (an integration unit marked as an input unit in the script's site
map) that LVS catches, and bias_core's plants a poly strap across one turn of a
trim segment, which LVS and the row's step check both catch. The pair is a
cross-quad of two pnp_05v5 units a side in a ring of twelve dummies, the 1:8
units of bias_dist sit in one column with dummies at its ends, bias_core's
resistor is five meanders of identical 2.43 um strips (34, 8, 4, 2 and 1), and
the comparator's inputs, degeneration and latch are mirrored about its axis.

![ota1](doc/plots/ota1_layout.png)
![cmfb1](doc/plots/cmfb1_layout.png)
![cap_array1](doc/plots/cap_array1_layout.png)
![pnp_pair](doc/plots/pnp_pair_layout.png)
![bias_dist](doc/plots/bias_dist_layout.png)
![bias_core](doc/plots/bias_core_layout.png)
![comparator](doc/plots/comparator_layout.png)

The pictures are drawn by `scripts/plot_layout.py` from the GDS that `make
layout` writes.

In each conversion x1 peaks at 0.39 V (tt), 0.36 V (ss) and 0.38 V (ff), and the
comparator's bs, the held decision and the latched controls change only in their
windows. The ideal code is taken from the emitter voltages that the array
sampled at the end of each phi1. It lies within 0.06 LSB of the ideal code of
the unloaded sensor, because each emitter line carries 4 pF. With pd high the
whole macro draws at most 5.22 nA (ff), of which the analog part is 5.10 nA;
the logic is behind its switch (see Sleep below).

![Transistor conversion at tt](doc/plots/conversion_tt.png)

![Error after the one-point trim](doc/plots/model_error.png)

The datasheet, `doc/datasheet.md`, holds the pins, timing, calibration and the
curves. Its plots are drawn by `scripts/plot_results.py` from a whole sign-off
run's results, and its results table is written by `scripts/datasheet_table.py`
from that run's `spec/table.md`; both come from the CI run of commit 22bd9d6.

### Model

`rtl/padtempadc_model.sv` is the macro's real-number model for chip
simulation. It has the macro's pins and real inputs for die temperature and
supply, evaluates each PNP's VEB from its saturation current, temperature and
bias current, the master current with its trim step, supply term and the kit's
coefficient of res_xhigh_po, and the array's charge packets with each unit's
capacitance, the DEM pointer, ota1's gain and its offset under the chopper. It
instantiates padtempadc_ctrl, so the model and the transistors share one logic.
Icarus and Verilator both run it (`tests/test_model.py`).

The model bench (`benches/model.py`) takes its parameters from block runs at
the corner it is given (`benches/model_blocks.py`): the trim search, the sensor
over 0 to 70 C in 5 C steps at 1.62, 1.8 and 1.98 V at the trimmed code, the
master current's power of the resistor, ota1's gain and offset, the array's
unit capacitances and the emitter lines' capacitance. It then converts at the
45 points, trims at 35 C and 1.8 V by one code offset, reads the codes by the
fixed transfer of `measure/temperature_fit.py` and prints the largest error.
The transfer is fitted once to the model's ideal code at tt and 1.8 V by
`scripts/fit_temperature.py`. Mismatch samples give each sample's PNPs, units
and ota1 offset. The conv bench runs the same block runs and the model at its
own corner, temperature and supply, with the resistor's coefficient as ngspice
simulates it, and prints model_error_lsb against the transistor code.

The model tests run in `make test`: with 5 mV of ota1 offset and μ from 0.48 to
0.51 the code stays within 0.20 LSB of 2048·μ (DR1), and the same offset with
the chopper held still in a copy moves it by 49 LSB; an ideal parameter set
gives exactly the code of an ideal second-order loop in both simulators; a
missing, garbled or incomplete parameter file fails.

### Sleep and the switched logic supply

While pd is high, logic_switch (a pfet_01v8 header of 400 um at L = 0.35 um)
cuts VDD from the logic's supply vddl, and logic_hold keeps each line of the
logic at its reset level from VDD (sel0 and rst_int high, every other line
low). After a release, lrst, the logic's reset, is held until vddl has passed
half of VDD and an RC of about 2 us on res_xhigh_po and MIM has run, so the logic
leaves reset on a full supply and its own synchroniser then takes over. The
flow hardens padtempadc_ctrl with its power pins on VDDL and fills its empty
rows with 757 decap cells. The flow bench prints the switched supply's
capacitance, 29.2 pF, a lower bound made of Magic's extraction of the routed
block (2.46 pF of wiring and wells) and the decap cells' MOS capacitance
(26.8 pF). `scripts/logic_supply.py` (`make logic-supply`) splits the recorded
conversion into its 131 cycles and asks OpenSTA for each cycle's energy on the
routed netlist. The worst, cycle E31 with the counter's carries, is 10.3 pJ,
5.70 pC at 1.8 V. It writes both figures to `spice/logic_supply.spice`, and
the benches' stand-in for the logic draws that charge at every rising edge of
clk through an inverter pair as fast as a clkbuf_16, onto that capacitance.

The sleep bench runs the whole macro with pd high at every corner and holds the
switch's drain at VSS, where its leakage is largest, so it bounds what any
state of the unpowered logic could draw through it. `make logic-leakage`,
outside CI, runs the routed netlist (688 cells and the 757 decaps, one antenna
diode) on the kit's cell SPICE at ff, 1.98 V, 70 C with pd high and clk low,
from an operating point checked against a transient from 0 V. Its run on the
hardened logic and the logic_switch that commit d7a92ed holds, each case about
30 minutes and 7 to 8 GB:

| Case | Current from VDD |
|---|---|
| Logic straight on VDD | 35.8 nA (37.0 nA by the transient) |
| Logic behind logic_switch, pd high | 0.090 nA, vddl settles at 3.2 mV |

The design review's run of the synthesised netlist gave 137.8 nA at the same
corner. On a flip-flop and two inverters alone the kit's older model files
under `libs.tech/ngspice` leak 5.5 times more than the combined models that
signoff and this target load, which may explain the difference. It was not
checked further.

### Noise

The noise bench estimates the rms temperature noise of one conversion from
.noise, because ngspice has no periodic noise analysis. It runs the sensor
lines and int1 in each phase with the switches held by DC levels, and
`measure/noise_fold.py` carries each spectrum through the sampling instants and
the decimation filter. The row counts noise from 2.5 Hz, the lowest frequency
that the spread of 100 back-to-back readings sees, because every conversion
starts from reset and noise below the conversion rate does not cancel between
readings. The bench prints the totals from 0.1 Hz and from 250 Hz beside it.
res_xhigh_po makes no noise in ngspice (0.026 of a plain resistor's density),
so the bench adds an equivalent noise current across each of bias_core's
resistors.

| Figure (C rms) | tt | ss | ff |
|---|---|---|---|
| rms_c, from 2.5 Hz (the row) | 0.0632 | 0.0594 | 0.0663 |
| from 0.1 Hz | 0.0727 | 0.0698 | 0.0737 |
| from 250 Hz | 0.0493 | 0.0437 | 0.0561 |
| ota1's flicker, chopped | 0.0246 | 0.0232 | 0.0262 |
| ota1's flicker, chopper held still, from 2.5 Hz | 0.138 | 0.135 | 0.144 |
| the same from 0.1 Hz / from 250 Hz | 0.560 / 0.0268 | 0.496 / 0.0255 | 0.649 / 0.0284 |
| largest part | PNP flicker, 0.0402 | PNP flicker, 0.0408 | ota1 thermal, 0.0411 |

(noise bench, an estimate from .noise, schematic with the drawn cells
extracted, CI run of commit 22bd9d6)

The + - - + chopper does its work below the conversion rate. With the chopper
working, ota1's flicker part is the same from 0.1, 2.5 or 250 Hz. Held still,
it grows almost sixfold from 2.5 Hz and more than twentyfold from 0.1 Hz, while
from 250 Hz it differs by only 9%, so a figure counted from the conversion rate
makes the chopper look idle. The stretch row is missed at every
corner. The largest part is the PNPs' own flicker noise at tt and ss and
ota1's thermal noise at ff, and neither block alone can meet 0.05 C. The design
notes give what would.

### The hardened logic

`make flow` (the flow bench) takes padtempadc_ctrl through the stock OpenROAD
flow on sky130hd with sky130_fd_sc_hd. The flow repairs timing at ss_n40C_1v60
and ff_100C_1v95 with a 5% derate, and the bench times the extracted layout
again at those two corners and at ss_100C_1v60 and ff_n40C_1v95, the four
Liberty corners that bracket 0 to 70 C. The routed block has 688 cells, 57 of
them flip-flops, and 757 decap cells on a die of 131.5 by 131.5 um. Its setup
slack is set by the 100 ns budget that the SDC gives sel, chop and rst_int. The
bench fails unless the block's only power net is VDDL.

### Outside CI

The records below were made on commit d7a92ed, before the front end and the
comparator were drawn, the sensing pair split into two units a side and
bias_core's resistor segments redrawn, and none of these targets has been run
again since.

The reference is also started at the lowest and highest trim codes by
`make bias-startup-codes` (startup bench, schematic, supply ramp from 0 V).
Its run on commit d7a92ed, with 38 fixed units in bias_core's output mirror,
gave these master currents after the ramp:

| Corner | trim 0000 | trim 1111 |
|---|---|---|
| tt, 1.8 V, 27 C | 182.9 nA | 371.4 nA |
| ss, 1.62 V, 0 C | 144.2 nA | 293.3 nA |
| ff, 1.98 V, 70 C | 246.2 nA | 499.5 nA |

All six start, above the startup row's 125 nA.

`make silicon-resistor` runs the reference with res_xhigh_po's temperature
coefficient, which ngspice drops. It copies every cell that holds the resistor
(bias_core, vcm_gen, the comparator, phase_gen's delay and logic_switch) with
each body replaced by a plain resistor of its 35 C value that carries the
kit's tc1 and tc2 (-2,634 ppm/K at ss, -2,319 ppm/K at ff), and runs startup,
trim and wake at ss and 0 C and at ff and 70 C, at 1.62 and 1.98 V. Its run on
commit d7a92ed:

| Figure, at 1.62 / 1.98 V | ss, 0 C | ff, 70 C |
|---|---|---|
| Trimmed code (searched at 35 C) | 9 | 3 |
| startup, code 0000 | 131.2 / 132.6 nA (144.2 / 145.7 without the coefficient) | 265.0 / 267.6 nA (243.7 / 246.2 without) |
| startup, trimmed code | 200.1 / 202.2 nA | 304.7 / 307.8 nA |
| startup, code 8 (the row's own) | 191.0 / 193.0 nA | 385.6 / 389.2 nA |
| bias_room, least stack margin | 84.6 / 87.9 mV | 63.9 / 63.4 mV |
| wake | 93.07 / 93.03 us | 91.79 / 91.78 us |
| logic_supply_ready | 1.53 / 1.50 us | 0.73 / 0.72 us |
| Latch changes in the wake runs | 0 | 0 |

Every row holds with the coefficient. The smallest start-up current is at ss,
0 C, code 0000, 6.2 nA above the row.

Without the fix of the design notes ('Start-up at code 0000 with the
resistor's own coefficient') the same run gave 117.4 nA at ss, 0 C, code 0000.
The target exits non-zero, because signoff judges trim's error_pct at 0 and
70 C against the bias_trim row (12 to 23%), which is the master current's
drift from its 35 C target and not that row. At 35 C the coefficient leaves
bias_trim at 0.73 to 2.61%.

`make accuracy-sensitivity` replays the model bench's parameters at tt and ss
with the kit's resistor coefficient scaled and with IE2/IE1 moved, and prints
the worst temperature error after the one-point trim, of the rounded code and
of the unrounded 2048·μ. Its run on commit d7a92ed:

| Case | tt, rounded / unrounded | ss, rounded / unrounded |
|---|---|---|
| as the kit states | 0.50 / 0.11 C | 0.46 / 0.37 C |
| coefficient 0.8 times | 0.48 / 0.25 C | 0.35 / 0.22 C |
| coefficient 1.2 times | 0.51 / 0.24 C | 0.68 / 0.52 C |
| coefficient 0 | 1.04 / 0.80 C | 0.56 / 0.57 C |
| IE2/IE1 1% high | 0.33 / 0.12 C | 0.46 / 0.39 C |
| IE2/IE1 1% low | 0.35 / 0.13 C | 0.51 / 0.35 C |

At tt the unrounded error is small because the fixed transfer is fitted to the
tt model, so the row there measures mostly the code's rounding.

`make conv-mismatch`, outside CI, runs the conversion at tt nominally and with two
fixed mismatch samples of every device, each against the ideal code of its own
sampled emitter voltages, so DEM and chopping meet mismatch on transistors. Its
run on the circuit of commit 8f170ea gave:

| Run | Code | Ideal code | Error | x1 peak | Latch changes |
|---|---|---|---|---|---|
| nominal | 990 | 990.40 | 0.40 LSB | 0.414 V | 0 |
| sample 1 | 990 | 989.91 | 0.09 LSB | 0.396 V | 0 |
| sample 2 | 988 | 988.16 | 0.16 LSB | 0.444 V | 0 |


`make crossings`, outside CI, runs each block's shortest bench (startup, trim,
phase_gen, bus_decode, pd, ota1, ota2) at ss at 70 C, at ff at 0 C and 1.62 V,
at ff at 70 C and 1.62 V, and with passives against transistors (ss with resistors and capacitors low, ff
with both high). Its run on the circuit of commit de22735 met every row at every
crossing, except bias_trim read at 70 C and 0 C (+10.9% and -9.5%), which is the
master current's drift from its 35 C target and not the trim row, which holds
at 35 C. The worst figures over the four crossings:

| Row | Worst at a crossing |
|---|---|
| powerdown_current | 5.08 nA (ff, high resistors and capacitors) |
| ota1_phase_margin, ota1_cm_phase_margin | 75.2 deg, 81.8 deg (ss, low resistors and capacitors) |
| ota2_phase_margin, ota2_cm_phase_margin | 79.7 deg (ff, 0 C, 1.62 V), 71.6 deg (ss, 70 C) |
| startup | 237.6 nA (ss, 70 C) |
| control_order | 65.5 ns (ff, 0 C, 1.62 V) |
| bus_decode | 10.6 mV (ff, high resistors and capacitors) |
| trim_step, trim_monotonic | 5.21%, monotonic |
| bias_room | 65.3 mV (ff, high resistors and capacitors) |

The fifth crossing, ff at 70 C and 1.62 V, was added after that run. Its run on
commit d7a92ed, with 38 fixed units in bias_core's output mirror (trim code 3),
met every row: powerdown_current 3.86 nA, ota1 74.7 deg, 82.7 deg in common
mode and 85.3 dB, ota2 79.8 deg and 73.0 deg, startup 354.6 nA, control_order
65.1 ns, bus_decode 5.2 mV, bias_trim 1.48% at 35 C, trim steps of at most
4.99%, monotonic, and bias_room 65.4 mV.

The rows that are not met, and every part not built yet, are listed with their
figures and reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's design tools on PATH (ngspice, xschem, Magic, Yosys with
read_slang, Verilator, Icarus Verilog, OpenSTA as `sta`) and the sky130A kit under
`PDK_ROOT`, as on the project's CI machine. Two commands set everything up and run:

```
make conv     # builds, runs one transistor conversion at typical, prints code and temperature
make test     # builds, runs the project's tests and the whole sign-off (what .ci/run calls)
```

`make conv` runs the conv bench at tt, 1.8 V, 27 C (about 70 minutes of one
core) and prints the code with its temperature by the fixed transfer in
`measure/temperature_fit.py`, which `scripts/fit_temperature.py` generates from
the model at the typical corner. `make flow` hardens the logic alone (about three
minutes). The plotting scripts need matplotlib (`python3 -m pip install
matplotlib`); nothing in CI imports it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the CI machine.
`make test` ends with `signoff run` on each drawn cell's configuration
(`signoff/ota1.toml`, `signoff/cmfb1.toml`, `signoff/cap_array1.toml`,
`signoff/pnp_pair.toml`, `signoff/bias_dist.toml`, `signoff/bias_core.toml`,
`signoff/comparator.toml`) and then
on `signoff/padtempadc.toml`, whose last line is the verdict. Only SIGNOFF PASS is
signed off. In the run of .ci/run on a clean clone of commit 22bd9d6 every
configuration ended in SIGNOFF PASS: the seven drawn cells', with cap_array1's
planted layout fault and bias_core's two caught, and padtempadc's, with 33 of 33
rows met and its five planted faults passing 5 of 5. The stretch row noise is
printed as missed at every corner and gates nothing. `signoff/pending` holds
three items of the project's own, which signoff does not judge: conv_cpu_time
and ci_cpu_time (both over budget) and comparator_bench (a listed miss).

`signoff/padtempadc.toml` includes the specification's locked rows
(`signoff/padtempadc.limits.toml`), lists the leaf cells and names the benches.
Its own rows add ota1's gain, the chopper check with a mismatch sample
(int1_chop_offset), the order of the latched controls (control_order), the count
of latch changes outside their windows in the conversion and wake runs, the
summing-node excursion of int1 and the bus decode with bs held between the
rails, the trim steps and the stack margins. For the switched logic supply it
adds the whole macro's current with pd high (macro_sleep_current, at most
100 nA at every corner), the dip of the logic's supply through a conversion's
clock edges (logic_supply_droop, at most 5%), and the time by which the
logic's supply reaches 95% of VDD before its reset lets go (logic_supply_ready,
at least 0). Five planted faults are patches that the sign-off applies to a
copy: a start-up kick capacitor tied to VSS, a chopper stuck in one state, an
IE2 mirror unit whose drain is joined to the ie1 line, in the schematic and the
drawing alike (which the model bench's parameters carry from the extraction into
temperature_error), the logic switch's gate driven from
pd in place of its complement (which the sleep bench catches), and a stale
reset-cycle bit summed into the filter.

The whole-macro benches run Gear integration at reltol 1e-4 with device bypass,
KLU and steps of at most 1 us. The design notes keep the comparison with 50 ns
steps that chose these settings, and the trials of looser truncation tolerances
that moved latches outside their windows.

## CPU time

From the run of .ci/run on a clean clone of commit 1fd7d9b, with an empty
HOME, on an 8-core AMD EPYC machine with nothing else running. The conv and
model figures are the benches' own cpu_minutes. The others are the span of
each run's files, one ngspice thread a run, while up to eight runs shared the
cores.

| Bench | Runs | Time of one run |
|---|---|---|
| conv | 3 corners | 49.05 (tt), 44.58 (ss), 47.43 (ff) min of CPU, schematic with the drawn cells extracted, the model's block runs included |
| wake | 3 corners, two releases each | 4.9 to 5.3 min |
| int1_chop | 2 mismatch samples at tt | 4.4 to 4.5 min |
| pd | ff | 3.5 min |
| flow | 1 run, two threads | 2.3 min |
| sleep | 3 corners | 1.3 to 1.9 min |
| phase_gen | 3 corners | 1.4 to 1.7 min |
| model | 3 corners and 8 mismatch samples at tt | 0.46 to 0.50 min of CPU |
| bus_decode, noise | 3 corners each | under 0.9 min |
| ota1, ota2 | 3 corners each | under 0.3 min |
| trim, startup, logic | 84, 3 and 1 runs | under 0.2 min each |
| faults | 5 planted faults | 9.1 min of wall time in all |

.ci/run exited 0 after 62 minutes of wall time, with SIGNOFF PASS on all
eight configurations, and printed 221.7 CPU minutes for everything it waited
for, against the budget of 120 (ci_cpu_time on the pending list). The three
conversions take 141 of them, each more than twice its aim of 20 minutes
(conv_cpu_time on the pending list). The conv bench at tt, run through
`signoff sim` while up to six trial runs of ngspice shared the machine, took
50.48 CPU minutes, with code 1003 and no latch change. On a 2-core machine of this speed, two runs at a time, .ci/run
would take about 111 minutes of wall time (221.7 CPU minutes over two cores),
just within CI's limit of 120 minutes and with almost no margin.

The figure depends on the machine. The clean-clone CI run of commit 22bd9d6,
the same circuit on a faster machine, printed 154.0 CPU minutes with
conversions of 31.1 to 31.4 minutes. The clean-clone CI run of commit
0ca562d, the same circuit again on a machine about twice as slow as the EPYC
one, printed 474.6 CPU minutes with conversions of 95.5 to 96.6 minutes, and
ended SIGNOFF PASS on every configuration. On two such cores .ci/run would
take about four hours, over CI's limit. The conv bench's time-out in
`signoff/padtempadc.toml` is 180 minutes of wall time, a guard against a hung
run that a conversion on that machine stays within. What was tried to cut a
conversion's cost, and why each trial was or was not kept, is in the design
notes ('Where a conversion's time goes', 'A phase generator with fewer gates
in series' and 'Trapezoidal integration in the whole-macro runs').

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic, with the reason for each size beside the device |
| `spice/` | int1, int2, modulator, padtempadc_analog and the macro's top padtempadc, each with its wire loads in a file of its own; the logic's co-simulation wrapper and the load of its switched supply (generated); the probe runs that the OTA loop benches share |
| `rtl/` | padtempadc_ctrl, its co-simulation top and the real-number model |
| `benches/` | ngspice decks, the command benches that build decks, and the model's sweep testbench |
| `measure/` | measurement code that the benches call, with its tests in `tests/` |
| `layout/` | Magic scripts of the drawn cells, run by `make layout` |
| `mk/` | the Makefile's targets by area, those outside CI among them |
| `flow/` | OpenROAD flow configuration and constraints of the logic, run by `make flow` |
| `doc/` | datasheet, blocks and ports, design review, design notes, plots |

See `doc/blocks.rst` for ports and phases, `doc/design_review.rst` for the faults
found in the plan and what covers each, and `doc/design_notes.rst` for the design
failures met on the way.
