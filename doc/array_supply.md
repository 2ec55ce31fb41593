# Array start-up, edges and supply

A running ring in the flat extracted array costs about 19 times the core per simulated nanosecond, so the
array's benches with a running ring do not simulate all 64 rings. Each composes the leaves that one ring
exercises, all from their extracted layouts: the ring at tile 0 of its row with its tile_gate, the row's
tree, array_mux, the header and the slicer. The rest of the array enters as capacitors to VSS, from the
parameters of benches/array_load.inc: VDDA's capacitance, each control line at the kit buffer that drives
it, and the wires between the ring, its tile, its tree input, array_mux and the slicer. `make array-load`
writes the parameters from the drawn array (Rings in the array, section The composed path), and the benches
use only their names. The figures below use the file written on commit c20a13c.

The composition is benches/array_rows.inc, shared by the three benches. A deck parameter (row, 0 to 3)
picks one ring, and the other rows are left out of the netlist with `.if`, so each run holds only the
devices it exercises.

| row | ring | leaf | tree | idle tap |
|---|---|---|---|---|
| 0 | 0 | ring_alln | row_tree_8 | low |
| 1 | 8 | ring_allp | row_tree_8 | high |
| 2 | 16 | ring_single | row_tree_24 | low |
| 3 | 40 | ring_single_p | row_tree_24 | high |

Tile 0 of each row is on in0 of its tree, the tree's slowest input, and is the farthest from array_mux. The
other tree inputs are tied to VDDA, where the unselected tiles hold them, and the idle trees' outputs are
tied to VSS. The slicer's count_clk carries the first counter flip-flop's clock pin (3 fF in the kit's
Liberty) and the array's wire from the slicer to its port (w_count_clk, 65 fF). The composition leaves out the other 63 rings, their tiles and the idle
trees except as c_vdda, so it leaves out their idle leakage, which the flat array's leakage row takes. It
also leaves out the strap resistance of VDDA and VSS, because the extraction holds capacitance only.

## Control sequence

The controls come from sources through kit buffers on a supply of their own (VLOGIC), so that VDD carries
only the array. They follow the order of the array's logic.

| event | array_startup | array_edges, array_current |
|---|---|---|
| power rises | 2 ns, onto a discharged array | high from the start |
| row and column rise (end of the settle wait) | 52 ns | 1 ns |
| clear is released | 57 ns | 6 ns |
| run rises | 58 ns | 7 ns |

The settle wait in array_startup is 50 ns. It covers VDDA's settling and one cycle of the slowest ring,
because a ring's stop flip-flop has no reset and can come up set as VDDA rises. That ring then runs once and
stops at its own next edge, with clear still high. ring_allp and ring_single_p idle with the tap high, so
selecting their row sends a rising edge through the tree and array_mux to the slicer before the ring
starts. That edge reaches sliced 0.8 to 3.0 ns after row rises (slowest at ss_cold), so clear is released
5 ns after the selection, so that the counter does not take it. The logic must keep the same order with at least
this margin.

## Start-up

array_startup raises power with VDDA held at VSS by `.ic`, and then runs each row in turn. The figure is the
time from row rising (the end of the settle wait) to the first edge at sliced after run rises, which is a
rise for rows 0 and 2 and a fall for rows 1 and 3. Each run pauses as run starts to rise to read which way
sliced idles, and stops at that first edge. A run that reaches 102 ns (50 ns after the settle wait) without
it fails. The bench also prints how long VDDA takes to come within 1% of VDD after power rises, and the
selection edge of the rows that idle high.

Figures from `signoff run signoff/array.toml -j 2` on commit 8ec97f0, leaves and kit buffers extracted,
which ended in SIGNOFF PASS:

| corner | VDDA within 1% | row 0 | row 1 | row 2 | row 3 | selection edge, rows 1 and 3 |
|---|---|---|---|---|---|---|
| tt | 6.18 ns | 15.48 ns | 15.91 ns | 11.92 ns | 12.86 ns | 1.26, 1.69 ns |
| ss_cold | 7.79 ns | 20.71 ns | 20.84 ns | 15.45 ns | 16.91 ns | 2.20, 3.01 ns |
| ff_hot | 5.13 ns | 12.74 ns | 13.31 ns | 10.35 ns | 11.28 ns | 0.84, 1.10 ns |

The row array_startup asks for at most 50 ns. The ALL rings are the slowest to start, because their first
edge travels once round five resistor-loaded stages. Each first edge includes the 6 ns from row to run.

## Edges

array_edges runs ring 16 (ring_single, the fastest ring type at every corner and crossing) for about five
periods and hands sliced to `scripts/waveform.py pulses` from 7 ns on. The row array_edges takes the
narrowest high or low pulse at 1.08 and 1.32 V at each corner, and asks for at least 200 ps. The
architecture aims at 600 ps.

Figures from the same run (commit 8ec97f0, extracted):

| corner | ring at 1.08 V | narrowest pulse | ring at 1.32 V | narrowest pulse |
|---|---|---|---|---|
| tt | 193.7 MHz | 2310.3 ps | 263.8 MHz | 1865.7 ps |
| ss_cold | 168.1 MHz | 2820.4 ps | 243.5 MHz | 1912.9 ps |
| ff_hot | 221.2 MHz | 2104.3 ps | 283.0 MHz | 1688.4 ps |

At ff_hot and 1.32 V the half period is 1.77 ns and the narrower phase is 1688.4 ps, so the ring's own tap,
the tile, the tree, array_mux and the slicer together make the two phases differ by about 160 ps, inside the
0.4 ns that the tree alone is budgeted.

## Current and header drop

array_current runs each row's ring in turn with VDDA up from the start, and averages over the ring's second
whole period (second to third tap rise). It prints the current from VDD (the header with everything on
VDDA, array_mux and the slicer), the header's own current, and VDD minus the mean of VDDA. Every ring is
judged, so the rows hold for the fastest ring and for the one that draws the most, which is ring_single at
every corner. ring_single's tile, tree, array_mux and slicer switch at its frequency, so it draws more
than the resistor-loaded ALL rings.

Figures at tt and ss_cold from the same run, at ff_hot from `signoff sim signoff/array.toml array_current
--corner ff_hot -j 1` on commit 8ec97f0, extracted. Each entry is the VDD current, the header current and
the drop.

| corner | ring 0 | ring 8 | ring 16 | ring 40 |
|---|---|---|---|---|
| tt | 48.1 uA, 39.5 uA, 4.63 mV | 40.8 uA, 33.4 uA, 3.91 mV | 80.5 uA, 57.3 uA, 6.71 mV | 58.3 uA, 42.9 uA, 5.02 mV |
| ss_cold | 31.7 uA, 26.7 uA, 3.50 mV | 27.2 uA, 22.7 uA, 2.97 mV | 50.5 uA, 35.5 uA, 4.66 mV | 38.3 uA, 28.0 uA, 3.68 mV |
| ff_hot | 74.7 uA, 59.7 uA, 6.15 mV | 62.9 uA, 50.8 uA, 5.23 mV | 125.1 uA, 91.5 uA, 9.44 mV | 89.2 uA, 67.2 uA, 6.93 mV |

The row array_active_current asks for at most 250 uA at tt, and array_header_drop for at most 10.8 mV at
ss_cold. The largest header current is at ff_hot (91.5 uA), above the 60 uA the header was sized for, and
its drop of 9.44 mV there is 0.72% of 1.32 V. The stop flip-flop's clock inverters and wires switch with
the ring, which raised ring 16's current and drop from 73.9 uA (tt) and 8.48 mV (ff_hot) before the
flip-flop was added. The drop leaves out the straps, about 2 mV more for the farthest ring by hand (Array layout, section Supplies).

## Crossings

`make crossings` runs the three benches with signoff/crossings/array.toml at the crossings of
signoff/crossings/corners.toml. The figures below are from its loop, run by hand with `-j 4` and a run
folder of its own for each bench, on commit f69b216, extracted (467 CPU seconds for the three benches).
That commit is older than the rings' stop flip-flops and the 50 ns settle wait, and the loop has not been
run since. The
edges bench sets 1.08 and 1.32 V at each crossing, so its slow_cold_high and slow_hot entries at 1.08 V are
those of ss_cold and of slow_hot.

| crossing | start-up, worst row | narrowest pulse, 1.08 / 1.32 V | VDD current, ring 16 | header drop, worst ring |
|---|---|---|---|---|
| slow_cold_high | 15.96 ns | 2718.1 / 1861.0 ps | 82.9 uA | 5.57 mV |
| fast_hot_low | 14.37 ns | 2037.5 / 1635.0 ps | 70.1 uA | 6.13 mV |
| slow_hot | 19.05 ns | 2667.1 / 2243.4 ps | 42.8 uA | 4.74 mV |
| slow_fast_passives | 18.49 ns | 2365.2 / 1843.2 ps | 48.6 uA | 4.24 mV |
| fast_slow_passives | 13.73 ns | 2254.4 / 1558.5 ps | 112.7 uA | 8.21 mV |

Every figure meets its row's limit at every crossing. ring_single is the fastest ring at each of them, and
draws the most. VDDA comes within 1% in 3.54 to 6.35 ns (slowest at slow_hot), and the selection edge
takes at most 2.96 ns (slow_fast_passives).

## Start-up of the flat array

`make array-startup-flat` runs benches/array_startup_flat.sp with signoff/recorded/array_flat.toml, outside
CI, at tt, ss_cold and ff_hot. The deck instances homtrap_array whole, with its ports as in
analog/homtrap_array.spice, and runs ring 0 (ALLN) and ring 40 (1P4C) in turn with the control sequence of
array_startup. Column lines 1 to 23 are tied to VSS. Figures from `make array-startup-flat` (`signoff sim
signoff/recorded/array_flat.toml array_startup_flat --corner tt,ss_cold,ff_hot -j 1`) on commit 8ec97f0, the
whole array extracted flat (2,075 CPU seconds), next to the composed bench's rows 0 and 3 from the run on the
same commit:

| corner | VDDA within 1%, flat / composed | ring 0, flat / composed | ring 40, flat / composed |
|---|---|---|---|
| tt | 13.01 / 6.18 ns | 15.48 / 15.48 ns | 12.92 / 12.86 ns |
| ss_cold | 17.64 / 7.79 ns | 20.69 / 20.71 ns | 16.97 / 16.91 ns |
| ff_hot | 12.57 / 5.13 ns | 12.74 / 12.74 ns | 11.34 / 11.28 ns |

The first edges agree within 0.1 ns. VDDA takes about twice as long to come within 1% in the flat array,
because the rings' internal nodes charge through their load resistors, which a lumped c_vdda does not hold,
and the stop flip-flops added 2.56 pF to it. It comes within 1% well inside the 50 ns wait at every corner,
so the logic's wait after power should be counted from the flat figure and one cycle of the slowest ring.
ngspice prints "Too many iterations without convergence" at each run's first pause, in the composed benches
too; the runs then go on from the pause with the operating point that gmin stepping found, and their figures
agree, so we read it as the message of the operating point's first Newton attempt (not traced in ngspice
itself).

## Bench cost

CPU seconds of `/usr/bin/time signoff sim signoff/array.toml BENCH --corner tt,ss_cold,ff_hot -j 1`,
extracted:

| bench | runs | CPU seconds | commit |
|---|---|---|---|
| array_startup | 3 corners, 4 rows each, 50 ns wait | 161.6 | 694cbda |
| array_edges | 3 corners at 2 supplies | 73.1 | 3e4511d |
| array_current | 3 corners, 4 rings each | 153.5 | bfc3474 |

In CI the current bench runs at tt and ss_cold only, the corners of its rows. The whole configuration, with
the trap and tile benches of Rings in the array, took 1,191 CPU seconds (`signoff run signoff/array.toml -j 2`
on commit 8ec97f0, SIGNOFF PASS, with the figures of the tables above).
