# padtempadc

padtempadc is a temperature-to-digital macro for a SKY130 wearable patch SoC. It
converts die temperature into an 11-bit code with a reference-free second-order
incremental delta-sigma modulator. Two substrate PNPs biased at 0.25 uA and 2 uA
give ΔVEB and VEB2, and the first integrator takes 12·ΔVEB when the bitstream is 0
and −VEB2 when it is 1, on 13 unit capacitors per side with a rotating DEM pointer.
The code is 2048·μ with μ = 12ΔVEB/(12ΔVEB+VEB2), about 0.33 C per LSB. A conversion
is one reset cycle and 130 cycles of a 32.768 kHz clock (4.0 ms), and a single pd
pin powers the macro down. The first integrator is chopped around ota1.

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
 | padtempadc_ctrl (SystemVerilog): wake wait, reset cycle, 130-cycle count, |
 | DEM pointer, chop, cascade-of-integrators filter, code[10:0], valid       |
 +---------------------------------------------------------------------------+
```

## Results

The first integrator's core is drawn: ota1, cmfb1 and cap_array1 are Magic
layouts, and every bench that holds them simulates their extraction
(capacitance only). The other blocks are simulated from their xschem schematics
with the kit's models, junction areas and the estimated wire loads of `spice/`,
so signoff reports each row as met on the schematic. Unless a row says
otherwise, the figures are from the run of .ci/run on a clean clone of commit
de22735, at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff (1.98 V, 70 C).
"int1 core extracted" marks the rows whose bench holds the three drawn cells.
The rows of the agreement, the model, the logic bench, the noise estimate and
the flow come from the run of .ci/run on a clean clone of commit 845f37c, which
gave the same figures as de22735 for every earlier row. signoff reports the
model rows as met "on the schematic", because the model's block runs are
schematic (with the int1 core extracted); the figures themselves are the
model's.

| Row | Limit | Result | Bench | Source |
|---|---|---|---|---|
| conversion_tt | at most 2 LSB | 0.39 LSB (code 990, ideal 990.38) | conv | schematic, int1 core extracted |
| conversion | at most 3 LSB | tt 0.39, ss 0.44 (907 against 906.56), ff 0.10 (1123 against 1122.90) | conv | schematic, int1 core extracted |
| conversion_power | at most 20 uW | 12.47 uW at tt: analog 12.27, logic output cells 0.0017, logic by OpenSTA 0.190 (an estimate) | conv | schematic, int1 core extracted, OpenSTA |
| powerdown_current | at most 100 nA | 5.07 nA at ff | pd | schematic, int1 core extracted |
| wake | at most 100 us | 91.8 (ff) to 92.0 us (ss) | wake | schematic, int1 core extracted |
| bias_trim | within 4% | worst 2.21% (ff, 1.98 V) | trim | schematic |
| bias_trim_mismatch | within 4% | worst 3.27% (ss, 1.62 V, sample 2) | trim | schematic |
| ota1_phase_margin | at least 55 deg | 74.5 (ff) to 77.1 deg (ss); the row asks for extraction, and the bench's bias, sensor, sw_int1 and int2_sc are not drawn yet | ota1 | schematic, int1 core extracted |
| ota1_cm_phase_margin | at least 45 deg | 82.2 to 83.5 deg | ota1 | schematic, int1 core extracted |
| ota2_phase_margin | at least 55 deg | 79.6 to 81.5 deg | ota2 | schematic |
| ota2_cm_phase_margin | at least 45 deg | 71.3 to 73.5 deg | ota2 | schematic |
| startup | at least 125 nA | 191.7 (ss) to 327.0 nA (ff) | startup | schematic |
| logic_reset | 0 unknown outputs | 0 | logic | RTL and synthesised netlist in Icarus |
| ota1_gain (project) | at least 75 dB | 84.1 to 86.5 dB | ota1 | schematic, int1 core extracted |
| int1_chop_offset (project) | at most 1 LSB | 0.17 and 0.27 LSB for two mismatch samples | int1_chop | schematic, int1 core extracted |
| control_order (project) | at least 20 ns | 63.8 (ff) to 137.2 ns (ss) | phase_gen | schematic, int1 core extracted |
| conv_latch_changes (project) | 0 | 0 at every corner | conv | schematic, int1 core extracted |
| wake_latch_changes (project) | 0 | 0 at every corner | wake | schematic, int1 core extracted |
| summing_excursion (project) | at most 140 mV | tt 99.9, ss 111.9, ff 87.2 | conv | schematic, int1 core extracted |
| bus_decode (project) | at most 0.2 V | 3.7 to 10.3 mV | bus_decode | schematic |
| trim_step (project) | at most 8% | 5.17% (ss) to 5.18% (ff) | trim | schematic |
| trim_monotonic (project) | 1 | 1 at every corner | trim | schematic |
| bias_room (project) | at least 0 mV | 65 (ff) to 90.1 mV | trim | schematic |
| agreement | at most 3 LSB | 0 LSB at every corner: model codes 990, 907 and 1123 (2048·μ of 990.38, 906.53 and 1122.92) against the transistors' 990, 907 and 1123 | conv | schematic, int1 core extracted, against the model |
| temperature_error | within 2.0 C | tt 0.44, ss 0.54, ff 0.50 C over 0 to 70 C and 1.62 to 1.98 V | model | model |
| temperature_error_mismatch | within 2.0 C | 0.33 to 0.67 C over 8 samples at tt (sample 1 the worst) | model | model |
| logic_bench | 0 failures | 0, around the RTL and around the synthesised netlist | logic | model with RTL and netlist in Icarus |
| flow_violations | 0 | 0 (routing 0, antenna 0) | flow | extracted layout of the hardened logic |
| flow_setup_slack | at least 0 ns | 95.79 ns (ss_n40C_1v60; 98.55 to 98.63 at ff) | flow | extracted layout of the hardened logic |
| flow_hold_slack | at least 0 ns | 0.124 ns (ff_n40C_1v95; 0.137 at ff_100C_1v95) | flow | extracted layout of the hardened logic |
| temperature_error_1c (stretch) | within 1.0 C | 0.54 C (ss), met | model | model |
| noise (stretch) | at most 0.05 C | tt 0.0500, ss 0.0443, ff 0.0569 C (missed at ff; a stretch row gates nothing) | noise | estimate from .noise, schematic, int1 core extracted |

The trim bench also prints the temperature coefficient of res_xhigh_po as
ngspice simulates it (-0.4 ppm/K) beside the kit's (about -2,480 ppm/K at tt);
the design notes say what the difference does to the master current in silicon.

Each drawn cell is also signed off alone, extracted, by its own configuration:

| Cell | Row | Result | Area |
|---|---|---|---|
| ota1 | ota1_phase_margin into its switched-capacitor load (ota1_load bench) | 61.3 to 67.5 deg | 919.5 um² |
| cmfb1 | cmfb1_sense: cmc against vref plus the outputs' common mode less vcm, at most 20 mV | 6.8 to 12.8 mV | 705.7 um² |
| cap_array1 | cap_array1_match: top-plate capacitance, one side against the other, at most 0.5% | 0% (tp and tn 1880.1 fF, sp and sn 730.9 fF at tt) | 11,252 um² |

Each has zero DRC errors in the kit's KLayout deck and in Magic's full rules and
an LVS match, as `signoff run` judges them, and cap_array1's configuration plants
a layout fault (an integration unit marked as an input unit in the script's site
map) that LVS catches.

![ota1](doc/plots/ota1_layout.png)
![cmfb1](doc/plots/cmfb1_layout.png)
![cap_array1](doc/plots/cap_array1_layout.png)

The pictures are drawn by `scripts/plot_layout.py` from the GDS that `make
layout` writes.

In each conversion x1 peaks at 0.41 V (tt and ss) and 0.38 V (ff), and the
comparator's bs, the held decision and the latched controls change only in their
windows. The ideal code is taken from the emitter voltages that the array
sampled at the end of each phi1. It lies within 0.05 LSB of the ideal code of
the unloaded sensor, because each emitter line carries 4 pF. Beside the analog
power-down current, note the logic's leakage with pd high: 7.23 uW at
ff_100C_1v95, 3.71 uA at 1.95 V, from OpenSTA on the routed netlist with its
extracted parasitics (flow bench). It is an upper bound, because the kit's fast
Liberty is at 100 C and the macro's range ends at 70 C, and it is far above the
analog part's 5 nA (DR5); gating the logic's supply is a later mode.

![Transistor conversion at tt](doc/plots/conversion_tt.png)

![Error after the one-point trim](doc/plots/model_error.png)

The datasheet, `doc/datasheet.md`, holds the pins, timing, calibration and the
curves. Its plots are drawn by `scripts/plot_results.py` from a whole sign-off
run's results, and its results table is written by `scripts/datasheet_table.py`
from that run's `spec/table.md`; both come from the CI run of commit 845f37c.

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

### Noise and the hardened logic

The noise bench estimates the rms temperature noise of one conversion from
.noise, because ngspice has no periodic noise analysis. It runs the sensor
lines and int1 in each phase with the switches held by DC levels, and
`measure/noise_fold.py` carries each spectrum through the sampling instants and
the decimation filter from 250 Hz up. res_xhigh_po makes no noise in ngspice
(0.026 of a plain resistor's density), so the bench adds an equivalent noise
current across each of bias_core's resistors. ota1's thermal noise is the
largest part (0.029 to 0.042 C), and the chopper removes only about 8% of
ota1's flicker noise. Counted from 0.1 Hz, the pnp flicker noise raises the
total to about 0.075 C.

`make flow` (the flow bench) takes padtempadc_ctrl through the stock OpenROAD
flow on sky130hd with sky130_fd_sc_hd. The flow repairs timing at ss_n40C_1v60
and ff_100C_1v95 with a 5% derate, and the bench times the extracted layout
again at those two corners and at ss_100C_1v60 and ff_n40C_1v95, the four
Liberty corners that bracket 0 to 70 C. The routed block has 688 cells, 57 of
them flip-flops, on a die of 131.5 by 131.5 um. Its setup slack is set by the
100 ns budget that the SDC gives sel, chop and rst_int.

The reference is also started at the lowest and highest trim codes by
`make bias-startup-codes` (startup bench, schematic, supply ramp from 0 V), which
is outside CI. Its run on commit e7a70b3 gave these master currents after the
ramp, the same as before the emitter lines were decoupled:

| Corner | trim 0000 | trim 1111 |
|---|---|---|
| tt, 1.8 V, 27 C | 163.7 nA | 343.4 nA |
| ss, 1.62 V, 0 C | 129.0 nA | 271.2 nA |
| ff, 1.98 V, 70 C | 220.3 nA | 461.9 nA |

All six start, above the startup row's 125 nA; the ss corner at code 0000 has
the least room.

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
and with passives against transistors (ss with resistors and capacitors low, ff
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

`make conv` runs the conv bench at tt, 1.8 V, 27 C (about 35 to 45 minutes of one
core) and prints the code with its temperature by the fixed transfer in
`measure/temperature_fit.py`, which `scripts/fit_temperature.py` generates from
the model at the typical corner. `make flow` hardens the logic alone (about two
minutes). The plotting scripts need matplotlib (`python3 -m pip install
matplotlib`); nothing in CI imports it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the CI machine.
`make test` ends with `signoff run` on each drawn cell's configuration
(`signoff/ota1.toml`, `signoff/cmfb1.toml`, `signoff/cap_array1.toml`) and then
on `signoff/padtempadc.toml`, whose last line is the verdict. Only SIGNOFF PASS is
signed off. In the run of .ci/run on a clean clone of commit 845f37c every
configuration ended in SIGNOFF PASS: the three cells', with cap_array1's planted
layout fault caught, and padtempadc's, with its four planted faults passing 4 of
4. The stretch row noise is printed as missed at ff and gates nothing.
`signoff/pending` still holds one item of the project's own, conv_cpu_time,
which signoff does not judge.

`signoff/padtempadc.toml` includes the specification's locked rows
(`signoff/padtempadc.limits.toml`), lists the leaf cells and names the benches.
Its own rows add ota1's gain, the chopper check with a mismatch sample
(int1_chop_offset), the order of the latched controls (control_order), the count
of latch changes outside their windows in the conversion and wake runs, the
summing-node excursion of int1 and the bus decode with bs held between the
rails. Four planted faults are patches that the sign-off applies to a copy: a
start-up kick capacitor tied to VSS, a chopper stuck in one state, an IE2 mirror
unit drawn with L = 2 in place of L = 20 (which the model bench's parameters
carry into temperature_error), and a stale reset-cycle bit summed into the
filter.

The whole-macro benches run Gear integration at reltol 1e-4 with device bypass
and steps of at most 1 us. The design notes keep the comparison with 50 ns steps
that chose these settings.

## CPU time

From the run of .ci/run on a clean clone of commit 845f37c on an 8-core machine,
with one more conversion running beside it. The conv and model figures are the
benches' own cpu_minutes; the others are the span of each run's files, one
ngspice thread a run.

| Bench | Runs | Time of one run |
|---|---|---|
| conv | 3 corners | 39.9 (tt), 41.1 (ss), 39.3 (ff) min of CPU, the model's block runs included |
| wake | 3 corners, two releases each | 4.6 to 4.8 min |
| int1_chop | 2 mismatch samples at tt | 4.2 min each |
| pd | ff | 2.5 min |
| flow | 1 run, two threads | 2.3 min |
| phase_gen | 3 corners | 1.7 min |
| model | 3 corners and 8 mismatch samples at tt | 0.6 to 0.7 min each |
| noise | 3 corners | 0.5 min |
| ota1, ota2, bus_decode | 3 corners each | under 0.6 min |
| trim, startup, logic | 81, 3 and 1 runs | under 0.1 min each |
| faults | 4 planted faults | 4.2 min in all |
| ota1, cmfb1, cap_array1 | each cell's own sign-off, with DRC, LVS and extraction | under 1 min each |

The whole of .ci/run took 48.6 minutes of wall time, over the 45-minute aim;
the three conversions set that time. Over the CI runs so far the same
conversion took 35 to 47 minutes of one core, so the machine's speed moves these
figures by about a third. A conversion stays over its aim of 20 minutes
(conv_cpu_time on the pending list). On a 2-core machine two conversions would
run together and the third after them, about 90 minutes, and .ci/run would take
about 100 to 110 minutes, near the 120-minute limit of CI.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic, with the reason for each size beside the device |
| `spice/` | int1, int2, modulator and padtempadc_analog, each with its wire loads in a file of its own; the logic's co-simulation wrapper; the probe runs that the OTA loop benches share |
| `rtl/` | padtempadc_ctrl, its co-simulation top and the real-number model |
| `benches/` | ngspice decks, the command benches that build decks, and the model's sweep testbench |
| `measure/` | measurement code that the benches call, with its tests in `tests/` |
| `layout/` | Magic scripts of the drawn cells, run by `make layout` |
| `flow/` | OpenROAD flow configuration and constraints of the logic, run by `make flow` |
| `doc/` | datasheet, blocks and ports, design review, design notes, plots |

See `doc/blocks.rst` for ports and phases, `doc/design_review.rst` for the faults
found in the plan and what covers each, and `doc/design_notes.rst` for the design
failures met on the way.
