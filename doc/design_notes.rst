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

Latches that changed state with no cause
  Cause: under trapezoidal integration at reltol 1e-3 with 1 us steps, the
  comparator's output latch changed state with set and reset both low, in
  single steps of about 17 ns, and latched lines sat between levels (second
  review, R1). A bs between the rails in phi2d moved the wrong bus or both,
  which sent x1 to a rail and made the same deck give codes 990 and 1003.
  Fix: the whole-macro benches run Gear at reltol 1e-4 with device bypass and
  steps of at most 1 us. The choice comes from runs of the conv deck through
  the first 20 cycles after a pd release at tt (schematic, ten runs sharing
  eight cores, so the seconds compare only roughly), each held against Gear at
  1e-4 with 50 ns steps: the bits at every edge and x1 just before every edge.

  ======================================  ==========  =======  ====================  ===========
  Settings                                Iterations  Seconds  Bits                  Largest Δx1
  ======================================  ==========  =======  ====================  ===========
  Gear 1e-4, 50 ns (reference)            204,587     629      reference             reference
  Gear 1e-4, 1 us                         180,352     563      same                  0.0003 mV
  Gear 1e-4, 1 us, bypass (chosen)        180,213     463      same                  0.029 mV
  trapezoidal 1e-4, 1 us                  142,774     444      same, 1 latch flip    0.007 mV
  trapezoidal 1e-4, 1 us, bypass          142,134     370      same, 2 latch flips   0.018 mV
  ======================================  ==========  =======  ====================  ===========

  Under trapezoidal integration the latch of the held decision flipped while
  it was closed, with bs steady, about 34 ns before its window opened, and an
  earlier run of the same comparison, before the emitter lines were decoupled,
  took different bits within the first 20 cycles under trapezoidal
  integration, so trapezoidal integration is not used. Raising chgtol to 1e-13
  or more halved the time points and flipped latches; trtol and itl4 changed
  nothing.

  The conv and wake benches count every change of bs outside phic and of a
  latched line outside its window, and the rows conv_latch_changes and
  wake_latch_changes hold that count at 0.

First decision of a conversion left to the solver
  Cause: the reset leaves x1 = x2 = 0 exactly, so the decision in the first
  integration cycle rested on rounding, and runs under different settings took
  different first packets, which made them impossible to compare bit by bit.
  Fix: an off NMOS on one regenerative node of the comparator (about 0.4 fF of
  drain junction) gives the latch a known preference at zero input. In silicon
  the comparator's random offset decides instead. The preference is larger
  than it was meant to be: the 100 kOhm degeneration leaves the inputs little
  transconductance, so capacitance on a regenerative node acts at about
  117 mV/fF, and the 0.4 fF sets an offset of -34.3 to -36.7 mV at x2
  (comparator_offset bench, schematic). The drawn wiring adds about 7 fF to
  each drain node alike and dilutes it to about -20 mV in the extraction. An
  offset at the quantizer is shaped by both integrators, and the conversion
  rows were met with it throughout. benches/comparator.sp, which no
  configuration runs, still expects decisions at +-1 mV and -30 mV about zero
  and fails six of them at tt; it is listed on the pending list.

Summing nodes that jumped at the start of phi2
  Cause: between phi1d and phi2d every sample switch was open, so when the
  pointer unit's bus moved, 0.7 V landed on a top node that no other unit held
  and the summing node jumped by about 212 mV (second review, R2). Keeping the
  line that does not move on its sample did not help alone: its units' bottom
  plates sit on e1 and e2, which the sensor drives with 0.25 and 2 uA, so the
  step went into the emitter lines instead (e1 fell from 0.643 to 0.423 V) and
  the summing node still moved by 218 mV. Fix: only the moving line leaves its
  sample (phase_gen), and each emitter line carries 4 pF of MIM in pnp_pair.
  The first cycles at tt then give 60 mV from vcm and 101 mV between the
  summing nodes, e1 dips by 16 mV and is back at its unloaded 0.64326 V by the
  end of each phi2 (the chosen run of the comparison above). ota1's
  short-circuit transconductance, from DC sweeps of the differential input on the
  schematic at the three corners (outside CI), falls to half at 72 to 84 mV
  and to a tenth at 143 to 167 mV, where its pair has steered all of its tail.
  The row summing_excursion holds the difference of the summing nodes in phi2
  within 140 mV, so ota1 may slew briefly at the start of phi2 but never loses
  its input pair; it then settles linearly within the phase. Over whole
  conversions (conv bench, schematic, CI run of commit 8f170ea) the difference
  peaked at 104.4 mV at tt and 96.0 mV at ff, but at 145.4 mV at ss, in cycles
  with bs = 1, over the limit. With ota1, cmfb1 and cap_array1 extracted and
  the iota2 cascode removed (R6), the conv bench gives 99.9 mV at tt,
  111.9 mV at ss and 87.2 mV at ff (signoff sim at each corner, and the same in
  the CI run of commit de22735), so the row is met. The extracted array puts about 140 fF more on each input group's top
  node than its 13 units (1880 fF against 1742 fF), which takes up part of the
  step before ota1 answers; the runs did not separate that from the other
  changes.

Bus decode from a level of bs
  Cause: the bus lines were NAND gates of phi2d with bs and bsb, so a bs
  between the rails closed both switches of a line, which shorted e2 to VSS
  or e1 to e2 (second review, R3). Fix: a latch holds the decision from the
  rise of phic until phi2 rises, and each line's sample and move switches wait
  for each other to open. The bus_decode bench holds bs at 0.50, 0.45 and 0.55
  of the supply through phi2d; the two switches of a line never reach more
  than 10.1 mV together (schematic, CI run of commit 8f170ea).

Conversion slower than its CPU budget
  Cause: a cycle costs about 1,400 accepted time points, almost all in bursts
  of 120 to 270 points at each switching event, where the solver steps at 5 to
  20 ps through the driver edges, and each iteration loads about 600 BSIM4
  devices. Counted on the 20-cycle runs (ngspice rusage and the time points of
  the saved table, tt): ten events a cycle gave about 1,900 accepted points;
  moving the latch window into phi1d (the latches then open with an edge that
  exists anyway) and letting phi1 wait for phi2d alone left seven events and
  about 1,500 points. Slower edges from the logic's bridges and larger
  maximum steps changed the iterations by under 1%. Device bypass cuts the
  load time by about a quarter at the same bits. A conversion still takes
  35 to 51 minutes of one core (conv bench cpu_minutes at the three corners,
  in signoff sim runs and in the CI runs of commits 8f170ea and e7a70b3), and
  35.3 to 46.9 minutes with int1's drawn cells extracted (CI runs of commits
  de22735 and 7073ce2, the same circuit), over the 20-minute aim of DR8; it
  stays on the pending list.

Where a conversion's time goes
  Measured on the conv deck of commit d7a92ed at tt, run again outside
  signoff with ngspice's rusage and with every node saved for a few cycles
  (four to eight runs sharing eight cores, so the seconds compare only
  within one batch). The CI run's table holds 1,737 accepted points a cycle
  after the release. About 1,550 of them fall in eight bursts a cycle, one
  after each edge of the clock and of phase_gen's three delays, each 160 to
  270 points over 15 to 40 ns with steps down to 1 to 7 ps. A burst is a
  chain of about eight gates switching one after another (the clock buffers,
  a delay's slow inverter, the NOR gates of the phases, the bus requests and
  their drivers), then the int1 buses settling, and each stage takes 40 to 65
  points. Over the first 12 cycles the solver made 98,800 Newton iterations
  for 21,566 accepted and 8,394 rejected points (28%, almost all rejected by
  the truncation test), and spent 310 of 479 s loading devices, 80 s
  factoring and 26 s solving. The deck holds 734 MOSFETs (phase_gen 306,
  int1 131 with sw_int1's 92 switches, int2 50, the logic's output cells and
  edge load 94, logic_hold 37, bias_dist 34, the comparator 29, bias_core 27,
  logic_switch 17, vcm_gen 9), 31 res_xhigh_po bodies and 413 capacitors
  from the three extracted cells, in 4,151 equations, because the kit's
  MOSFET model gives each device three body nodes. A run of four cycles with
  each res_xhigh_po body replaced by a linear resistor (a diagnostic only)
  loaded in 34.0 s against 65.9 s and finished in 55.9 s against 98.2 s:
  the kit's resistor is a behavioural body whose expression ngspice
  evaluates at every iteration, about 29 us an instance against about 1.3 us
  a MOSFET, so its 31 instances took about 43% of the run.

  Settings were held against a reference of Gear at reltol 1e-4 with steps
  of at most 50 ns and no bypass, over 20 cycles from the release at each
  corner (bits at every edge, x1 1 us before every edge, latch changes).
  ngspice sets trtol to 1 whenever the deck holds XSPICE devices, which is
  why the trtol trial of the note above changed nothing.

  ==========================================  ================  ====================  ===========  ==============
  Settings (24 cycles from the start)         Accepted points   Bits (tt, ss, ff)     Largest Δx1  Latch changes 
  ==========================================  ================  ====================  ===========  ==============
  reference, 50 ns                            55,183 (tt)       reference             reference    0, 0, 0
  KLU, trtol 1 (chosen)                       42,559 (tt)       same, same, same      0.033 mV     0, 0, 0
  KLU, trtol 7 (set xtrtol=7)                 21,958 (tt)       same, same, same      6.9 mV       57, 70, 84
  KLU, trtol 7, no bypass                     22,108 (tt)       differ, differ, -     537 mV       59, 67, -
  KLU, trtol 3 (12 cycles)                    15,130 (tt)       -                     -            4 (tt)
  KLU, trtol 7, reltol 1e-3                   6,402 (tt)        -                     -            time step too small at ss, x1 at 1.07 V at ff
  KLU, Gear maxord 3 or 4                     42,556 (tt)       -                     -            -
  ==========================================  ================  ====================  ===========  ==============

  Under trtol 7 the sel and rst latches took their next value about 25 ns
  before their window opened, in one step of about 1.7 ns with en at 0 V,
  so a looser truncation test is not used. KLU factors the matrix in less
  than half the time at the same points: 337 s against 479 s on the 12
  cycles. Gear's order changed nothing.

  Fix, as far as it goes: the whole-macro benches and the pd, sleep,
  phase_gen, bus_decode and int1_chop decks factor with KLU, and vcm_gen's
  divider is two res_xhigh_po bodies of 1,200 um in place of sixteen of
  150 um (the same resistance and ratio), which cut a 24-cycle run from
  552 s to 461 s. bias_core's resistor is drawn as five meanders of unit
  strips, one body a segment, where 49 unit bodies would have added about
  half an hour to every conversion. The conversion still takes more than
  its 20 minutes: the remaining cost is the points of the bursts, which only
  a phase generator with fewer gates in series would cut, and the resistor
  bodies of bias_core, the comparator, phase_gen's delays and logic_switch.
  With the four cells of the front end and the comparator drawn, their
  extractions add 415 more capacitors (bias_core 122, bias_dist 156,
  pnp_pair 3, the comparator 134) and split bias_core's 27 transistors into
  188 fingers, which cost a four-cycle run 18% (110 s against 93 s with
  bias_core's schematic). scripts/merge_fingers.py writes the front end's
  extraction with each transistor's fingers as one device with mult and m,
  as the schematic has them, and drops devices with every terminal on one
  net (the pair's twelve dummy PNPs); each cell's own configuration keeps
  signoff's extraction. The trim bench gives the same figures on both
  (bias_trim 1.2174% at tt). A conversion now takes 38.4 (tt), 38.4 (ss)
  and 37.4 (ff) minutes of one core and a wake run 4.5 to 4.6 minutes
  (signoff sim at each corner on commit 10c05d1, three runs sharing eight
  cores), against 69.4 to 75.8 and 12.4 to 13.2 minutes in the CI run of
  commit d7a92ed. It stays on the pending list (conv_cpu_time).

  Further trials on commit 5e0f36e: the conv deck that `signoff sim` wrote
  at each corner, run outside signoff for 6, 12 or 20 cycles after the
  release with ngspice's rusage, the bits, x1 and the latch changes read by
  the conv bench's own measurement code.

  ==============================================  ===========  ===============  ==========  =========================================
  Trial                                           Cycles       Accepted points  Iterations  Outcome
  ==============================================  ===========  ===============  ==========  =========================================
  as used (trtol 1)                               12, tt       27,053           123,223     reference of the rows below
  every res_xhigh_po body linear (diagnostic)     6, tt        11,633           -           11% less CPU (11,379 points as used)
  comparator's dummies dropped (merge_fingers)    12, tt       27,087           123,516     1% less CPU; not kept
  trtol 2 (set xtrtol=2)                          20, tt; ff   32,712; 32,385   159,513;    none at tt; 7 changes of bsh at ff
                                                                                156,985
  trtol 3                                         12, tt; ff   18,981; 18,659   97,338;     15 latch changes at tt, 6 at ff
                                                                                94,557
  trtol 3, pg_latch's feedback pair at L=0.15     12, tt; ff   18,624; 18,259   94,770;     31 at tt, 20 at ff
                                                                                92,233
  trtol 7                                         12, tt       13,888           77,546      27% less CPU; 49 latch changes
  reltol 1e-3 with trtol 0.1                      12, tt       30,338           126,173     no gain
  vntol 1e-5; 1e-4                                12, tt       28,392; 29,343   126,025;    no gain
                                                                                127,477
  ==============================================  ===========  ===============  ==========  =========================================

  ngspice puts trtol back to 1 when the option asks for more (only `set
  xtrtol` overrides it), so an `option trtol=2` run repeats the reference
  point for point. Under trtol 7 the sel0, sel1 and chop latches changed
  together in one step of 1.9 ns, 17 ns before en rose, with en at 0 V and
  their inputs still: the store nodes of all three moved by 0.87 to 1.73 V
  in that one step, which no current in the circuit accounts for. The solver
  found the latch's other state in a step that the looser truncation test
  let through. Under trtol 2 at ff, bsh fell from 1.98 to 0.13 V against its
  own input in one step of 0.85 ns, 26 ns before its window opened. Stronger
  keepers made it worse, so the truncation tolerance stays at 1.

  What remains is the number of edges a cycle and the cost of a point. A
  cycle at tt holds about 1,650 accepted points, 98% of them in the 3 us
  after each clock edge, in four bursts of 50 to 280 points: at 0, 200, 320
  and 440 ns after the rising edge and at 0, 200, 415 and 540 ns after the
  falling edge, phase_gen's delays apart. Of the 2,362 points with steps
  under 5 ns in one cycle, the node whose slope changed most lay in
  phase_gen or on its output lines at about 1,600, in the comparator at 164,
  in int1 at 117 and in the logic's edge load at 56. The gap of at least
  200 ns between phi1 and phi2 that the comparator needs keeps the bursts
  apart. An attempted time point costs about 3.3 Newton iterations (an
  accepted one 4.6, with the rejected ones), every device loaded at least
  once (load 64% of the run, factoring 18%, solving 5%). The CPU
  time of a run also depends on what runs beside it: the same 12-cycle run
  took 140 to 143 s of CPU beside one other run, 155 s beside two and 218
  to 230 s beside five. A whole conversion at tt with nothing else on the
  machine (signoff sim on commit 5e0f36e, one thread) took 24.2 minutes of
  wall time from the bench's start to the transient's table, so about as
  many of CPU, against 37.9 CPU minutes in the CI run of that commit with
  up to eight runs on eight cores; its bits gave the same code, 1003. That
  bench then stopped at the logic's power estimate, because the synthesised
  netlist had not been built in that checkout, so it printed no
  cpu_minutes. In the clean-clone CI run of commit 22bd9d6, the same
  circuit, the three conversions took 31.1 to 31.4 minutes each and .ci/run
  154.0 CPU minutes in all. conv_cpu_time and ci_cpu_time stay on the
  pending list with these figures.

A phase generator with fewer gates in series
  Trials on the circuit of commit d2ec571, each run for the 12 cycles after
  the release by the conv deck that `signoff sim` wrote at tt (and at ff or
  ss where the table says so), with ngspice's rusage, the bits and the latch
  changes read by the conv bench's own code. CPU seconds compare only within
  one batch of runs started together; the machine's load moved the same run
  from 137 to 272 s between batches.

  A run with every node saved over two cycles at tt counted about 150
  crossings of mid-supply a cycle on phase_gen's nodes, its lines, the
  comparator and the logic's edge load, in bursts of 15 to 20 crossings a few
  nanoseconds apart, at about 13 to 16 accepted points each, with the internal
  nodes of the NOR3 stacks among them.

  =====================================================  ===============  ==========  ======================  =========================
  phase_gen variant (12 cycles)                          Accepted points  Iterations  CPU s, variant : base   Bits, latch changes
  =====================================================  ===============  ==========  ======================  =========================
  as in commit d2ec571 (306 MOSFETs, three RC delays)    27,053           123,223     reference               reference, 0
  A: the two bottom-plate delays as starved inverters    26,674           121,080     139.4 : 136.9           same at tt, ss, ff; 0
  into 10 x 10 um MIM (no resistor), the decision gap
  as one RC delay that resets at once with phi1d
  B: A, and the sel and chop latches' own inverters      26,371           119,554     160.7 : 191.6           same at tt, ss, ff; 0
  sized to drive the lines (two drivers less a line)
  C: B, and phi1b, phi2b, phicb as driver-sized NAND3    25,163           110,997     171.7 : 197.3           same at tt, ss, ff; 0
  gates of clk or its complement (no ck, no NOR3), the
  latches opened by phi1d itself (240 MOSFETs)
  D: C, and the bus lines from driver-sized gates        24,902           109,517     171.9 : 197.3           same at tt; 0
  C with clock edges of 0.5 ns in place of 2 ns          25,300           110,924     no gain                 same at tt; 0
  latch inverters as drivers alone (kept, 250 MOSFETs)   27,048           123,527     141.5 : 154.1           same at tt, ff; 0
  =====================================================  ===============  ==========  ======================  =========================

  Merging the delays into fewer bursts changed the points by 1.4%: a burst
  costs its crossings, not its distance from the next one. The lines' own
  drivers and the fewer devices cut the time of a point.

  Variant C, with its cells drawn as schematics, met every row of the conv,
  wake, phase_gen, bus_decode and sleep benches at the three corners (signoff
  sim, nine runs sharing eight cores: codes 1004, 918 and 1139, conversions
  of 28.9, 27.3 and 26.4 minutes of one core, control_order 32.5 to 65.1 ns,
  phi1 to phi2 216 to 447 ns, latch changes 0). The pd bench at ff did not
  finish within its 30 minutes: in power-down the solver took steps of about
  5 ns where the old circuit takes 5 us. The same deck without the
  co-simulated logic ran 200 us in 6 s, so the steps come with the truncation
  tolerance of 1 that the logic's XSPICE devices impose, yet a tolerance of 7
  did not cure it, nor did itl4 = 50, a 1 TOhm shunt on every node, ideal
  capacitors or 1 um devices in the short delays; abstol = 1e-11 helped
  only in part. Taken one change at a time on the old circuit, the short
  delays alone stalled the same way during the supply ramp and the latch
  drivers alone ran as before. The cause was not found, so commit aaacd0c
  took only the latch drivers: each sel and chop latch drove its line and
  its complement with its own two inverters at pg_drv's size (cell
  pg_latchd), which removed 28 drivers and 56 MOSFETs. The 12-cycle run then
  took 8% less CPU at the same points and bits. The pd deck at ff that the
  CI run of commit aaacd0c wrote, run again outside signoff beside a copy
  whose phase_gen is that of commit d2ec571, both started together, took
  399 s of CPU for 19,146 accepted points against 473 s for 19,104, so the
  power-down runs did not stall with the latch drivers.

  Cause of the revert: in the clean-clone CI run of commit aaacd0c the
  conversion at ss stopped at 3.764 ms, about 122 cycles after the release,
  with ngspice's "timestep too small" (a step of 1.25e-18 s) at the internal
  drain node of the comparator's device x7; the conversions at tt and ff
  ended with codes 1004 and 1140 (1003 and 1139 before), no latch change,
  in 91.1 and 91.6 minutes of one core on a slower machine (below). Only
  the 12- and 20-cycle trials at the three corners and the other benches
  had been run on that circuit before it was committed, never a whole
  conversion at ss. Fix: phase_gen goes back to the circuit of commit
  d2ec571, whose whole conversions met every row at the three corners in
  the CI run of commit 22bd9d6, and the latch drivers wait until a whole
  conversion at every corner has been run on them. conv_cpu_time and
  ci_cpu_time stay on the pending list.

  A looser truncation test on the circuit with the latch drivers (commit
  aaacd0c): the conv deck that `signoff sim` wrote at tt and ff, run outside
  signoff for the 20 cycles after the release, five to six runs sharing
  eight cores, the bits and latch changes read by the conv bench's own code.
  The rows at tt and the row of trtol 2 with bypass at ff ran without the
  project's ngspice start file (no ngbehavior=hsa), the other three with it;
  the bits of each corner agree across all rows.

  ====================================  ======  ========  ========  ==========  ======================
  Settings (20 cycles)                  Corner  Accepted  Rejected  Iterations  Latch changes
  ====================================  ======  ========  ========  ==========  ======================
  as used (trtol 1, bypass)             tt      44,307    17,315    201,995     0
  trtol 2 (set xtrtol=2), bypass        tt      35,384    14,119    172,449     bsh 1
  as used (trtol 1, bypass)             ff      43,811    17,343    198,819     0
  trtol 2, bypass                       ff      34,935    14,121    169,423     bsh 7
  trtol 2, no bypass                    ff      34,726    13,899    167,161     0
  trtol 3, no bypass                    ff      30,529    12,349    154,484     rst 1
  ====================================  ======  ========  ========  ==========  ======================

  The latch drivers did not cure the flips of bsh under trtol 2: at ff, 141
  ns after the clock's falling edge, with every input of the latch still,
  bsh fell from 1.98 to 0.13 V in one step of 0.85 ns that followed steps of
  27, 21 and 13 ns, and hen and henb moved by 21 and 26 mV in the same step
  with nothing else in the table moving. With device bypass off the
  same tolerance gave no change at ff, so the flips come with bypass and the
  looser test together; why the solver accepts the other state was not
  found. Without bypass, the 16% fewer iterations of trtol 2 mostly go to
  the loads that bypass saves: the two ff runs of 'as used' and 'trtol 2, no
  bypass', started together, took 1,051 and 1,008 s of CPU, 4% apart, which
  does not justify holding a new setting against the 50 ns reference at
  every corner. The truncation tolerance and bypass stay as they are.

  A run of the tt deck with every node saved counted 344 crossings of
  mid-swing in two cycles after the release, 3,440 accepted points: 184 on
  phase_gen's internal nodes, 64 in the comparator, 61 on the modulator's
  phase and bus lines, and 12 in the logic's output cells, about ten points a
  crossing.

  The runs of commit aaacd0c above were made on a machine two to four times
  slower than the one of the earlier trials and CI runs. In the clean-clone
  CI run of commit aaacd0c the model
  bench printed 0.76 CPU minutes at tt against 0.35 to 0.37, int1_chop took
  12.3 minutes against 3.2 to 3.4, the flow 5.5 against 2.6, and the
  conversions at tt and ff printed 91.13 and 91.58 CPU minutes, against
  31.24 and 31.14 in the CI run of commit 22bd9d6 on a circuit with more
  devices; the conv deck at tt took about 26 ms of CPU an accepted
  point in the trials on that machine (780 s for 30,279 points over the 17
  cycles after the release) against about 5.2 ms (141.5 s for 27,048 points)
  in the trials above. CPU minutes from the two machines are not compared.
  The conv bench's time-out in the sign-off configuration, a guard against
  a hung run, was 100 minutes of wall time; it is 180 minutes now, so that a
  conversion on the slower machine is judged on its rows.

Trapezoidal integration in the whole-macro runs
  Trapezoidal integration allows longer steps than Gear for the same local
  truncation error, so it was tried on the circuit of commit 08b48ad. The
  conv deck that `signoff sim` wrote at each corner (schematic, with the
  drawn cells extracted) was run outside signoff for the 20 cycles after the
  release, with the bits, x1 1 us before each
  edge and the latch changes read by the conv bench's own code. The
  reference is Gear with steps of at most 50 ns and no bypass. The runs were
  made on a third machine (eight AMD EPYC cores), where the conv deck at tt
  took about 13 ms an accepted point. The first three rows below ran in one
  batch and their seconds are wall time from the deck's start to its table.
  The other rows ran in a second batch of seven runs and give CPU seconds.

  ====================================  ======  ========  ======  ==================  =================
  Settings (20 cycles)                  Corner  Accepted  Seconds Bits                Latch changes
  ====================================  ======  ========  ======  ==================  =================
  as used (Gear, bypass)                tt      42,457    560     same as reference   0
  trapezoidal, bypass                   tt      31,317    414     same                bsh 10, rst 1
  reference (Gear, 50 ns, no bypass)    tt      55,163    796     reference           0
  trapezoidal, no bypass                tt      31,177    573     same                bsh 10, rst 1
  trapezoidal, no bypass                ss      32,198    645     same                0
  trapezoidal, no bypass                ff      30,959    596     same                bsh 8
  reference                             ss      55,985    927     reference           0
  reference                             ff      55,118    894     reference           0
  ====================================  ======  ========  ======  ==================  =================

  At tt, x1 stayed within 18 uV of the reference with bypass and 7 uV
  without, against 13 uV for the settings as used. In the flips read (the
  first four at tt with bypass, the first two at ff without), bsh took the
  other state 31 to 34 ns before its window opened, in one step of 1.7 to
  3.1 ns that followed steps of 15 to 42 ns, while bs
  sat at the held level, so the latch moved against its own input. A run
  of the first 105 us at tt that saved the latch's own nodes showed store,
  bsh and bshb jump together in that one step while hen, henb, bs and every
  gate before them stayed still, and the lines around it then alternated in
  sign from step to step, as trapezoidal integration rings. The window put
  the latch back when it opened. That is the solver's, as with the looser
  truncation tests above. Without bypass the points that trapezoidal
  integration saves go to the device loads that bypass skips. Gear stays in
  use.

  At 560 s for the 772 us of the first row, a whole conversion of 4.16 ms
  on the EPYC machine costs about 50 minutes. The clean-clone CI run of
  commit 1fd7d9b on that machine printed 49.05 (tt), 44.58 (ss) and 47.43
  (ff) CPU minutes, more than twice the aim of 20, and on the slower machine
  of commit aaacd0c a conversion took nearly five times the aim. Neither the
  solver's settings nor the phase generator variants above come near that.
  Only a circuit with far fewer crossings or devices a cycle would, so
  conv_cpu_time and ci_cpu_time stay on the pending list.

x1 at its rail
  The rail events of the first runs came from R1 and R3 together: a flip of bs
  in phi2d moved the wrong bus or both, ota1 slewed to its rail and stayed
  there until the chopper changed state. Under the settings above, with the
  held decision and the emitter decoupling, x1 peaks at 0.414 V at tt, 0.409 V
  at ss and 0.379 V at ff, and the codes are 990, 907 and 1123 against ideals
  of 990.40, 906.60 and 1122.90 (conv bench, schematic, signoff sim at each
  corner and again in the CI run of commit 8f170ea). An earlier run at tt with
  the held decision and the new bus lines, but before the emitter decoupling
  and the move of the latch window, under Gear at 1e-4 without bypass, gave
  code 990 against 989.49 with x1 at 0.488 V and took 60.8 minutes of one
  core.

Crossings of the ranges
  `make crossings` runs the shortest bench of each block (startup, trim,
  phase_gen, bus_decode, pd, ota1, ota2) at ss at 70 C, at ff at 0 C and
  1.62 V, and with the passives against the transistors (ss with resistors
  and capacitors low, ff with both high), outside CI. In its run on the
  circuit of commit de22735, every row is met at every crossing
  except bias_trim at the two temperature crossings, where the bench reads
  the master current at 70 C and 0 C against its 35 C target (+10.9% and
  -9.5%). That is the current's drift over temperature, which the row does
  not bound: it is stated at 35 C, where the part is trimmed. The power-down
  failure that the first crossing run found has its own note below.

rst drop at ff after a release
  The latched rst dropped for 80 ns at ff under trapezoidal integration. Under
  the settings above and with the latch window in phi1d, the wake bench at ff
  counts no latch change and gives 91.8 us (wake bench, ff, schematic).

Power-down current at ss, 70 C
  Cause: the pd bench's operating point at zero supply found the comparator's
  tail nodes, which float while phic is low, at 117 kV through the bodies of
  its degeneration resistors (res_xhigh_po), with the input pair's sources
  below ground, and the transient kept that state: 42.7 uA at ss, 1.62 V,
  70 C (`make crossings`). The same deck under ngspice's default
  compatibility mode gave 2 nA, and finer maximum steps (1 us and 0.2 us) did
  not remove it, so it was the operating point and not the step. Fix: every
  source of the pd bench starts at 0 V, so the bench starts its transient from
  all nodes at 0 V (uic); the crossing then gives 2.15 nA.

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

ota2's bias cascode without room
  Cause: bias_dist fed iota2 through a cascode, and ota2's input stack is two
  stacked diodes, so at ss, 1.62 V the cascode sat in triode (a margin of
  -32.9 mV at 35 C, trim bench with the stand-in diode, second review R6).
  The trim bench had loaded each output with one stand-in diode, which hid
  it. Fix: the iota2 cascode is removed, and the trim bench loads each output
  with its block's own input stack. At ss, 0 C, 1.62 V the least margin is
  then 85 mV (the output to the core's second NMOS) and iota2 keeps 205 mV
  (trim bench, schematic, `make bias-crossings`).

Trim step and the resistor's temperature coefficient
  The trim bench prints the largest step between adjacent codes as a share of
  the lower current: 5.17% at ss and 5.18% at ff, with every code monotonic
  (schematic, signoff sim of the trim bench at 35 C and 1.62 to 1.98 V), under
  the 8% of the specification. It also prints the temperature coefficient of
  res_xhigh_po over 0 to 70 C, as ngspice simulates it (-0.4 ppm/K, the body
  is a behavioural resistor that drops it) and as the kit's model states it
  (tc1 of -1.47e-3 less 5e-7 a sheet ohm, so about -2,480 ppm/K at tt and
  -2,630 ppm/K at ss with the high resistor corner).

Master current in silicon
  The beta multiplier sets its current by I = 2 / (μn Cox (W/L) R²) (1 - 1/√K)²,
  so it moves with the resistor's coefficient twice and against the
  mobility's. The simulation keeps R fixed over temperature and shows only the
  mobility term. With the kit's coefficient R falls by about 16% from 0 to
  70 C, which raises the master current by about 30% from 35 to 70 C and
  lowers it by about 16% from 35 to 0 C, beyond what the simulation shows.
  IE2/IE1 is a mirror ratio and does not move, so ΔVEB is unchanged, but both
  VEBs rise by kT/q ln(I/I35): about 8 mV at 70 C and -4 mV at 0 C. With
  μ = 12ΔVEB / (12ΔVEB + VEB2) and a denominator near 1.25 V, the first-order
  estimate after a one-point trim at 35 C is an error of about -2.5 C at 70 C
  and +1 C at 0 C, more than the temperature_error row allows. The
  real-number model carries the kit's coefficient, so its temperature error
  rows will give the figure; a resistor with a smaller coefficient in
  bias_core, or a second trim point, is the repair to weigh then.

Start-up at code 0000 with the resistor's own coefficient
  Cause: ngspice drops res_xhigh_po's temperature coefficient, and with the
  kit's (tc1 about -2,630 ppm/K at ss) the resistor rises 9.6% from 35 C to
  0 C. The master current, about R to the power -1.03, then settled at
  117.4 nA at ss, 0 C, 1.62 V and trim 0000 (``make silicon-resistor``, on
  the working tree of this change before the fix), under the startup row's
  125 nA, where the simulation without the coefficient gives 129.0 nA. Fix:
  bias_core's fixed output mirror has 38 units in place of 34, which moves
  the whole trim range up by about 12%. The same run on a copy with 38 units
  gave 131.2 nA at code 0000, trimmed codes of 9 at ss and 3 at ff, steps of
  at most 4.99%, bias_trim at most 2.61% and bias_trim_mismatch at most
  2.77%.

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
  phi2d before the enable gate gave 52 ns after phi2d and 166 ns before phi1.
  The latches now pass their inputs while phi1d is high instead, which needs
  no delay of its own (see the note on CPU time under Macro); the phase_gen
  bench measures about 95 ns after phi2d and 14.9 us before phi1 falls.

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
  every phase, move and reset line to its open state while pd is high and
  leaves the sample lines closed, so no bus is left to float; the pd bench
  measures the analog supply with the clock running.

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

Layout of the first integrator
------------------------------

The three drawn cells are written by short Magic scripts in layout/ (`make
layout`), and every bench that holds them simulates their extraction with
capacitance only. Figures below are from each cell's own configuration
(signoff run, extracted, at tt, ss and ff).

cap_array1 pattern
  The 64 units of 8 by 8 um sit on a 12 um pitch: a ring of 28 dummies with
  both plates on VSS, and a 6 by 6 core of 13 input units and 5 integration
  units a side. The script draws the P side's units and wires, then the same
  shapes turned 180 degrees about the centre for the N side, so the two
  sides' top-plate routes are alike in length, layer and crossing. A group of
  13 or 5 units on an even grid cannot have its centroid on the centre, so the
  pattern takes the nearest it can: the input groups' centroids are 0.92 um
  apart in x and 2.77 um in y, the integration groups' 2.4 um in each axis.
  Both sides' top plates extract to the same capacitance (1880.1 fF input and
  730.9 fF integration at tt), and the planted fault that marks one integration unit
  as an input unit fails LVS.

Substrate under the array
  Cause: the first cut of cap_array1 had no substrate contact, so Magic put
  the plates' and lines' capacitance to the substrate on a floating node
  (156 fF to VSS), which a bench would not load. Fix: a substrate tap under
  each VSS spine.

cmfb1 sense error
  The cmfb1_sense bench drives the outputs 50 mV above and below vcm with
  0.4 V of differential swing and reads cmc after 60 cycles against vref plus
  the outputs' common mode less vcm. The schematic gives 4.4 mV at tt and
  9.2 mV at ff; the extraction adds 2 to 4 mV from the coupling of the phase
  tracks into cmc (6.8 mV at tt and 12.8 mV at ff). The row's 20 mV is a tenth
  of the 0.21 V that each output moves about vcm.

Phase margin read a whole turn off
  Cause: in ota1's hold configuration alone, the loop gain turns through
  +180 degrees between 10 Hz and 1 kHz, where it is still above 70 dB (the DC
  law that holds cmc through 1 Gohm leaves a pair of right-half-plane poles in
  the broken loop). The margin measurement unwrapped the phase from DC and
  read 425 degrees, so the least of hold and integration was taken from the
  integration phase (88 degrees) and hid hold's 64.5 degrees. Fix: the
  measurement takes the lag at the crossing within one turn; its tests hold a
  loop with a whole turn above unity gain, in both directions, and a loop that
  lags past 180 degrees.

Layout of the front end and the comparator
------------------------------------------

pnp_pair, bias_dist, bias_core and the comparator are drawn by Magic scripts in
layout/ as well, and every bench that holds them simulates their extraction
with capacitance only. Figures below are from each cell's own configuration
(signoff run, extracted, at tt, ss and ff).

Sensing pair in a cross-quad
  Two single PNPs cannot share a centroid, so each emitter line now has two
  pnp_05v5_W3p40L3p40 units in parallel, placed as a cross-quad inside a
  ring of twelve dummies with every terminal on VSS. Doubling both emitter
  areas lowers VEB by about kT/q ln 2 (643.3 to 625.2 mV at tt, pair alone)
  and leaves ΔVEB within 0.05 mV, so the fixed transfer was fitted again
  (scripts/fit_temperature.py on the model bench at tt with the extracted
  sensor and bias): the codes rose by about 11 to 17 LSB over 0 to 70 C.
  Each emitter line crosses the array on two metal2 tracks in the order e1
  e2 e1 e2, so the lines have the same layers, lengths and neighbours.

bias_dist's 1:8 as one column
  A 3 by 3 block of 21 um long devices spreads the units further apart than
  one column does, so the nine units sit in one column (dummy, four IE2
  units, the IE1 unit, four IE2 units, dummy), each cascode beside its main
  device in the same order. Cause of the first Magic errors (LU.3): with one
  N-well tap column at the left edge, the cascodes and the right halves of
  the mains were more than 15 um from a tap. Fix: a second tap column on the
  right, joined to the first by a metal1 bar.

bias_core's resistor as five meanders
  The first drawing took the resistor from 49 unit bodies of 2.6 um in
  series, in the schematic and in the layout. Each res_xhigh_po body costs a
  whole-macro run about as much as 25 transistors (see 'Where a
  conversion's time goes'), so 44 more bodies would have added about half
  an hour to every conversion. Fix: each segment is one body drawn as a
  meander of identical 2.43 by 0.69 um strips at one pitch (34, 8, 4, 2 and
  1 strips), joined by poly turns, in one block with floating dummy strips
  at its ends. The kit's snake generator could not serve: its end strips
  come out 0.52 um longer than the inner ones, and it puts no metal over its
  contacts. Plain U-turns extract at -0.21 um each, which made the 7 to 8
  step 3.97%; each turn now stands 0.185 um past the strip ends, so that it
  extracts as 0.16 um, the length of one pair of contact heads, and every
  segment extracts as its strip count times 2.59 um. Silicon may read a
  turn a few hundredths of a micron longer than Magic does (an estimate).
  The planted layout faults paint a contacted poly strap across one turn of
  R8, which LVS and the row's step check both catch.

Comparator drawn symmetric
  The input devices sit in one mirror-image row (dummy, 1PA, 1NA, 2P | 2N,
  1PB, 1NB, dummy), the eight degeneration segments in the same slot order
  below them, and the latch and resets mirrored about the same axis. Cause
  of the first layout's own -8 mV: the offset device's connecting metal had
  no counterpart on the other side, and one phic line on the axis passed
  over the crossings. Fix: a mirrored copy of that metal, trimmed to balance,
  and phic on two lines off the axis. Without the offset device the
  extraction decides within 0.7 mV of zero.

Benches that named schematic devices
  The trim bench's stack margins, the model's resistor probe and the noise
  bench's resistor list named bias_core's and bias_dist's devices as the
  schematic does (xcore.xmo0, xcore.xr0), and the extraction names them X8 or
  X69 and splits a device into its fingers. measure/extracted.py finds each
  schematic device again in the netlist that the bench runs, by its model
  and its nets; where the extraction lost a net's name (the eight IE2 units'
  middle nodes), it binds the net once, through the device that pins it
  down, so each unit keeps its own cascode.

Model
-----

Sheet resistance that ngspice would not override
  Cause: the kit defines sw_sky130_fd_pr__res_xhigh_po_rs with a GAUSS term
  outside the braces, and ngspice then ignores both alterparam and a later
  .param for it, so the first run of the resistor sensitivity showed no change
  in the resistor body. Dropping the GAUSS term made the parameter writable but
  shifted every mismatch draw, so the sweep of a mismatch sample no longer
  matched its own trim search (248.3 against 250.7 nA at the same code). Fix:
  benches/model_blocks.py copies the kit's resistor parameter file into the run
  folder with a scale parameter written into that one line and the GAUSS term
  kept, and checks that the printed body value moves by exactly the scale
  (277405.4 to 280179.4 ohm at tt, master current 249.02 to 246.48 nA, so the
  current goes as R to the power -1.03).

Emitter-base fit that left 50 uV in the difference
  Cause: VEB = n VT ln(IE/IS(T)) + re IE cannot follow the kit's pnp_05v5,
  whose emitter current also carries a non-ideal base current and high
  injection that change with current and temperature. The least-squares fit
  over 0 to 70 C and 1.62 to 1.98 V left 53 uV in VE2 - VE1 at tt (schematic),
  with a negative re of -451 ohm, which is about 0.4 LSB. Fix: the series term
  scales as (T/T35)^2 (parameter pnp_re_exponent), which leaves 2.6 uV in
  VE2 - VE1 at tt, with re of 101 to 118 ohm at the three corners (model bench,
  signoff sim at each corner). Mismatch samples fit re from -168 to 390 ohm,
  because n and re then trade against each other; VEB stays within the sweep's
  fit, but those values are not extrapolated beyond 0 to 70 C.

A fault that the one-point trim absorbs
  The first planted fault tried for the model was the IE2 mirror one unit short
  (a drain label typed ie_2, so IE2/IE1 is 7). It moves the code at 35 C by
  31 codes (983 against 1014 at tt, model bench), but a ΔVEB gain error ε
  moves μ by μ(1-μ)ε, which changes by under 1.5% over 0 to 70 C, so the
  trim removes it and temperature_error read 0.44 C at tt and 0.51 C at ss,
  as without the fault. Moving the IE1 cascode's gate onto gate_p left
  0.46 to 0.56 C. The planted fault was therefore an IE2 unit drawn with
  L = 2 in place of L = 20, which gives IE2/IE1 of about 18 and 2.39 to
  2.73 C after trim at the three corners. Once bias_dist was drawn, a slip
  in the schematic alone no longer reached the benches, which simulate the
  extraction, and a unit 2 um long does not fit the drawing's 20 um row. The
  fault is now IE2's eighth unit joined to the ie1 line in the schematic and
  the drawing alike (IE2/IE1 of 3.5): temperature_error reads 2.63 C at tt
  (model bench on a patched copy, signoff sim). The start-up fault likewise
  ties C1's top plate to VSS in both.

Noise
-----

.noise gave no output
  Cause: a noise run whose input source has no AC value ends without a plot or
  an error message. Fix: every input source of the noise bench has ac 1, and
  the bench fails when a value is missing.

False operating point in the noise runs
  Cause: with 1 Tohm DC paths across Cint and into cmc, the off lvt switches'
  leakage set the floating nodes; both ota1 outputs went to 1.8 V, and the off
  PMOS switches showed large false noise. Fix: the paths are 1 Gohm, as in the
  ota1 bench, each with a 1e15 H series inductor so that they are open across
  the whole sweep, and the bench fails when x1 or its common mode is more than
  0.2 V from normal.

Noise above the sweep at ff
  Cause: at ff the top-plate switch noise still held about 11% of its power
  between 1 and 10 GHz. Fix: the bench adds the part above the sweep along the
  last segment's power law, and fails if that part exceeds 5% of the spectrum.

res_xhigh_po makes no thermal noise
  The resistor's body is a behavioural resistor in ngspice: one of 0.69/88
  (277.6 kohm) gives 1.75 nV/sqrt(Hz) against 67.8 nV/sqrt(Hz) for a plain
  resistor of the same value, so only its heads make noise. The noise bench
  puts a plain resistor of the measured value across each of bias_core's
  resistors in a copy of the netlist, with a noiseless source cancelling its
  conductance, so the operating point is unchanged.

Noise counted from the conversion rate
  Cause: the folding counted noise from 1/Tconv (250 Hz), but the ramp filter
  gathers its flicker noise almost wholly below that, which is the band that
  the + - - + chopper moves up. Because every conversion starts from reset,
  noise below 250 Hz does not cancel between readings. The figure from
  250 Hz made the chopper look nearly idle (ota1's flicker 0.0271 C held still
  against 0.0249 C chopped at tt). Fix: the row counts from 2.5 Hz, the lowest
  frequency that the spread of 100 back-to-back readings sees, and prints the
  totals from 0.1 Hz and 250 Hz and ota1's flicker held still beside it. Held
  still, ota1's flicker is 0.140 C from 2.5 Hz at tt, against 0.025 C chopped.
  The row then reads 0.067 C at tt, 0.063 C at ss and 0.070 C at ff (noise
  bench, CI run of commit d7a92ed, schematic with the int1 core extracted, an
  estimate from .noise), above the stretch limit of 0.05 C. The largest part is the PNPs'
  own flicker at tt and ss (0.045 C) and ota1's thermal noise at ff
  (0.042 C). Neither ota1 nor the sensor alone can meet the limit: with ota1's
  parts at zero the rest is still 0.051 C at tt (the same bench's parts on the
  working tree before commit bf56860). The estimate that meets it
  on paper takes 16 parallel PNPs at 1.5 times the emitter currents, a four
  times larger ota1 input pair, and integrator capacitors twice as large with
  ota1's current doubled, about 17 to 18 uW against the conversion power
  row's 20 uW. It is not made, because the row is a stretch row and it
  would redraw the int1 core.

Logic
-----

Whole macro asleep at the logic's leakage
  Cause: pd only reset padtempadc_ctrl, so its 688 cells leaked beside the
  analog part's 5 nA. As transistors on the kit's cell SPICE the synthesised
  netlist draws 137.8 nA at ff, 1.98 V, 70 C with pd high. Fix: logic_switch,
  a pfet_01v8 header of 400 um at L = 0.35 um whose gate follows pd, feeds the
  logic from VDD. The length is chosen for leakage, which is 0.4 pA/um at
  ff, 70 C against 19 nA/um at L = 0.15 um. logic_hold keeps the logic's lines
  at their reset levels, and the logic's reset is held until its supply has
  passed half of VDD and an RC of about 2 us has run. In the CI run of commit
  d7a92ed the whole macro then draws 2.38 (tt), 1.93 (ss) and 5.22 nA (ff)
  with pd high (sleep bench, schematic), and the supply reaches 95% of VDD
  0.78 to 1.40 us before the logic's reset lets go (wake bench).

Output holds that slowed the whole-macro runs
  Cause: the first logic_hold put a NAND or NOR and a driver on every one of
  the 27 lines, 164 devices, and with the switch and the code lines' output
  cells the wake deck's load time rose from 44 to 64 s on one release at tt
  (72 to 104 s of analysis, the same 240 us run). Fix: the 25 lines held low
  are clamped by one NMOS each where they leave the logic, which is safe
  because the unpowered output cell's drain and well then sit near VSS. Only
  sel0 and rst_int, held high, keep a NOR and a driver, since a pull-up there
  would forward-bias the unpowered cell's drain into its well. The result
  lines take no output cells in the benches, because only the bench reads
  them. This is not enough: the conversion still takes 69.4 to 75.8 CPU
  minutes in the CI run of commit d7a92ed, against 39.3 to 41.1 in that of
  commit 845f37c, and the cause of the rest was not measured in this change.
  The reset hold's slow RC edge, the edge load's fast current pulse at every
  clock edge and the start from 0 V are the candidates to time first.

Logic supply sized for the worst clock edge
  The switched supply holds 29.2 pF (the routed block's wiring and wells by
  Magic and 757 decap cells, a lower bound), and the logic's worst cycle draws
  5.7 pC (cycle E31 of the recorded conversion, OpenSTA's internal and
  switching energy at tt over 1.8 V). With all of it drawn at the rising edge
  through an inverter pair as fast as a clkbuf_16, a 400 um header keeps the
  supply within 2.72% (tt), 2.40% (ss) and 2.85% (ff) of VDD through a
  conversion (row logic_supply_droop, conv bench, CI run of commit d7a92ed,
  schematic), against the 5% that the row allows.

Logic leakage above the review's estimate
  The synthesised padtempadc_ctrl (57 flip-flops, 548 cells) leaks
  4.72 uW at ff_100C_1v95 by OpenSTA (the tt conversion's activity on that
  corner's Liberty), about 2.4 uA, against the review's 0.1 to
  0.4 uA at 70 C. xor3 and xnor3 cells, which leak about six times an xnor2, are
  kept out of synthesis. The hardened block (688 cells after the flow's own
  synthesis, port buffers and clock tree) leaks 7.23 uW with pd high, 3.71 uA
  at 1.95 V (flow bench, OpenSTA on the routed netlist with its extracted
  parasitics, ff_100C_1v95 Liberty, an upper bound at 100 C). Most of it,
  5.26 uW, is combinational. The figure is reported beside the analog
  power-down row (DR5); a gated logic supply is a later mode.

Removal of pd missed once the clock tree was built
  Cause: pd reaches the registers' reset pins with no delay of its own, while
  the built tree delays the clock by about 0.9 ns, so the removal check missed
  at every register before repair (-1.167 ns at ss_n40C_1v60, 57 endpoints;
  -0.686 ns with the first corners, ss_100C_1v60 and ff_n40C_1v95). Fix: the
  flow repairs hold after the tree (flow/post_cts.tcl), which puts two
  dlygate4sd3_1 on pd. Removal then keeps at least 0.43 ns at all four corners
  (flow bench, extracted layout of the hardened logic).

Hold repaired at corners that did not bind
  Cause: the first run repaired at ss_100C_1v60 and ff_n40C_1v95. Timed at the
  other two Liberty corners, the same layout kept only 0.028 ns of removal
  slack at ss_n40C_1v60 and 0.102 ns of hold at ff_100C_1v95. Fix: the flow
  repairs at ss_n40C_1v60 and ff_100C_1v95, and the bench times all four
  corners. The least hold slack is now 0.124 ns.

Clock tree leakage
  Cause: the tree builder's default buffers (nine clkbuf_16 and two bufinv_16
  for 64 sinks) leaked 0.47 uW at ff_100C_1v95 with pd high. Fix: CTS_BUF_LIST
  holds clkbuf_2 and clkbuf_4, which the 32.768 kHz clock allows. The tree
  leaks 0.21 uW.

Co-simulation library that fails to load
  Cause: when ngspice cannot open the d_cosim library it prints an error and the
  run goes on with the logic missing. Fix: the conv bench reads the log and
  fails on "Cannot open shared library" and "d_cosim failed to load".
