Design notes
============

Each design failure met on the way, with its cause and its fix, and each place
where the design differs from the plan. Figures are from schematic runs at the
typical corner unless the note says otherwise.

Macro
-----

Emitter lines left open at the top level
  Cause: in the first padtempadc_analog netlist, bias_dist's emitter outputs
  (ie1, ie2) and the sensor's emitters (e1, e2) were separate nets, so the
  sensor had no bias current. The first whole-macro transient showed e1, e2
  and vcm near 20 mV while rst was high, and a first integrator that ramped the
  wrong way. Block benches did not see it because each feeds the sensor from
  its own sources. Fix: bias_dist drives e1 and e2 directly.

vcm held near 0 V through the reset
  Cause: pd discharges vcm to VSS, and while rst is high the integrators tie
  their summing nodes and outputs to vcm. With vcm near 0 V the OTAs' input
  pairs are off, so their outputs only sink (about 45 nA a side in ota1 at
  first, up to the 250 nA of the CMFB sink as vcm rises), which is more than
  the 100 nA that vcm_gen could source. vcm stayed at 11 mV for the whole wait
  and reset cycle, and the first integration after rst fell was lost while vcm
  recovered. Fix: vcm_gen's tail is 1 uA (20/4), so it can source the sinks on
  the way up; vcm now reaches 0.90 V before the reset cycle and the rst
  switches carry about 12 nA. The cost is about 1.6 uW at 1.8 V; a start-up
  boost that is off once vcm is up would save most of it.

Conversion slower than its CPU budget
  Cause: a whole-macro cycle takes about 570 accepted time points and about
  3,800 Newton iterations, clustered in the first microsecond after each clock
  edge (the clock and logic edges, the bus and top-plate switches, the
  comparator), and each iteration loads about 560 BSIM4 devices. With Gear at
  reltol 1e-4 and 50 ns steps a conversion would take about an hour of one
  core. Runs of the first ten cycles (450 us) compared the settings: Gear at
  1e-3 with 1 us steps halved the iterations but moved x1 by 4.4 mV in the
  first integration; trapezoidal integration at 1e-3 stayed within 0.2 mV of
  the Gear 1e-4 reference with the same bits and 40% of its iterations;
  trapezoidal at 2e-3 gave a different bit sequence and was rejected. The conv
  and wake benches use trapezoidal integration at 1e-3. A conversion still
  takes about 40 minutes of one core alone and 56 to 65 minutes in the CI run,
  over the 20-minute budget of the design review (DR8); it is recorded in the
  pending list.

Open: x1 runs to the rail in a few cycles
  Seen in the conv bench at tt (470 to 513 us) and ff (the last cycle): at the
  start of a phi2 x1 jumps by about half a volt, then ota1 slews steadily to
  its rail and stays there until the chopper changes state at the next rising
  edge, when x1 comes back near where the charge balance puts it. e1 dips to
  about 0.12 V at the same moment. The result depends on it and on small
  numerical differences: the same tt deck gave code 990 (0.38 LSB from the
  ideal code, x1 peak 1.77 V) when run outside signoff and code 1003 (12.6 LSB,
  x1 peak 1.73 V) in the CI run, and ss and ff gave 6.6 and 4.1 LSB outside
  signoff against 2.56 and 2.94 LSB in CI. The two runs differ only in the
  ngspice start-up settings (.spiceinit), so the loop is close to an edge
  where a tiny difference changes the bits. The cause is not found yet; it
  stays on the pending list with conversion_tt and conversion.

Open: rst drops for 80 ns at ff after a release
  Seen in the wake bench at ff, 1.98 V, 70 C with pd released 10 ns after a
  rising edge: the latched rst falls at 86.16 us and rises again at 86.24 us,
  in the latch window after the second edge, while the logic holds rst_int
  high; the integrators are released from reset only at 147.27 us. The wake
  figure times the first fall, so at ff it reads 62.2 us where the first
  integration proper begins 91.7 us after the release (both within the 100 us
  row). tt and ss show no such drop. The cause is not found yet; it stays on
  the pending list.

Bias
----

Beta-multiplier core without PMOS cascodes
  Cause: pfet_01v8 needs about 1.0 to 1.1 V of VSG at 6 nA a unit at ss, 0 C,
  so a cascoded PMOS mirror in bias_core left the NMOS pair without headroom at
  1.62 V (DR9). Fix: an uncascoded PMOS mirror of long units (0.5/8), and wide
  lvt self-cascodes under the NMOS pair that hold its drains near 0.15 V.

Trim steps that were not even
  Cause: shorting segments of the core resistor alone changes the current as
  1/R, so the steps grew along the code and the best code left more than the
  budget at one end. Fix: the resistor segments and the output units (34 plus
  the code) move together, so each step is about 5% (DR6); the trim bench's
  worst error over codes and supplies is about 2.2% on the schematic, 3.2% with
  mismatch samples.

IE2/IE1 matching
  Cause: small lvt mirror units gave an IE2/IE1 sigma well above 1%, and each 1%
  moves ΔVEB by about 0.24 mV (DR9). Fix: units of 4/20 with eight repeated
  units for IE2, which gives a sigma of about 0.9% in the mismatch runs.

Start-up from the zero-current state
  Cause: a beta multiplier has a stable state with no current, and the supply
  ramp alone did not always leave it. Fix: a kick node precharged while pd is
  high and coupled up by a 0.2 pF capacitor on the ramp, discharged once the
  NMOS gate rises. The startup bench's planted fault (the kick capacitor tied to
  VSS) shows the current staying near zero without it.

Kit devices repeated with m=
  The kit's own device instances in bias_core and bias_dist use m= for their
  repeated units (one drawn device, mismatch scaled as one device of m times the
  area). This is not an own subcircuit, so the rule on copies holds; the layout
  will draw them as separate units.

Phase generator
---------------

Comparator clocked in power-down
  Cause: phic was NOR2(ck, p1d), so with pd high it still followed the clock,
  and the comparator evaluated and reset on every cycle. The pd bench at ff,
  1.98 V, 70 C averaged about 100 nA over whole clock periods, almost all of it
  in pulses at the clock edges, against about 3 nA between them. Fix: phic is
  NOR3(ck, p1d, pd), which holds the comparator in reset while pd is high; the
  pd bench then gives 5.0 nA.

Latch window too close to phi2d
  Cause: the latch enable was NOR3(ckb, phi2d, x2b), so the latched lines changed
  2 to 3 ns after phi2d fell, against the row control_order's 20 ns, and any
  delay mismatch between the latch path and the bus-switch drivers could let a
  unit change its bus before its switch had opened (second review, case 1).
  Fix: a short RC delay (1 MΩ with a 5 x 5 um MIM capacitor, about 50 ns) on
  phi2d before the enable gate; the phase_gen bench now measures 52 ns after
  phi2d and 166 ns before phi1.

Latches at a metastable operating point in a bench
  Cause: the phase_gen bench starts from an operating point with the supply up
  and the latches closed, and ngspice found the latch that holds rst in its
  metastable state (0.74 V). The first clock edge then pushed it low, which the
  order measurement read as a change outside the window. Fix: the bench starts
  the latches at the levels of their inputs with .ic. The macro benches ramp the
  supply from 0 V, where this does not arise, and the logic holds rst_int high
  through the reset cycle, so a latch that powers up either way is rewritten in
  the first window.

Leakage of minimum-length PMOS in power-down
  Cause: pfet_01v8 with L = 0.15 and W = 0.42 leaks about 2 nA at ff, 1.98 V,
  70 C, so the roughly 60 drivers and gates of phase_gen alone would take the
  60 nA budget. pfet_01v8_lvt is worse (about 270 nA at L = 0.35). Fix: every
  PMOS in phase_gen has L = 0.5 (about 3 pA each).

Power-down without a gated supply
  The plan puts phase_gen's drivers in a gated supply with clamps (DR7). With
  L = 0.5 PMOS the drivers leak a few pA each, so a header switch would save
  almost nothing and add its own drop to every edge. phase_gen instead drives
  every phase, bus and reset line to its open state while pd is high, so no
  switch can close and no node is left to float; the pd bench measures the
  analog supply with the clock running.

Latch windows misplaced with long time steps
  Cause: early conversion runs with a 100 or 200 ns largest step misplaced the
  phase generator's RC delays and latch windows, and the benches were bounded
  to 50 ns. A later comparison of the phase_gen bench with 20 ns and 1 us
  largest steps gave order margins within 3 ns of each other once the
  metastable-latch start above was removed, so the earlier failure most likely
  came from that start. Fix: the .ic start in the phase_gen bench; the conv and
  wake benches now take steps of up to 1 us (see the note on CPU time under
  Macro).

First integrator and its OTAs
-----------------------------

ota1's sign in the integrator
  Cause: the first cut of int1 wired ota1 with its inputs the wrong way round,
  which made the integrator's loop positive. Fix: the wiring between the
  chopper, ota1 and the summing nodes was corrected in int1.

ota1 gain
  Cause: the first cut gave about 67 dB, short of the 75 dB project row, which
  leaves an integrator leak that the incremental loop turns into a code error.
  Fix: a cascoded current-mirror OTA with a weak-inversion input pair, about
  85 dB in the switched-capacitor load (85.3, 84.9 and 85.7 dB at tt, ss and ff
  in the ota1 bench).

Common-mode room at the slow corner
  Cause: at ss, 1.62 V, 0 C the outputs' common mode left the cascodes too
  little room while the CMFB was still settling after pd. Fix: the SC CMFB
  presets its capacitors to the sink bias while rst is high (DR4).

Charge injection that the chopper does not cancel
  Cause: charge from the top-plate and reset switches lands on the summing
  nodes outside the chopper, so any mismatch between the sides is not
  cancelled. Fix: those switches are minimum size and equal on both sides; the
  bus switches are minimum lvt NMOS, sized only for the bus currents.

Logic
-----

Logic leakage above the review's estimate
  The synthesised padtempadc_ctrl (57 flip-flops, 548 cells) leaks
  4.72 uW at ff_100C_1v95 by OpenSTA (the tt conversion's activity on that
  corner's Liberty), about 2.4 uA, against the review's 0.1 to
  0.4 uA at 70 C. xor3 and xnor3 cells, which leak about six times an xnor2, are
  kept out of synthesis. The figure is reported beside the analog power-down row
  (DR5); a gated logic supply is a later mode.

Co-simulation library that fails to load
  Cause: when ngspice cannot open the d_cosim library it prints an error and the
  run goes on with the logic missing. Fix: the conv bench reads the log and
  fails on "Cannot open shared library" and "d_cosim failed to load".
