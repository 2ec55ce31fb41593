Plan review
===========

The plan was reviewed twice before and during the first cut, and its layout, model and logic
sections once more before the core was drawn. Each row is a case that was worked
through the plan and failed, with what was done about it and what now covers it.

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

Review of the drawn ALL rings
-----------------------------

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
       layout script's RING_TAP_SHIFT
   * - LY-4
     - ring_allp's DUTs sat 0.31 um inside their well.
     - degrades
     - ring_allp's well stands 1.55 um past every pMOS DUT.
     - the layout script's well rectangle over the DUT row
