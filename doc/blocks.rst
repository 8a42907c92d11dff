Blocks and ports
================

padtempadc is built from leaf cells drawn in xschem (``xschem/CELL.sch``) and
hand-written SPICE levels above them (``spice/``). ``make netlists`` writes each
leaf cell to ``build/xschem/CELL.spice`` as a subcircuit whose ports come in the
order of the pin instances in the schematic, which is the order given in the
tables below. Every cell ends its port list with ``VDD VSS`` (``VSS`` alone where
the cell has no supply). ``VSS`` is the substrate.

Signal conventions
------------------

Every digital control line swings rail to rail. A line named ``NAMEb`` is the
complement of ``NAME``. While ``pd`` is high, phase_gen holds every phase line,
move line and ``rst`` low (their complements high), so every top-plate, move
and reset switch is open. The two sample lines stay high, which
ties the bus lines to the emitter lines and VSS, so no bus floats. The ``sel``
lines keep their last value, which only chooses the bus of each unit.

The differential states are ``x1 = v(x1p) - v(x1n)`` and ``x2 = v(x2p) - v(x2n)``.

* In a cycle with ``bs = 0``, x1 rises by ``2·12·Cu/Cint·ΔVEB``.
* In a cycle with ``bs = 1``, x1 falls by ``2·Cu/Cint·VEB2``.
* Each cycle x2 rises by ``C2s/C2i`` times the x1 that int2 sampled in phi1.
* The comparator sets ``bs = 1`` when ``x2 + k·x1 > 0`` at the rising edge of
  ``phic``.

With ``Cint = 5·Cu``, ``C2s/C2i = 0.5`` and ``k = 2``, a behavioural run of the
loop over μ from 0.43 to 0.56 keeps the peak of x1 near 0.40 V and of x2 near
0.26 V (differential), and the code within 0.67 LSB of ``2048·μ``.

Phases
------

phase_gen derives every phase from ``clk`` (32.768 kHz). ``phi1`` follows clk
high and ``phi2`` follows clk low, with non-overlap gaps. The delayed copies
``phi1d`` and ``phi2d`` rise and fall after ``phi1`` and ``phi2``, so the
top-plate switches always open before the bottom-plate (bus) switches.

.. list-table::
   :header-rows: 1

   * - Line
     - High while
     - Drives
   * - ``phi1``
     - first phase, top plates
     - int1 top plates to vcm, int2 sampling top plates, CMFB sampling
   * - ``phi1d``
     - first phase, delayed
     - int2 sampling bottom plates (to x1)
   * - ``phi2``
     - second phase, top plates
     - int1 and int2 top plates to the summing nodes, CMFB transfer
   * - ``phi2d``
     - second phase, delayed
     - int2 bottom plates (to vcm)
   * - ``dsamp``
     - always, except from ``phi2`` to just after ``dmove`` opens in a cycle
       with ``bs = 0``
     - ΔVEB buses in their sampling position (P bus on e2, N bus on e1)
   * - ``dmove``
     - ``phi2d`` in a cycle with ``bs = 0``, and only once ``dsamp`` is low
     - ΔVEB buses moved (P bus on e1, N bus on e2)
   * - ``vsamp``
     - always, except from ``phi2`` to just after ``vmove`` opens in a cycle
       with ``bs = 1``
     - VEB2 buses in their sampling position (P bus on VSS, N bus on e2)
   * - ``vmove``
     - ``phi2d`` in a cycle with ``bs = 1``, and only once ``vsamp`` is low
     - VEB2 buses moved (P bus on e2, N bus on VSS)
   * - ``phic``
     - from ``phi1d`` falling until the next rising edge of clk
     - comparator: evaluates on the rising edge, resets while low
   * - ``sel0`` to ``sel12``
     - latched ``sel[12:0]`` of the logic
     - unit k on the VEB2 bus when ``selk`` is high, else on the ΔVEB bus
   * - ``chop``
     - latched ``chop``
     - ota1 input and output swapped when high
   * - ``rst``
     - latched ``rst_int``
     - integration capacitors shorted, CMFB capacitors preset

The bus lines are decoded from one held copy of the decision. A latch in
phase_gen follows ``bs`` from the rise of ``phic`` until ``phi2`` rises and
holds it through ``phi2d``, so a change of ``bs`` at any other time, or a level
between the rails, cannot move a bus. Only the line that moves leaves its sample
position: its sample switch opens with ``phi2``, its move switch closes with
``phi2d``, and each of the two waits for the other to open, so the line is
never on both. The line that does not move stays on its sample from ``phi1``
through ``phi2d``, so its units hold the top node while the other line steps.

The logic changes ``sel``, ``chop`` and ``rst_int`` at the rising edge of clk,
which is also where phi2 ends. phase_gen therefore latches them and passes them
on while ``phi1d`` is high, when every unit samples and no top plate reaches the
summing node. The order within a cycle (conv bench at tt, 1.8 V, 27 C,
schematic, the run of the solver comparison in the design notes):

.. list-table::
   :header-rows: 1

   * - Event
     - After the rising edge of clk
   * - ``phi2`` falls: top plates leave the summing nodes; ``phic`` falls
     - about 2 ns
   * - ``phi2d`` falls: the move switch opens; the sample switch of that line
       closes 0.9 ns later; ``phi1`` rises
     - about 225 ns
   * - ``phi1d`` rises: the latches open, ``sel``, ``chop`` and ``rst`` change
     - about 343 ns
   * - clk falls: ``phi1`` falls (the sampling instant of int1)
     - half a period and about 2 ns
   * - ``phi1d`` falls: ``phic`` rises, the comparator decides within 4 ns,
       the held decision follows
     - half a period and about 225 ns
   * - ``phi2`` rises: the held decision closes; the sample switch of the
       line that moves opens
     - half a period and about 446 ns
   * - ``phi2d`` rises: the move switch closes
     - half a period and about 563 ns

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - bias_core
     - ``pd trim0 trim1 trim2 trim3 imaster VDD VSS``
   * - bias_dist
     - ``pd imaster ie1 ie2 iota1 iota2 ivcm VDD VSS``
   * - pnp_pair
     - ``e1 e2 VSS``
   * - vcm_gen
     - ``pd ivcm vcm VDD VSS``
   * - comparator
     - ``phic x1p x1n x2p x2n bs bsb VDD VSS``
   * - phase_gen
     - ``clk pd bs bsb sel_in0 … sel_in12 chop_in rst_in phi1 phi1b phi1d phi1db
       phi2 phi2b phi2d phi2db dsamp dsampb dmove dmoveb vsamp vsampb vmove
       vmoveb phic sel0 … sel12 selb0 … selb12 chop chopb rst rstb VDD VSS``
   * - logic_switch
     - ``pd vddl lrst VDD VSS``
   * - logic_hold
     - ``lrst sel0_l rst_int_l sel0 rst_int sel1 … sel12 chop code0 … code10
       valid VDD VSS``

The cells of the two integrators (ota1, cmfb1, sw_int1, cap_array1, int2_sc, ota2
and cmfb2) are reached only through int1 and int2.

Power domains
-------------

Everything but the logic runs from VDD. logic_switch connects VDD to the
logic's supply ``vddl`` through a pfet_01v8 header of 400 um at L = 0.35 um, whose
gate follows pd. While pd is high the header is off and ``vddl`` decays to
what the logic's own leakage leaves.

``lrst`` is the logic's reset, which padtempadc_ctrl takes on its ``pd`` pin.
It rises with pd, and after a release it falls only once ``vddl`` has passed
about half of VDD and a further delay of an RC on res_xhigh_po and MIM (about
1 us) has run. The logic therefore comes out of reset on a full supply, and its
own synchroniser and wait then start the first conversion as before.

logic_hold keeps every line of the logic at the level that the logic gives in
reset while ``lrst`` is high: ``sel0`` and ``rst_int`` high, the other ``sel``
lines, ``chop``, ``code`` and ``valid`` low. A line held low is clamped by an
NMOS on ``lrst`` where it leaves the logic, because the unpowered output cell's
drain and well then sit near VSS and nothing conducts. A line held high can't
be pulled up there without forward-biasing that drain into its well, so
``sel0`` and ``rst_int`` pass a NOR with ``lrst`` and a driver on VDD.

Bias currents
-------------

``imaster`` is sourced by bias_core into a diode in bias_dist. Every other
reference current is sourced by a PMOS mirror in bias_dist into an NMOS diode of
the block that uses it.

.. list-table::
   :header-rows: 1

   * - Port
     - Current at tt, 1.8 V, 35 C
     - Load
   * - ``imaster``
     - 250 nA, with the best trim code
     - bias_dist input diode
   * - ``ie1``
     - 0.25 uA
     - emitter e1 (0.55 to 0.80 V)
   * - ``ie2``
     - 2.0 uA, eight times ``ie1``
     - emitter e2
   * - ``iota1``
     - 250 nA
     - ota1 bias input
   * - ``iota2``
     - 100 nA
     - ota2 bias input
   * - ``ivcm``
     - 100 nA
     - vcm_gen

SPICE levels
------------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - int1
     - ``e1 e2 vcm ibias sel0 … sel12 selb0 … selb12 chop chopb rst rstb phi1
       phi1b phi2 phi2b dsamp dsampb dmove dmoveb vsamp vsampb vmove vmoveb x1p
       x1n VDD VSS``
   * - int2
     - ``x1p x1n vcm ibias rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d
       phi2db x2p x2n VDD VSS``
   * - modulator
     - ``clk pd e1 e2 vcm iota1 iota2 sel_in0 … sel_in12 chop_in rst_in bs
       VDD VSS``
   * - padtempadc_analog
     - ``clk pd trim0 trim1 trim2 trim3 sel_in0 … sel_in12 chop_in rst_in bs
       VDD VSS``
   * - padtempadc
     - ``clk pd trim0 trim1 trim2 trim3 code0 … code10 valid VDD VSS``

padtempadc instantiates ``padtempadc_logic`` with the ports ``clk pd bs sel0 …
sel12 chop rst_int code0 … code10 valid VDDL VSS``. In a chip this is the
hardened padtempadc_ctrl, whose power pin is the switched net ``vddl``. The
benches define it: ``spice/padtempadc_logic.spice`` co-simulates the logic in
Verilator behind kit output cells on ``vddl``, and the sleep bench holds
``vddl`` at VSS.

Each level instantiates its estimated wire loads from a file of its own
(``spice/LEVEL_wires.spice``).
