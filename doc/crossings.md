# Crossings

The three signed-off corners pair slow devices with slow passives, a low supply and cold, and the reverse.
The specification's ranges also allow the crossings below, so each block's shortest bench was run once at
each of them, outside CI: the startup bench for the rings, the trap bench for ring_single, the trap_p and
enable_p benches for ring_single_p, the edges bench for the selector and slicer, and the leakage bench for
the disabled core. The rings bench gives the frequency ranges. `make crossings` runs them with the corners of
signoff/crossings/crossings.toml and no mismatch samples. The first tables below predate slow_hot, and every
table here predates the rings' stop flip-flops, which slowed ring_single by about 3% and the ALL rings by
0.3% at the corners. Fast devices at -40 C are not among these crossings, though they run ring_single faster
than ff_hot. The stop search runs there (`make stop-corners`, README), as did one run of the rings bench (the
datasheet's operating conditions).

| crossing | process | resistors and capacitors | supply | temperature |
|---|---|---|---|---|
| slow_cold_high | ss | wcs | 1.32 V | -40 C |
| fast_hot_low | ff | bcs | 1.08 V | 105 C |
| slow_fast_passives | ss | bcs | 1.08 V | -40 C |
| fast_slow_passives | ff | wcs | 1.32 V | 105 C |

The edges row sweeps supply and temperature at every corner it runs, so at each crossing its figure is the
worst of 1.08 and 1.32 V at -40 and 105 C, with that crossing's process and passives. The first number is
at the crossing's own supply and temperature.

## Schematic, before drawing

Run with `signoff sim signoff/crossings/crossings.toml BENCH --corner ...` on the first-cut schematics with
their wire estimates (commit 61ec9ed). That run of the edges and leakage benches also ran ten mismatch
samples at each crossing, which `make crossings` now leaves out. The samples' worst narrowest pulse was
1204 ps.

| crossing | start-up, worst ring | trap sensitivity | narrowest slicer pulse | disabled leakage |
|---|---|---|---|---|
| slow_cold_high | 5.56 ns | 0.252% | 1547 ps (worst 1547 ps) | 0.25 nA |
| fast_hot_low | 4.44 ns | 0.411% | 1992 ps (worst 1120 ps) | 134 nA |
| slow_fast_passives | 5.91 ns | 0.526% | 2464 ps (worst 1612 ps) | 0.08 nA |
| fast_slow_passives | 4.49 ns | 0.272% | 1250 ps (worst 1066 ps) | 161 nA |
| limit | at most 50 ns | at least 0.1% | at least 200 ps | at most 500 nA |

## Extracted leaves, after drawing

Run with `make crossings` on commit ca161ba, every leaf simulated from its extracted layout with the wire
load of the drawn core. The edges bench was run again on commit 74bf1a2 after its toggle check was
mended (below); its pulse widths did not change.

| crossing | start-up, worst ring | trap sensitivity | narrowest slicer pulse | disabled leakage |
|---|---|---|---|---|
| slow_cold_high | 6.19 ns | 0.309% | 1810 ps (worst 1810 ps) | 0.24 nA |
| fast_hot_low | 4.96 ns | 0.485% | 1624 ps (worst 1297 ps) | 135 nA |
| slow_fast_passives | 6.58 ns | 0.574% | 1559 ps (worst 1538 ps) | 0.08 nA |
| fast_slow_passives | 5.09 ns | 0.345% | 1724 ps (worst 1454 ps) | 162 nA |
| limit | at most 50 ns | at least 0.1% | at least 200 ps | at most 500 nA |

Every block works at every crossing and every figure meets its limit, so no crossing became a row of its
own. The lowest trap sensitivity is at slow_cold_high (0.309%), slow devices on the high supply. The highest leakage is at fast_slow_passives, within a nanoampere of ff_hot's.

## Extracted leaves, redrawn ALL rings

Run with `make crossings` on commit 4f63eea, after the ALL rings were drawn with equal stages and the core
got its supply ring, every leaf simulated from its extracted layout with the wire load of that core and the
benches' kit cells extracted too. The whole target took about 10 minutes of wall time with -j 4.

| crossing | start-up, worst ring | trap sensitivity | narrowest slicer pulse | disabled leakage |
|---|---|---|---|---|
| slow_cold_high | 7.38 ns | 0.311% | 1814 ps (worst 1814 ps) | 0.24 nA |
| fast_hot_low | 5.82 ns | 0.476% | 1629 ps (worst 1301 ps) | 135 nA |
| slow_fast_passives | 7.79 ns | 0.571% | 1540 ps (worst 1538 ps) | 0.08 nA |
| fast_slow_passives | 5.94 ns | 0.344% | 1744 ps (worst 1472 ps) | 162 nA |
| limit | at most 50 ns | at least 0.1% | at least 200 ps | at most 500 nA |

The slower ALL rings start about 1 ns later than before, and every other figure moved by a few percent at
most. Every block still works at every crossing and meets every limit.

## Extracted leaves, with slow_hot

Run with the steps of `make crossings` on commit 28e0cae, each with its own run folder (the edges step on
commit f4709a6, once its faster settings had landed), after slow_hot (ss, wcs passives, 1.08 V, 105 C)
joined the crossings and the rings bench joined the target. ring_single_p is slowest there, not at ss_cold,
and ring_single too. Every leaf is simulated from its extracted layout with the wire load of the drawn core
and the benches' kit cells extracted. The benches other than edges took 27 CPU minutes and 11.6 minutes of
wall time with -j 3, and the edges bench 8.8 CPU minutes and 2.4 minutes with -j 4.

| crossing | process | resistors and capacitors | supply | temperature |
|---|---|---|---|---|
| slow_hot | ss | wcs | 1.08 V | 105 C |

| crossing | start-up, worst ring | trap sensitivity | narrowest slicer pulse | disabled leakage |
|---|---|---|---|---|
| slow_cold_high | 7.38 ns | 0.311% | 1809 ps (worst 1809 ps) | 0.24 nA |
| fast_hot_low | 5.82 ns | 0.476% | 1616 ps (worst 1290 ps) | 135 nA |
| slow_hot | 8.62 ns | 0.544% | 1980 ps (worst 1809 ps) | 3.3 nA |
| slow_fast_passives | 7.79 ns | 0.571% | 1530 ps (worst 1530 ps) | 0.08 nA |
| fast_slow_passives | 5.94 ns | 0.344% | 1743 ps (worst 1475 ps) | 162 nA |
| limit | at most 50 ns | at least 0.1% | at least 200 ps | at most 500 nA |

Ring frequencies at the tap and the ALL rings' trap sensitivity at stage 1, from the rings bench of the same
run (extracted):

| crossing | ring_alln | ring_allp | ring_single |
|---|---|---|---|
| slow_cold_high | 74.3 MHz, 0.364% | 64.0 MHz, 0.319% | 254.0 MHz |
| fast_hot_low | 107.3 MHz, 0.436% | 88.0 MHz, 0.346% | 230.2 MHz |
| slow_hot | 64.4 MHz, 0.392% | 53.9 MHz, 0.324% | 156.8 MHz |
| slow_fast_passives | 68.8 MHz, 0.384% | 60.8 MHz, 0.329% | 185.5 MHz |
| fast_slow_passives | 114.2 MHz, 0.437% | 91.2 MHz, 0.346% | 283.0 MHz |

The ALL rings stay inside their range over the three corners (58.2 to 130.9 MHz and 51.4 to 103.7 MHz).
ring_single runs at 156.8 MHz at slow_hot, below the 177.0 MHz of ss_cold, so its datasheet range now
starts there. Its trap bench reached rise 42 at 269 ns at slow_hot, inside the 300 ns run.

| crossing | ring_single_p | trap sensitivity | enable to first tap edge | disable to last tap edge | current at rest |
|---|---|---|---|---|---|
| slow_cold_high | 166.8 MHz | 0.349% | 2.61 ns | 0 ns | 0.35 nA |
| fast_hot_low | 150.6 MHz | 0.550% | 3.35 ns | 0 ns | 38.8 nA |
| slow_hot | 98.3 MHz | 0.681% | 5.56 ns | 1.93 ns | 1.4 nA |
| slow_fast_passives | 125.9 MHz | 0.658% | 3.95 ns | 0 ns | 0.32 nA |
| fast_slow_passives | 180.6 MHz | 0.401% | 2.54 ns | 2.06 ns | 44.8 nA |
| limit | | at least 0.1% | at most 50 ns | at most 10.2 ns | at most 500 nA |

ring_single_p runs at 98.3 MHz at slow_hot, where its trap_p bench reached rise 42 at 433 ns, inside the
470 ns run. A disable that lands while the tap is already at rest reads 0 ns. The DUT gate and the tap rest within
0.01% of VDD at every crossing. Every block works at every crossing and meets every limit.

## ring_single_p

ring_single_p is a block of the ring array, not of homtrap_core, so it has a table of its own. Its trap_p
bench ran with `signoff sim signoff/crossings/crossings.toml trap_p --corner
slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives --samples 0 -j 2` on commit cb7c9c6,
which is the trap_p step of `make crossings` run alone. `make crossings` on commit 4f63eea gave 166.8, 150.6, 125.9 and
180.6 MHz and 0.349%, 0.550%, 0.658% and 0.401% in the order of the table. The ring, the selector and the slicer are
extracted, with the wire load of the drawn core.

| crossing | frequency | trap sensitivity |
|---|---|---|
| slow_cold_high | 167.8 MHz | 0.350% |
| fast_hot_low | 151.6 MHz | 0.550% |
| slow_fast_passives | 126.7 MHz | 0.660% |
| fast_slow_passives | 181.8 MHz | 0.400% |
| limit | | at least 0.1% |

The ring runs and meets the limit at every crossing. As for ring_single, the lowest figure is at
slow_cold_high, slow devices on the high supply.

## Array leaf blocks

The four leaf blocks of the ring array were run at the five crossings through
signoff/crossings/array_leaves.toml, each block extracted and its neighbours from their schematics
(`signoff sim signoff/crossings/array_leaves.toml BENCH --corner ... --samples 0 -j 4` for tile_gate,
row_tree, array_mux and header, the steps of `make crossings`, on commit 394391a, and the last four rows,
added later, on commit 3a3f62d). Each figure is the worst
over the five crossings, with the crossing that gave it.

| row | limit | worst at the crossings |
|---|---|---|
| gated_pulse | at least 600 ps | 1411.6 ps, fast_hot_low |
| gated_hold | at least 0.9 of VDDA | 0.980, slow_fast_passives |
| tree_pulse | at least 600 ps | 1343.7 ps, slow_fast_passives |
| tree_skew | at most 400 ps | 104.6 ps, slow_fast_passives |
| mux_isolation | at most 0.1 of VDD | 0.0112, fast_slow_passives |
| mux_pulse | at least 600 ps | 1396.7 ps, fast_hot_low |
| header_drop | at most 10.8 mV | 9.88 mV, slow_hot |
| en_on | at least 0.9 of VDDA | 0.970, slow_cold_high |
| en_off | at most 0.1 of VDDA | 0.023, fast_slow_passives |
| header_off_current | at most 90 nA | 48.4 nA, fast_slow_passives |
| mux_off_current | at most 20 nA | 15.2 nA, fast_slow_passives |

The header is weakest at slow_hot, where the drop is 9.88 mV and VDDA settles within 1% in 5.27 ns after
power rises. The idle currents with power low are largest at fast_slow_passives: 48.4 nA for the header and
13.7 nA for array_mux, the same as at ff_hot.

## Ring array

`make crossings` also runs the array's start-up, edges and current benches with
signoff/crossings/array.toml, on the leaves of one ring extracted with the load of the extracted array.
Their loop was run by hand with `-j 4` on commit f69b216 (467 CPU seconds for the three):

| row | limit | worst at the crossings |
|---|---|---|
| array_startup | at most 50 ns | 19.05 ns, slow_hot |
| array_edges | at least 200 ps | 1558.5 ps, fast_slow_passives at 1.32 V |
| array_active_current | at most 250 uA | 112.7 uA, fast_slow_passives |
| array_header_drop | at most 10.8 mV | 8.21 mV, fast_slow_passives |

The figure at each crossing is in doc/array_supply.md. The array's trap benches are not run at the
crossings, and trap_tile_p's run is too short for ring_single_p at slow_hot.

## What the crossings found

The edges bench's toggle check counted count_clk edges in a fixed 0.7 ns after the last rise of sliced
that it kept. At -40 C and 1.08 V on slow devices the drawn toggle takes 0.72 ns, and the check reported
one miss on ring_alln and ring_single at slow_cold_high and slow_fast_passives, although every rise had its
edge. The check now counts up to the next rise of sliced, and reads 0 there. The same happened at ss_cold
in the signed-off corners.
