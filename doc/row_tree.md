# Row trees

Each row of the ring array has one tree of static CMOS gates that combines the gated taps of its tiles into
one output for array_mux. An unselected tile holds its gated input high, and the selected tile drives the
inverse of its ring's tap, so every gate of the tree passes the selected edge. The trees have three inverting
levels, so out idles low and follows the selected tap. Both trees sit on VDDA, behind the header.

| block | rows | levels | gates |
|---|---|---|---|
| row_tree_8 | ALLN, ALLP | NAND2, NOR2, NAND2 | 4, 2, 1 |
| row_tree_24 | 1N4C, 1P4C | NAND4, NOR2, NAND3 | 6, 3, 1 |

For 24 inputs we chose NAND4, NOR2, NAND3 over NAND3, NOR2, NAND4. It needs 10 gates instead of 13 and leaves
33 devices off at rest instead of 36, and its four-high nMOS stack drives only one NOR input, where a NAND4
at the output would drive the wire to array_mux.

## Ports

| port | direction | function |
|---|---|---|
| in0 to in7 (in23) | input | gated taps of the row's tiles, high while a tile is not selected |
| out | output | the selected ring's tap, low while no tile is selected |
| VDDA | supply | switched supply from the header |
| VSS | ground | |

## Sizing

Every level is sized for equal rise and fall delays into its real load, because a chain of unequal NAND and
NOR levels stretches one phase of the tap against the other. The first level sees the slow edges that
come off 220 um of row wire, and on such an edge a rising input turns the nMOS stack on well before a falling
one turns the pMOS on. The first-level stacks are therefore narrow (0.2 um in row_tree_8, 0.25 um in
row_tree_24) against their pMOS. The NOR level has minimum nMOS, which are off at rest, and a series pMOS pair
wide enough to drive the long second-level tracks. The output gate drives about 20 um of wire and the
array_mux input.

Every gate idles with one network off, so the idle current grows with the off widths. The first-level pMOS
are the largest share, 24 of them in row_tree_24, and they are kept at 0.2 um there and 0.4 um in
row_tree_8.

The asymmetry of each level on the extracted trees, from the far end of the row wire to out, was measured
with a scratch deck that is not kept, on the netlists extracted by `signoff sim signoff/row_tree.toml row_tree`
on commit 6d0a3cf. Each entry is the rise delay of out minus its fall delay.

| corner | row_tree_8 levels | row_tree_8 total | row_tree_24 levels | row_tree_24 total |
|---|---|---|---|---|
| tt | -7, -8, +1 ps | -14 ps | +3, +8, +14 ps | +24 ps |
| ss_cold | -11, -23, -13 ps | -47 ps | -3, -20, 0 ps | -23 ps |
| ff_hot | -8, +1, +1 ps | -5 ps | -8, +24, +11 ps | +26 ps |

These levels were tuned behind a stand-in tile (a NAND3 of 1 um devices), which added +48 to +94 ps of its
own. tile_gate, balanced into the row wire, adds far less (the results below).

## Results

The row_tree bench drives in0 of each tree from a selected tile_gate at 350 MHz through the row wire (a pi
of 35 fF and 100 Ohm), and out drives 3.2 fF of wire into array_mux with power high. in0 sits next to the
rail in every gate on its path and has the longest second-level track, so it is the slowest input. The other
inputs are held high. After six tap periods the tap stays low, and the idle current from VDDA is averaged
over the last 5 ns with every input high.

Figures from `signoff sim signoff/row_tree.toml row_tree --corner tt,ss_cold,ff_hot -j 1` on commit 989a753,
trees extracted, tile_gate, array_mux and the kit buffers from their schematics:

| corner | narrowest pulse at out, 8 / 24 | skew, tap to out, 8 / 24 | idle current, 8 / 24 |
|---|---|---|---|
| tt | 1396.9 / 1430.0 ps | 51.3 / 18.2 ps | 0.29 / 0.38 nA |
| ss_cold | 1339.3 / 1357.1 ps | 112.8 / 95.0 ps | 0.008 / 0.015 nA |
| ff_hot | 1424.3 / 1406.9 ps | 16.4 / 12.4 ps | 45.2 / 67.3 nA |

The rows ask for at least 600 ps of pulse (tree_pulse) and at most 400 ps of skew (tree_skew). The delay
from the tile's tap to out is 0.37 to 0.95 ns through row_tree_8 and 0.52 to 1.30 ns through row_tree_24,
the fall being the slower edge at ss_cold. The idle current flows only while the header is on.

The bench takes 36 CPU seconds for its three corners (`/usr/bin/time` on the run above).

## Layout

Both trees are drawn with the row placer as one nMOS row under one pMOS row. Each input comes down from the
top edge in a lane of its own, in order from left to right, and out leaves at the bottom edge of the right end.
The VDDA and VSS rails run along the whole block on Metal1 and Metal3.

| block | width | height | area |
|---|---|---|---|
| row_tree_8 | 23.0 um | 7.15 um | 164.5 um2 |
| row_tree_24 | 55.4 um | 7.50 um | 415.5 um2 |

The channel between the rows holds five tracks. The output gate sits between the second and third groups of
row_tree_8 and between the fourth and fifth groups of row_tree_24, so the second-level nets from both sides
share tracks and only out runs on to the right end. At the right end of row_tree_24 out passes over the last
two NAND4 groups, whose outputs therefore move up to the top track.
