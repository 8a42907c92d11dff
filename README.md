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
 | bias_core bias_dist |------------->| pnp_pair |     | phase_gen |--> phases, bus gating by bs,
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

Every figure below comes from a transient or AC run of the xschem schematics
with the kit's models, junction areas and the estimated wire loads of `spice/`;
no block is drawn yet, so none comes from an extracted layout, and the model
does not exist yet. The run that made each figure is named beside it.

RESULTS_TABLE

The reference is also started at the lowest and highest trim codes by
`make bias-startup-codes` (startup bench, schematic, supply ramp from 0 V), which
is outside CI. Its last run gave these master currents after the ramp:

| Corner | trim 0000 | trim 1111 |
|---|---|---|
| tt, 1.8 V, 27 C | 163.7 nA | 343.4 nA |
| ss, 1.62 V, 0 C | 129.0 nA | 271.2 nA |
| ff, 1.98 V, 70 C | 220.3 nA | 461.9 nA |

All six start, above the startup row's 125 nA; the ss corner at code 0000 has
the least room.

The rows that are not met, and every part not built yet, are listed with their
figures and reasons in `signoff/pending`, which CI prints.

## Getting started

You need the machine's design tools on PATH (ngspice, xschem, Yosys with
read_slang, Verilator, Icarus Verilog, OpenSTA as `sta`) and the sky130A kit under
`PDK_ROOT`, as on the project's CI machine. Two commands set everything up and run:

```
make conv     # builds, runs one transistor conversion at typical, prints code and temperature
make test     # builds, runs the project's tests and the whole sign-off (what .ci/run calls)
```

`make conv` runs the conv bench at tt, 1.8 V, 27 C (about 30 minutes of one core)
and prints the code with its temperature by the fit in `measure/temperature_fit.py`,
which `scripts/fit_temperature.py` generates from the schematic sensor at the
typical corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the CI machine.
`make test` ends with `signoff run signoff/padtempadc.toml`, whose last line is
the verdict. Only SIGNOFF PASS is signed off. The project stands at SIGNOFF OPEN:
every failing item is on the pending list, `signoff/pending`.

`signoff/padtempadc.toml` includes the specification's locked rows
(`signoff/padtempadc.limits.toml`), lists the leaf cells and names the benches.
Its own rows add ota1's gain, the chopper check with a mismatch sample
(int1_chop_offset) and the order of the latched controls (control_order). Three
planted faults are patches that the sign-off applies to a copy: a start-up kick
capacitor tied to VSS, a chopper stuck in one state, and a stale reset-cycle bit
summed into the filter.

## CPU time

CPU_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic, with the reason for each size beside the device |
| `spice/` | int1, int2, modulator and padtempadc_analog, each with its wire loads in a file of its own; the logic's co-simulation wrapper |
| `rtl/` | padtempadc_ctrl and its co-simulation top |
| `benches/` | ngspice decks and the command benches that build decks |
| `measure/` | measurement code that the benches call, with its tests in `tests/` |
| `doc/` | blocks and ports, design review, design notes |

See `doc/blocks.rst` for ports and phases, `doc/design_review.rst` for the faults
found in the plan and what covers each, and `doc/design_notes.rst` for the design
failures met on the way.
