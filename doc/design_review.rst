Plan review
===========

The plan was reviewed twice before and during the first cut, its layout, model and logic sections once
more before the core was drawn, the drawn core and its benches once it stood, the ring array's plan
before any of it was designed, and the repairs with ring_single_p once they landed. Each row is a case
that was worked through the plan or the design and failed, with what was done about it and what now
covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ring_single at tt releases the resistor node X near 0.34 V. A weaker DUT leaves X higher,
       X reaches the next trip sooner, and this cancels the slow-gate delay. The net slow-down is
       0.2% at best and can change sign at ss_cold.
     - breaks trap_sensitivity
     - The first inverter after X has a weak, long pull-up, so the edge that turns the DUT off
       comes late and X settles near ground first. The DUT gate driver has a weak pull-up and a
       strong pull-down.
     - trap bench, signed figure, every corner and 10 mismatch samples
   * - DR-2
     - 10,000 windows of 50 us on a 1 ps phase grid is 5e11 steps in Verilator.
     - breaks CI
     - The model is event-driven and schedules the next count_clk edge from the phase.
     - extremes bench, 10,000 windows in about 2.5 CPU minutes
   * - DR-3
     - At ff_hot the resistive node of ring_alln peaks near 0.7 VDD and would barely cross a
       0.65 VDD Schmitt threshold. ring_allp mirrors it at the low threshold.
     - breaks edge_integrity and counting
     - Every ring drives the selector from a local tap inverter whose trip point sits near the
       DUT's own switching point (low in ring_alln, high in ring_allp).
     - edges bench at every corner, 1.08 and 1.32 V, -40 and 105 C
   * - DR-4
     - A long window on ring_single wraps the 16-bit counter, and the wrapped count sorts as a
       minimum.
     - degrades
     - The counter has a 17th stage as a sticky overflow bit, sampled with the count.
     - logic window test (overflow case); extremes bench, ring_single sped up to overflow one of
       four 400 us windows
   * - DR-5
     - CI time was counted for the counting bench only. Mismatch samples, supply and
       temperature points and faults add up to 300 CPU minutes.
     - breaks CI
     - Every bench has a CPU figure, 10 mismatch samples, edges at the supply ends only.
     - CI wall time, recorded with each landing
   * - DR-6
     - The toggle halves the rate, so a 50 us window holds f times 25 us counts, and the
       resistor-loaded rings are near 70 MHz rather than 100 to 200 MHz.
     - degrades margin
     - Budgets restated per ring.
     - ring frequencies printed by the counting bench (tap_mhz)
   * - DR-7
     - ring_alln idling at 0,1,1,1,1 launches three falling edges at enable.
     - degrades
     - The loads of stages 1 and 3 hang from the enable buffer, so the idle pattern is
       0,1,0,1,1 with node 5 the only defect. ring_allp mirrors it.
     - startup bench, every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Only the leaf blocks get DRC, LVS and extraction. A missing trap_drive to trap_gate wire or
       swapped taps in the drawn core would pass every row, because the core is simulated from its
       hand-written netlist.
     - breaks the drawn core on silicon
     - The drawn core must have a configuration of kind analog of its own, with DRC and LVS, and
       its extracted netlist must serve the extracted rows. Leaf views stay for the trap bench,
       which opens the trap pair.
     - signoff/homtrap_core.toml (DRC, LVS and the core_startup row on the extracted core); the
       fault unjoined_trap_pair
   * - SR-2
     - The edge row could be read at count_clk, whose pulses last a whole ring period and hide
       runt pulses at the Schmitt output.
     - hides an edge_integrity failure
     - The Schmitt output is the slicer port sliced, so it stays a labelled net after extraction.
       The edges bench measures the narrowest pulse there, and checks that every rise of sliced
       gives one count_clk edge.
     - edges bench
   * - SR-3
     - With sel at 000 every transmission gate is off and the slicer input floats on tap leakage,
       possibly to mid-supply.
     - breaks disabled_leakage
     - The selector pulls its output low through an nMOS driven by the NOR of the selects. The
       window logic drives sel to 000 when idle.
     - leakage bench with sel at 000 and at each one-hot value, every value judged
   * - SR-4
     - In ring_single the first inverter after X sees X rise at about 0.2 V/ns, so a trap in one
       of its devices can move the period about as much as the DUT's own, and the flat
       ten-times area rule does not keep it small.
     - weakens the single-device separation
     - The first inverter's devices are sized from their own period sensitivity. The tap
       pull-down is 41 times the DUT's area and adds 0.48 times the DUT's trap noise; all CMOS
       devices together add 0.58 times.
     - make cmos-traps, a recorded run at tt outside CI (table in doc/ring_single.md)

Review of the layout, model and logic plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - Wire estimates moved into homtrap_core.spice put ideal capacitors into the schematic
       that the core's own LVS compares, and ideal elements fail LVS.
     - breaks CI
     - homtrap_core.spice holds wires only. The taps, the selector output and sliced are
       ports of the core, and every bench hangs the wire_load subcircuit on them.
     - LVS of homtrap_core in signoff/homtrap_core.toml
   * - LR-2
     - With the estimates gone from the selector, the trap, edges and model benches saw no
       wire between blocks, and ring_single's tap sits inside its loop.
     - breaks trap_sensitivity margin
     - Every chain bench (trap, edges, rings) and every core bench hangs the same wire_load
       subcircuit. Its values come from the extracted core.
     - trap, edges and rings benches; the core bench prints each ring's frequency on the
       extracted core for comparison
   * - LR-3
     - A model with no trap term is off by only 0.6% at 20 mV, inside the 3% agreement limit.
     - degrades
     - The model bench counts count_clk edges, and a row of our own holds the model's shift
       from 0 to 20 mV within 10% of the transistors'.
     - model bench (rows model_agreement and model_shift), and tests/test_model_bench.py with
       a model of twice the edges and one with a reversed trap term
   * - LR-4
     - A start while busy or a refused start would clear the extremes, and lows cleared to 0
       read as a 100% spread.
     - degrades
     - Only an accepted start clears, the highs to 0 and the lows to 0xFFFF.
     - extremes bench cases (start while busy, refused starts, a run of three windows, reset in
       mid-window) and tests/logic/extremes_test.sv
   * - LR-5
     - clear timed against the ripple stages' generated clocks misses removal by about 5.5 ns
       at the slow corner.
     - breaks flow_slack
     - clear changes only while count_clk is static, and its paths to the counter and every
       counter stage's paths into clk are commented false paths.
     - flow bench (flow/homtrap_logic.sdc, worst slack 0.154 ns at the fast corner's hold); the
       startup bench's fastest figure (2.49 ns) bounds the time from clear to the first count_clk
       edge

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LY-1
     - ring_alln's extracted stage delays spread from -18% to +12% of their mean, against 3% on
       the schematic. Its node wires ran from 1.2 to 5.0 fF, and neighbouring node wires coupled
       by up to 0.9 fF.
     - degrades
     - Every node runs on a Metal2 track of its own between VSS shields, with the same wire
       length, less on node 3 for the tap inverter's gate. Neighbouring strips carry nodes two
       stages apart. The trap pins sit side by side, and the core's join adds 0.18 fF.
     - stages bench (row stage_balance, every extracted stage within 5% of its ring's mean at
       every corner; 3.9% at worst)
   * - LY-2
     - The nested head links ran 19 to 30 um a load and coupled by up to 1.5 fF.
     - degrades
     - Every link spans half the array on a row of its own, reached by stubs whose rows add up
       to the same for every load, with VSS past the outer rows.
     - the same row
   * - LY-3
     - DUT5 had 1.4 um to the next poly where the others had 0.67 um, and sat 0.85 um from the
       tap inverter's well.
     - degrades
     - A shorted dummy stage at each end of the row, which LVS drops, and the CMOS 3 um from
       the last nMOS DUT. A ptap1 under the whole row lies 2.9 um from every DUT.
     - LVS of signoff/ring_alln.toml and signoff/ring_allp.toml; `make rules` (LU.b); the
       layout script's check_duts, which stops `make layout` when a DUT's channel lies within
       3 um of a well or farther than 5 um from a ptap1 (now at least 3.1 um from a well, in
       ring_single, and at most 3.0 um from a ptap1)
   * - LY-4
     - ring_allp's DUTs sat 0.31 um inside their well.
     - degrades
     - ring_allp's well stands 1.55 um past every pMOS DUT.
     - the layout script's check_duts, which also holds ring_single_p's DUT 1.5 um inside its
       well (nearest now 1.65 um)
   * - LY-5
     - The core had two Metal3 rails along its bottom rather than rails around it, and the
       taps and selected were labels inside the core. Every block already had a strap pair of
       its own, but the rings' DUT sources and the toggle met on the two shared rails.
     - degrades integration and supply noise
     - VSS and VDD rails run round the core on Metal3 (top and bottom) and Metal4 (sides).
       Each ring, the selector and the slicer reach them by straps of their own, so the
       slicer's VSS meets the rings' only at the rail. Every port of the core is a label on
       its outline.
     - DRC, LVS and core_startup in signoff/homtrap_core.toml, and its fault
       unjoined_trap_pair

Review of the core's benches and model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - The rows named extracted read "met on the schematic", because the benches' kit
       buffers, flip-flop and inverter were simulated from their SPICE netlists.
     - degrades the record
     - sg13g2_buf_1, sg13g2_dfrbp_1 and sg13g2_inv_1 are cells of signoff/homtrap.toml with
       parasitics = "c", so their layout is extracted too. The model bench, which runs its
       own decks, lists the buffer and flip-flop as cells of its bench and takes them from the
       configuration's netlist rather than from the kit's SPICE file.
     - the row labels in the signoff table of every CI run
   * - BR-2
     - A trap set to held in the model still flipped once when its pending dwell ended.
     - degrades the model
     - Each trap's setting carries a count that set_trap raises. The telegraph process waits
       for the dwell or a new setting, whichever comes first, and flips only if the setting
       did not change.
     - tests/logic/model_test.sv in make test-logic (3 of its 6 cases failed before the fix)
   * - BR-3
     - No planted circuit fault moved a figure of the model in CI.
     - breaks a part of the check
     - The fault count_driver_on_clock feeds the slicer's output driver from the clock phase
       rather than the toggle flip-flop, in the schematic and the layout, so count_clk runs at
       the ring's rate and the model, which halves it, is off by 50%. A short second-inverter
       pull-down in ring_single was tried first and left the model rows met (shift error 1.2%),
       and swapped slave phases in the slicer stopped count_clk, which is a crash and no
       catch.
     - the faults group of signoff/homtrap.toml (row model_agreement, about 9 CPU minutes)
   * - BR-4
     - The model bench tied ring_allp's selector input low, though its idle tap sits high,
       and the extremes bench started every ring 5.6 ns after enable.
     - low
     - The idle selector inputs sit where the idle rings' taps rest in the model, trap and
       trap_p benches. The extremes bench starts each ring after its own delay from the model
       bench.
     - model and extremes benches

Review of the repairs and ring_single_p
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The model bench timed its 0 mV and 20 mV runs over all the count_clk edges each held,
       10 at 0 mV and 9 at 20 mV on ring_alln at tt, so the longer first period weighed
       differently and the transistors' shift read 0.862% for a true 0.801% (model_shift 7.66%).
     - degrades the record
     - Every run of a ring is timed over the same even number of count_clk periods from the
       second edge, the 0 and 10 mV runs that give the model its sensitivity as well.
     - tests/test_model_bench.py (7 of its 16 cases, the unequal edge counts among them, fail
       on the bench before the fix) and the model bench in CI
   * - RV-2
     - ring_single_p's disable was judged by nothing. With en kept off the enable NAND the ring
       never stops and draws 20 uA at rest, and the start-up row still reads met.
     - breaks the array's idle leakage
     - Rows in signoff/ring_single_p.toml on the stop time (at most 10.2 ns, one period at
       slow_hot), the current at rest (at most 500 nA) and the gate and tap levels at rest;
       enable_p joins make crossings; the planted fault nand_without_enable.
     - the enable_p rows and the fault, caught by rest_current_p (33.8 uA at rest)
   * - RV-3
     - The pending stage_trap_balance row gave the schematic's weights (stage 4 at +16% and
       +19%), while the drawn rings are within +6.0% and -4.6% of their mean.
     - degrades the record
     - The stage_traps bench steps each DUT gate of the extracted ALL rings by 10 mV in turn at
       the three corners, as the row stage_trap_balance (10% from the ring's mean). No dummy
       gates, since the drawn wire already stands in for the tap gate.
     - the stage_traps bench in CI, about 3 CPU minutes
   * - RV-4
     - stage_balance judged delay at VDD/2 at nominal, as if mismatch would leave it within 5%.
     - degrades the record
     - The row says that it judges the drawn balance at nominal. The weights' spread over 10
       mismatch samples is recorded by make stage-spread and given in the datasheet, not gated.
     - make stage-spread, recorded in the datasheet
   * - RV-5
     - ring_single_p runs at 98 MHz at ss, 105 C and 1.08 V, slower than at ss_cold, so
       trap_p's 400 ns ended before 42 rises. No corner or crossing held ss hot.
     - breaks a bench inside the range
     - The crossing slow_hot in make crossings, which also runs the rings bench now. Every
       ring bench's run length comes from the slowest frequency over corners and crossings,
       with the margin in a comment (trap_p 470 ns, trap 300 ns).
     - make crossings, recorded in doc/crossings.md
   * - RV-6
     - ring_single_p.toml's trap row claimed an extracted selector and slicer.
     - degrades the record
     - Every own row's text names the blocks that run extracted in its configuration and those
       that run from their netlists.
     - the row texts in every CI table
   * - RV-7
     - Extracted wire capacitance is nominal at every corner, and the datasheet did not say so.
     - degrades the datasheet
     - The datasheet states it, with make wire-cap, which scales every extracted capacitor by
       0.9 and 1.1 at tt (ring_alln 92.0 and 83.4 MHz against 87.5).
     - make wire-cap, recorded in the datasheet
   * - RV-8
     - The ALL rings' corner spread (2.25 and 2.02) misses the stretch factor of 2, and
       signoff/pending did not list it.
     - degrades the record
     - An analysis of what sets the spread and three recorded schematic attempts, none within 2
       at a usable frequency; both spreads stand in signoff/pending with their figures.
     - signoff/pending, printed by CI; doc/failures.md
   * - RV-9
     - ring_single's fastest case and longest window came from ff_hot; fast devices at -40 C,
       in range but not a crossing, run it faster.
     - degrades the datasheet
     - The rows say so, with that case's figure.
     - one recorded rings run

Review of the ring array plan
-----------------------------

homtrap_array is drawn and signed off (signoff/homtrap_array.toml and signoff/array.toml, both SIGNOFF
PASS on commit f69b216), which covers AR-3 to AR-5. AR-1 and AR-2 concern the array's logic, which is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - AR-1
     - A row in the address's top two bits gives 16 addresses a row, so columns 16 to 23 of
       the single-ring rows cannot be reached.
     - breaks the array
     - A 6-bit ring number decoded by a table into registered one-hot row and column lines.
     - to be covered by the array (an address bench that enables each ring in turn)
   * - AR-2
     - A dead ring reads Delta F = 0 and falls in the 10% bin, an overflowed ring tops the
       worst list, and extremes kept across rings mix two rings.
     - breaks the scan's figures
     - Extremes cleared at each ring's first window, and a ring is valid only with a window
       that did not overflow and Nmax above 256.
     - to be covered by the array (scan bench cases)
   * - AR-3
     - A tile_gate input alone is lighter than the core's tap load, which speeds ring_single
       and shortens the DUT-off delay that keeps its sensitivity positive.
     - breaks model agreement, risks trap sensitivity
     - tile_gate puts the core's load on its tap, and the trap rows of both single rings take
       tile_gate and the row wire as load.
     - The rows trap_tile, trap_tile_mismatch, trap_tile_p and trap_tile_p_mismatch of
       signoff/array.toml: ring 16 and ring 40 at tile 0 of their rows, with tile_gate, the tap
       and gated wires of the extracted array, row_tree_24, array_mux and the header, at tt,
       ss_cold and ff_hot and over 10 samples at tt. The worst are 0.357% and 0.424% against
       0.1%, the same as on the core's path within 0.005%. The rings run 1.2% to 2.0% slower
       than on the core's path (doc/array_rings.md), so the array's model must take its
       frequencies from these benches
   * - AR-4
     - A pass-through tree on VDD idles at 413 to 536 nA against 500 nA.
     - breaks the idle leakage row
     - Tile gates and trees on VDDA behind a header, array_mux gating the rows with power.
     - The row array_idle_leakage of signoff/homtrap_array.toml, on the whole array extracted
       flat with power and every control line low: 115.07 nA at ff_hot against 500 nA. Also
       array_mux's isolation row (mux_isolation) and each leaf's own idle current
   * - AR-5
     - The flat array costs about 19 times the core a simulated nanosecond, too much for CI.
     - breaks CI
     - Benches compose the leaves they exercise with a load from the extracted array; the flat
       netlist only for DRC, LVS and leakage.
     - signoff/array.toml composes the extracted leaves of one ring with the load that
       `make array-load` takes from the extracted array, and the flat array runs only DRC, LVS,
       the idle leakage row and the recorded `make array-startup-flat`, whose first edges agree
       with the composed bench within 0.1 ns. The two configurations took 1,075 and 72 CPU
       seconds on commit f69b216, and the current figures are in the README

Review of the stop
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ST-1
     - en falling mid-edge cuts the tap, leaving 4 to 26 ps runts on sliced.
     - breaks edge integrity
     - stop_sync clears each ring's enable only at a ring edge.
     - stop_integrity rows, make stop-corners

