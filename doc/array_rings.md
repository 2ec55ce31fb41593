# Rings in the array

In homtrap_array each ring sits above its own tile_gate, and only the selected ring runs. The flat extracted
array is too slow to simulate with a ring running, so the benches of this page build the selected ring's path
from the extracted leaves it passes through and add the rest of the array as capacitance. They answer two
questions: whether the single-device rings keep their trap sensitivity in a tile, and whether a ring runs at
the same frequency at both ends of its row.

## The composed path

Each bench holds the selected ring, its tile_gate, row_tree_24, array_mux and the header, all simulated from
their extracted layouts, and kit sg13g2_buf_1 cells (the kit's layout, extracted) that drive power, row,
column and run. The rest of the array enters through the array's load file (benches/array_load.inc), one
capacitor to VSS on each net:

| net | load | stands for |
|---|---|---|
| VDDA | c_vdda | the switched supply's wiring and every idle ring, tile and tree on it |
| power, row, column, run | c_power, c_row<r>, c_column<k>, c_run | each control line whole, its wire and every input on it |
| tap, en, gated | w_tap<n>, w_en<n>, w_gated<n> | the wire alone between ring n, its tile and its tree input |
| tree output | w_row_out<r> | the wire from tree r into array_mux |
| selected | w_selected | the wire from array_mux to the slicer |

The file holds hand estimates today, and it will later be written from the extracted array under the same
names. The benches use the names only, so they will pick up the extracted values without an edit.

An idle tile holds its tree input high, so the tree's other inputs are tied to VDDA. The other rows idle
low, so array_mux has its other three inputs at VSS, and power is high from the start, so the header is on in
the operating point. Row and column rise at 1 ns and run at 2 ns, in the order the logic uses, so the tree
has settled when the ring starts.

Three things are left out:
- the slicer, because nothing past array_mux reaches the tap (a scratch run with the extracted slicer on
  selected moved ring_single by 0.01% at tt, which is within the bench's own resolution)
- the resistance of the VDDA straps, because the extraction gives capacitance only
- the coupling between neighbouring tiles, because each leaf is extracted alone.

## Trap sensitivity in a tile

The trap_tile bench runs ring 16 (ring_single, tile 0 of row 2) and trap_tile_p runs ring 40 (ring_single_p,
tile 0 of row 3). Tile 0 drives in0, the slowest input of the tree, and is the farthest from array_mux. As
in the core's trap benches, each deck runs the ring twice on the same mismatch sample, once as it is and once
with 10 mV between its trap ports (the nMOS DUT's gate 10 mV below its driver, the pMOS DUT's gate 10 mV
above), and the sensitivity is the slow-down of the second run.

Both decks time ten periods, from the second to the twelfth rising tap edge. At tt, forty periods gave
sensitivities within 0.001% of ten for both rings (scratch runs, not kept). The bench's resolution is set
by the time step instead, and changes that do not touch the ring (the slicer run above) moved the figure by
up to 0.006%. The decks stop at 80 ns and 115 ns, which hold the twelfth edge at ss_cold, the slowest of the
array's corners, with more than a period to spare. ring_single_p runs near 98 MHz at ss, 105 C, and a run
there needs 130 ns.

Figures from `signoff run signoff/array.toml -j 2` on commit 5087a52, every block extracted, which ended in
SIGNOFF PASS:

| corner | ring_single | slow-down for 10 mV | ring_single_p | slow-down for 10 mV |
|---|---|---|---|---|
| tt | 235.99 MHz | 0.389% | 155.49 MHz | 0.438% |
| ss_cold | 172.97 MHz | 0.511% | 118.80 MHz | 0.583% |
| ff_hot | 290.13 MHz | 0.358% | 186.56 MHz | 0.429% |
| tt, 10 mismatch samples | 233.03 to 241.77 MHz | 0.363% to 0.411% | 150.09 to 156.83 MHz | 0.425% to 0.473% |

The rows (trap_tile, trap_tile_mismatch, trap_tile_p and trap_tile_p_mismatch) ask for at least 0.1%.

## Against the core's path

The same rings on the core's path (benches/trap.sp and benches/trap_p.sp with the ring, the selector, the
slicer and the kit buffers extracted, a scratch configuration on commit c6d8cf1 that is not kept) give:

| corner | ring_single, core | in the tile | difference | ring_single_p, core | in the tile | difference |
|---|---|---|---|---|---|---|
| tt | 239.79 MHz | 235.99 MHz | -1.58% | 157.35 MHz | 155.49 MHz | -1.18% |
| ss_cold | 177.07 MHz | 172.97 MHz | -2.32% | 120.26 MHz | 118.80 MHz | -1.21% |
| ff_hot | 294.74 MHz | 290.13 MHz | -1.56% | 189.21 MHz | 186.56 MHz | -1.40% |

The sensitivities agree within 0.005% at every corner (core: 0.393%, 0.512% and 0.358% for ring_single,
0.435%, 0.584% and 0.426% for ring_single_p). The tile itself was fitted to within 0.63% of the core (Tile
gate, section Tap load), without a wire between the ring and the tile and with the ring on VDD, and the
array has both. At tt, ring_single ran 0.80% faster with the 1 fF estimate of w_tap16 removed, and 0.87%
faster with VDDA tied to VDD in place of the header, which holds VDDA 6.5 mV below VDD on average while
the ring runs (scratch runs on commits dfe1f5d and c6d8cf1, not kept). ring_single_p's difference was not
split in the same way. Both rings therefore run 1.2% to 2.3% slower in the array than in the core, which
is why the array's model takes their frequencies from these benches and not from the core's.

Note that ring_single_p's own configuration runs the selector and the slicer from their schematics, and
there the ring runs at 163.68 MHz at tt (`signoff sim signoff/ring_single_p.toml trap_p --corner tt` on
commit 0d864c7), 4% faster than on the drawn core's path.

## Nearest and farthest tile

The array_tiles bench holds rings 16 and 39 of row 2 with their tiles, on in0 and in23 of the same tree, and
runs one and then the other by raising column 0 or column 23. The idle ring stays disabled and its tile
holds its tree input high, as in the array. The two runs differ only by the tile's tree input and its own
loads from the load file. The row is taken on ring_single, whose tap moves the ring most with its load.

In the same run (`signoff run signoff/array.toml -j 2` on commit 5087a52), the farthest tile runs at
235.99 MHz and the nearest at 236.07 MHz, 0.032% apart, against at most 1% (row array_tiles). With today's estimates the two tiles carry the same wire loads, so the difference comes
from the tree's two inputs and the column lines alone, and it will have to be taken again once the load file
comes from the extracted array. At tt, 1 fF on ring_single's tap slows it by 0.80% (the scratch run
above), so the two tiles' tap wires may differ by about 1.2 fF before the row is missed.

## Bench time

CPU seconds from `/usr/bin/time` on `signoff sim signoff/array.toml BENCH ... -j 1`, every block extracted,
on a machine shared with other runs (the trap benches on commit c6d8cf1, array_tiles on dfe1f5d, both with
the circuits of 5087a52):

| bench | three corners | tt and 10 samples | in CI |
|---|---|---|---|
| trap_tile | 84 s | 371 s | 7.0 min |
| trap_tile_p | 114 s | 350 s | 7.2 min |
| array_tiles | 36 s, tt alone | | 0.6 min |

CI runs each trap bench at three corners and ten samples, and the last column counts the typical run once.
The three benches come to about 15 CPU minutes, and the whole configuration took 839 CPU seconds (423 s of
wall time on two workers) in the run on 5087a52.

About three quarters of a trap run goes into row_tree_24 and array_mux, whose 90 transistors outnumber the
ring's path, even though most of them never switch.
