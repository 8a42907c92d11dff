Design review
=============

The faults found in the plan, by the names of the design review of the plan, with
the fix that the design carries and the test or run that covers each. "Schematic"
means a transistor run of the xschem schematics. ota1, cmfb1 and cap_array1 are
drawn, and every bench that holds them simulates their extraction (capacitance
only); "model" means the real-number model with its parameters from block runs
at the same corner.

First review (DR1 to DR14)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - Only the moving units reach the summing node, so ota1's offset charge
       follows the bitstream and chopping leaves up to 8 LSB per 5 mV near
       μ = 0.5.
     - serious
     - All 13 top plates reach the summing node in every phi2; bs acts only on
       the bus switches through gates in phase_gen (sw_int1, phase_gen).
     - Schematic: the int1_chop bench (row int1_chop_offset) runs int1 with a
       mismatch sample that gives ota1 about 6.5 mV of offset against the matched
       run. Model: the model bench takes ota1's offset of each mismatch sample
       (from -6.5 to 13.4 mV in the eight samples of the CI run of commit
       845f37c, row temperature_error_mismatch), and
       the model test ``tests/test_model.py`` sweeps μ from 0.48 to 0.51 with
       5 mV of offset (largest code error 0.20 LSB) and shows that the same
       offset with the chopper held still moves the code by 49 LSB.
   * - DR2
     - The stale reset-cycle bit is summed into D, about 15 LSB at μ = 0.5.
     - serious
     - D sums the bits registered at E1 to E130 with weights 130 to 1; code is
       written after E130 (padtempadc_ctrl).
     - Logic test (``make test-logic``) feeds known 130-bit sequences with a
       stale bit of both values and checks D and code; the conv bench checks
       that the logic's code equals the decimation of the transistor bits, and
       conversion_tt judges the code.
   * - DR3
     - The first conversion starts before the bias settles, and a figure that
       takes the later of two times still passes.
     - serious
     - Bias settles within 2% in 3.5 to 5 us after a pd release (bias_core,
       bias_dist), far inside the 2T wait.
     - Schematic: the wake bench releases pd 10 ns after and 1 us before a rising
       edge, and prints ready_us only when the master bias is within 2% before
       rst_int ends (row wake).
   * - DR4
     - The first conversion after wake starts with both common-mode loops
       unsettled.
     - serious
     - cmfb1 and cmfb2 preset their capacitors to the operating voltage while
       rst is high. vcm_gen sources up to 1 uA, so vcm reaches VDD/2 during the
       wait although the reset ties the OTAs' summing nodes and outputs to it
       (see the design notes).
     - Schematic: the conv bench converts the first conversion after a pd
       release (conversion_tt at typical; conversion at every corner).
   * - DR5
     - The logic's leakage lies outside the analog power-down row.
     - serious
     - The logic is kept small (57 flip-flops, 548 cells synthesised, 688
       hardened); xor3 and xnor3 cells
       are kept out of synthesis for their leakage. Since R14 a header switch
       cuts the logic's supply while pd is high.
     - The sleep bench holds the switch's drain at VSS and counts the whole
       macro's current with pd high (row macro_sleep_current, at most 100 nA
       at every corner). The flow bench still prints OpenSTA's leakage of the
       hardened logic at ff_100C_1v95, and ``make logic-leakage`` runs the
       routed netlist on the kit's cell SPICE at ff, 70 C with and without the
       switch.
   * - DR6
     - A trim search at each point's own supply picks a code that no part has.
     - serious
     - The trim bench searches at 1.8 V and 35 C, keeps that code and prints
       the error at the point's own supply; the trim steps are about 5%.
     - Schematic: bias_trim and bias_trim_mismatch as locked.
   * - DR7
     - Drivers and complements were left out of the power-down budget.
     - serious
     - In place of a gated supply, pd drives every phase, bus and reset line to
       its open state and the drivers use pfet_01v8 with L = 0.5, which leaks
       about 3 pA at ff, 70 C against about 2 nA at L = 0.15; the benches'
       stand-ins for the logic's output cells run from the logic's own supply.
       See the design notes.
     - Schematic: the pd bench runs a transient with pd high until the current
       settles and prints the analog supply's current (row powerdown_current).
   * - DR8
     - Faults that rerun the conversion would blow CI's time.
     - serious
     - Planted circuit faults aim at block rows (startup, int1_chop_offset,
       temperature_error on the model bench), never at conv; the conv bench
       sets its minutes (100).
     - The README records each bench's CPU time from the CI run. A
       conversion takes 35 to 50 minutes of one core in the CI runs, over the
       20-minute aim; this is open on the pending list (conv_cpu_time).
   * - DR9
     - PMOS thresholds leave no room for ordinary cascodes at the slow corner.
     - serious
     - lvt mirrors with low-voltage cascodes in bias_dist, no PMOS cascode in
       bias_core.
     - Schematic: the trim bench prints each stack's VSD margin and IE2/IE1;
       ``make bias-crossings`` runs ss at 70 C and ff at 0 C, 1.62 V outside CI.
   * - DR10
     - round(2048·D/8515) wraps to 0 for D from 8513 to 8515.
     - minor
     - code saturates at 2047.
     - Logic test checks every D from 0 to 8515.
   * - DR11
     - Alternate conversions start in opposite chopper states.
     - minor
     - chop follows + − − + and restarts with the pointer in each reset cycle.
     - Logic test checks chop and the pointer over two consecutive conversions.
   * - DR12
     - Powering up with pd low leaves the logic unreset.
     - minor
     - Illegal states return to the wait state; the datasheet asks for pd high
       while VDD ramps.
     - Logic test starts from random states with pd low and expects a full
       conversion within two conversion times.
   * - DR13
     - The expected μ and LSB assumed ideal diodes; the unit capacitor was
       unsized.
     - minor
     - Cu of 8 x 8 um (about 128 fF) and Cint of 5 units, from a behavioural
       run of the loop.
     - Schematic: the conv bench prints x1's peak. The noise bench (stretch row
       noise) estimates a conversion's noise from .noise, with res_xhigh_po's
       missing thermal noise added; the model bench prints μ and the codes from
       the kit's pnp_05v5 at each corner.
   * - DR14
     - The conversion power could not include the logic.
     - minor
     - power_uw adds OpenSTA's estimate from the conversion's own bits on the
       synthesised netlist, printed apart as an estimate.
     - Schematic and OpenSTA: conversion_power, with each part printed.

Review of the latched controls and the chopper
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - sel, chop and rst_int change on the clock edge that ends phi2 with no
       defined order; if sel reaches a unit before its top plate leaves the
       summing node, part of a step stays in int1.
     - serious
     - phase_gen latches sel, chop and rst_int and passes them on while phi1d
       is high, after phi2 and phi2d have opened and well before phi1 ends the
       sample. The order is in the timing table of the blocks document.
     - Schematic: the phase_gen bench (row control_order, at least 20 ns on
       each side) measures each change against phi2d falling and phi1 falling.
   * - R2-2
     - No transistor run gives ota1 an offset, so a chopper that does not work
       passes every row.
     - serious
     - A short transistor run of int1 with a fixed mismatch sample.
     - Schematic: int1_chop (row int1_chop_offset, at most 1 LSB of
       ramp-weighted charge against the matched run); the planted fault
       int1_chopper_stuck must fail it.

Review of the macro converting at typical
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Under trapezoidal integration at reltol 1e-3 with 1 us steps the
       comparator's latch changed state with no input, and latched lines sat
       between levels, so x1 ran to a rail and the same deck gave codes 990 and
       1003.
     - serious
     - The whole-macro benches use Gear at reltol 1e-4 with device bypass and
       1 us steps, chosen against Gear at 1e-4 with 50 ns steps over 20 cycles
       (design notes). The comparator carries a small load imbalance so that
       its decision on exactly zero input, the first of a conversion, is the
       same under every setting.
     - Schematic: conv and wake print the count of changes of bs outside phic,
       of the held decision outside its window and of each latched line
       outside its window (rows conv_latch_changes and wake_latch_changes, 0 at
       every corner).
   * - R2
     - The units that do not move float between phi1d and phi2d, so the
       pointer unit's step lands on an unheld top node and the summing node
       jumps by about 212 mV.
     - serious
     - Only the line that moves leaves its sample position, with phi2, and
       comes back once its move switch has opened (phase_gen).
     - Schematic: conv prints the largest excursion of either summing node
       from vcm in phi2 and the lowest e1 and e2 (row summing_excursion).
   * - R3
     - The bus decode is a NAND of phi2d with bs and bsb, so a bs between the
       rails closes both switches of a line.
     - serious
     - A latch in phase_gen holds the decision from phic until phi2 rises, and
       the two switches of a line interlock.
     - Schematic: the bus_decode bench holds bs at 0.45, 0.50 and 0.55 of the
       supply through phi2d (row bus_decode).
   * - R4
     - The ideal code came from an unloaded operating point of the sensor,
       about 1.5 LSB from what the array samples.
     - serious
     - code_ideal comes from the conversion's own e1 and e2 at the end of each
       counted phi1; the unloaded figure is printed beside it as the sensor's
       loading error.
     - Schematic: conv prints code_ideal, code_ideal_unloaded and
       sensor_loading_lsb. The model carries the load as the charge that each
       move puts on an emitter line, decaying through the emitter's nVT/IE
       and the line's measured capacitance (about 4.2 pF) before the next
       sampling instant.
   * - R5
     - The ota1, ota2 and int1_chop benches take ideal bias currents.
     - minor
     - A shared bench helper trims bias_core at the corner, finds its
       operating point at the trimmed code and puts bias_core and bias_dist in
       front of each deck, with the unused outputs loaded by their blocks'
       input stacks. ota1's bench also takes its emitter lines from pnp_pair on
       the reference's currents.
     - Schematic and extracted int1 cells: the ota1, ota2 and int1_chop benches
       print the trim code they ran at (rows ota1_phase_margin, ota1_gain,
       ota2_phase_margin, int1_chop_offset).
   * - R6
     - ota2's bias cascode is in triode at ss, 1.62 V, 0 C, and the trim bench
       loads iota2 with a stand-in diode.
     - minor
     - The iota2 cascode is removed, because ota2's two stacked diodes leave it
       no room at 1.62 V. The trim bench loads each output with its block's
       own input stack (ota1's bias diode, ota2's two stacked diodes,
       vcm_gen's input).
     - Schematic: the trim bench prints the least source-drain margin of the
       output stacks (row bias_room, at least 0 mV at every corner).
   * - R7
     - Nothing records that ngspice drops the temperature coefficient of
       res_xhigh_po.
     - minor
     - The trim bench reads the kit's tc1 and tc2 for the resistor body and
       prints them beside the simulated coefficient. The design notes say what
       the master current does in silicon.
     - Schematic: the trim bench prints res_tc_sim_ppm and res_tc_kit_ppm.
       Model: the model bench takes the kit's coefficient and the master
       current's measured power of R (1.03 at tt), so temperature_error holds
       the resistor's drift; the conv bench's model keeps the simulated
       coefficient, to compare like with like (row agreement).
   * - R8
     - The trim step limit of the specification has no figure.
     - minor
     - The trim bench prints the largest step between adjacent codes, as a
       share of the lower current, and whether the codes are monotonic.
     - Schematic: rows trim_step (at most 8 %) and trim_monotonic.
   * - R9
     - A conversion costs 40 to 65 CPU minutes.
     - serious
     - Time points counted per cycle and per edge (design notes); the latch
       window moved into phi1d and phi1 waits for phi2d alone, which removes
       three of ten events a cycle, and device bypass cuts the load time.
     - README CPU table from the CI run; still over the 20-minute aim
       (pending, conv_cpu_time).

Third review (R10 to R15)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Name
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R10
     - The noise figure counted from 250 Hz, below which the ramp filter
       gathers the flicker noise that the chopper moves up, so the text
       understated what chopping does.
     - minor
     - The figure counts from 2.5 Hz, the lowest frequency that the spread of
       100 back-to-back readings sees, with the 0.1 Hz and 250 Hz figures and
       ota1's flicker part chopped and held still beside it.
     - Noise bench at every corner (stretch row noise, an estimate from
       .noise); the folding's band edges have known-answer tests.
   * - R11
     - temperature_error at tt is mostly the code's rounding, and its one
       strong input, the kit's coefficient of res_xhigh_po, is not checked.
     - minor
     - The model bench prints the error of the unrounded code beside the row.
       ``make accuracy-sensitivity`` replays the model at tt and ss with the
       coefficient at 0, 0.8 and 1.2 times and IE2/IE1 1% high and low.
     - Model bench (error_unrounded_c); the target's recorded run in the
       README.
   * - R12
     - Every transistor bench runs the reference without the resistor's
       temperature coefficient, so start-up at ss, 0 C, trim 0000 falls under
       the startup row's 125 nA in silicon.
     - serious
     - bias_core's fixed output mirror grows from 34 to 38 units, which keeps
       code 0000 above 125 nA at ss, 0 C with the kit's coefficient and
       leaves every trim row met.
     - ``make silicon-resistor`` (outside CI) replaces each res_xhigh_po body
       by a resistor of its 35 C value with the kit's tc1 and tc2 and runs
       startup, trim and wake at 0 C and 70 C at both supply ends.
   * - R13
     - The crossing ff at 70 C and 1.62 V was never run.
     - minor
     - Added to ``make crossings``.
     - ``make crossings``; its run is in the README.
   * - R14
     - The logic stays powered with pd high, so the whole macro sleeps at
       about 30 times its analog current, above 100 nA at its fast corner.
     - serious
     - A header switch (logic_switch) cuts the logic's supply while pd is
       high, logic_hold keeps the logic's lines at their reset levels from
       VDD, and the logic's reset is held until its supply is up.
     - Sleep bench at every corner with the switch's drain at VSS (row
       macro_sleep_current); wake bench (rows wake and logic_supply_ready);
       conv bench (row logic_supply_droop); the planted fault
       logic_switch_gate_polarity; ``make logic-leakage`` outside CI.
   * - R15
     - CI needs about 198 CPU minutes, near CI's limit on a 2-core machine.
     - serious
     - Not fixed here. The trim search now runs once in each bench and its
       code is passed on to the block runs.
     - README CPU table from the CI run; conv_cpu_time stays on the pending
       list.

