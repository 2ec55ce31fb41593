# homtrap

homtrap is a random-telegraph-noise and drift monitor for IHP SG13G2 microcontrollers. It runs one of three
ring oscillators for a fixed window of the 50 MHz clock and counts its halved edges. Two rings are built so
that one device type sets their timing and resistors take the place of the other: ring_alln has five
resistor-loaded nMOS stages and ring_allp mirrors it in pMOS. ring_single has one resistor-loaded stage whose
pull-down is the single device under test, plus four CMOS stages. Firmware reads the highest and lowest counts
of many windows and flags a part whose Delta F over Fmax is large. It runs from 1.08 to 1.32 V and -40 to
105 C on sg13_lv devices, with no trim.

```
 en[2:0] --+-------------------------------------------------+
           |  ring_alln   --tap_alln---+                     |
           +- ring_allp   --tap_allp---+- selector -- slicer (Schmitt + toggle) -- count_clk --> homtrap_logic
           +- ring_single --tap_single-+     ^                 ^    |                         |  16-bit ripple counter,
                                             sel[2:0]          clear sliced                   |  window state machine
 clk 50 MHz, rst_n -----------------------------------------------------------------------------+  en, sel, clear out
```

## Results

Every figure below comes from the schematic with estimated wire loads, because no layout is drawn yet. They
were printed by `signoff run signoff/homtrap.toml` inside `make test`, run by .ci/run in a fresh clone of
commit 6a9c974 (7.7 minutes on 8 cores). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C,
worst-case resistors and capacitors) and ff_hot (1.32 V, 105 C, best-case).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| count error in a 0.5 us window, worst ring | at most 1 count | 0.5 | 0.5 | 0.5 |
| enable to first slicer edge, worst ring | at most 50 ns | 5.04 ns | 6.87 ns | 3.87 ns |
| trap sensitivity of ring_single for 10 mV | at least 0.1% | 0.329% | 0.461% | 0.295% |
| the same, worst of 10 mismatch samples | at least 0.1% | 0.303% | | |
| narrowest slicer pulse, worst of 1.08 and 1.32 V at -40 and 105 C | at least 200 ps | 1323 ps | 1547 ps | 1120 ps |
| the same, worst of 10 mismatch samples | at least 200 ps | 1782 ps | | |
| active current, worst ring running | at most 250 uA | 43.9 uA | | |
| disabled leakage, worst of sel 000 and each ring | at most 500 nA | | | 161 nA |
| unknown logic outputs after reset (Icarus) | 0 | 0 | | |

Ring frequencies at the tap, from the same run's rings bench, and the spread from ss_cold to ff_hot:

| ring | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| ring_alln | 94.4 MHz | 66.7 MHz | 130.6 MHz | 1.96 |
| ring_allp | 81.8 MHz | 60.0 MHz | 109.2 MHz | 1.82 |
| ring_single | 241.5 MHz | 176.8 MHz | 304.9 MHz | 1.72 |

A 50 us window holds f times 25 us counts after the toggle, so about 2,360 counts (0.04% a count) on ring_alln
and 6,040 on ring_single at tt.

The plot below shows each ring's resistor-loaded node and its tap at tt (schematic). The resistive node
rises slowly through the 150 kOhm load and stops short of the rail when the edge comes back round, and the
tap inverter, which trips near the DUT's own switching point, turns it into a full-swing edge. The PNG is made
by `make plots` (scripts/plot_rings.py on the waveforms of `signoff sim signoff/homtrap.toml rings --corner
tt`).

![Rings at tt](doc/rings_tt.png)

What is not built yet, and every figure that is not yet met, is listed in signoff/pending, which CI prints.

## Running it

The whole circuit at typical, one 0.5 us window on each ring, printing each ring's count, tap frequency and
count error:

    make typical

The tests, as CI runs them (script tests, the logic tests, the drawn core and our own rule script, then
every configuration in signoff/):

    make test

The layout is drawn by one KLayout script into build/gds/, one GDS a block and one for the core:

    make layout

Work that stays outside CI, each a recorded run: `make crossings` runs the shortest bench of every block at
the four crossings of process, passives, supply and temperature (doc/crossings.md), `make wire-load` takes
the wires between the blocks from the extracted core into benches/wire_load.inc, and `make plots` and
`make layout-plot` draw the two PNGs in doc/.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, KLayout with its Python
module (klayout.db), Python 3 with pytest (and matplotlib for `make plots`), GNU make, and the IHP SG13G2 PDK
under `PDK_ROOT`. The sign-off is the `signoff` command, which the project needs
and does not ship. `signoff run signoff/homtrap.toml` judges every row of the locked limits, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| analog | one hand-written SPICE subcircuit a block, and homtrap_core, which joins them |
| layout | the KLayout script that draws every block and the core from the kit's PCells |
| benches | ngspice decks, one for each bench that signoff runs |
| rtl | SystemVerilog for the counter and window logic, and its d_cosim wrapper |
| scripts | edge measurements on the benches' waveforms, the wire loads from the extracted core, the own layout rule script, plots |
| signoff | the models configuration, one analog configuration for each drawn block and the core, the project's copy of the locked limits, and the pending list |
| tests | script tests, logic tests, their cases, and the planted faults |
| doc | the plan review table, design failures, the crossings, ring_single's notes, the logic's notes, and the plots |
