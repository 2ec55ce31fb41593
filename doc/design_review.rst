Plan review
===========

The plan was reviewed twice before and during the first cut. Each row is a case that was worked
through the plan and failed, with what was done about it and what now covers it. Rows marked
"not yet" name the part that must carry the fix when it is built, and the same part stands in
signoff/pending.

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
     - not yet: the model and the extremes bench are not built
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
     - logic window test (overflow case); the extremes that leave overflowed windows out are
       not yet built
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
     - not yet: no layout is drawn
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
