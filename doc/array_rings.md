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

`make array-load` writes the file from the drawn array (scripts/array_load.py). The control lines and VDDA
come from a bench on the flat extracted array that steps each line by 10 mV and takes the charge its source
gives, so they hold the wires and every device on the line (VDDA: 4.71 pF). Each wire between leaves is the
net's capacitance in the extracted array less the leaves' own capacitance on it (w_tap16 is 0.63 fF,
w_gated16 13.75 fF). The figures below use the file written on commit c20a13c.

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

Figures from `signoff run signoff/array.toml -j 4` on commit f69b216, every block extracted, which ended in
SIGNOFF PASS:

| corner | ring_single | slow-down for 10 mV | ring_single_p | slow-down for 10 mV |
|---|---|---|---|---|
| tt | 236.49 MHz | 0.391% | 155.51 MHz | 0.434% |
| ss_cold | 173.50 MHz | 0.507% | 118.86 MHz | 0.590% |
| ff_hot | 290.37 MHz | 0.357% | 186.57 MHz | 0.424% |
| tt, 10 mismatch samples | 233.52 to 242.27 MHz | 0.365% to 0.410% | 150.10 to 156.85 MHz | 0.426% to 0.474% |

The rows (trap_tile, trap_tile_mismatch, trap_tile_p and trap_tile_p_mismatch) ask for at least 0.1%.

## Against the core's path

The same rings on the core's path (benches/trap.sp and benches/trap_p.sp with the ring, the selector, the
slicer and the kit buffers extracted, a scratch configuration on commit c6d8cf1 that is not kept) give:

| corner | ring_single, core | in the tile | difference | ring_single_p, core | in the tile | difference |
|---|---|---|---|---|---|---|
| tt | 239.79 MHz | 236.49 MHz | -1.38% | 157.35 MHz | 155.51 MHz | -1.17% |
| ss_cold | 177.07 MHz | 173.50 MHz | -2.02% | 120.26 MHz | 118.86 MHz | -1.16% |
| ff_hot | 294.74 MHz | 290.37 MHz | -1.48% | 189.21 MHz | 186.57 MHz | -1.40% |

The sensitivities agree within 0.005% at every corner (core: 0.393%, 0.512% and 0.358% for ring_single,
0.435%, 0.584% and 0.426% for ring_single_p). The tile itself was fitted to within 0.63% of the core (Tile
gate, section Tap load), without a wire between the ring and the tile and with the ring on VDD, and the
array has both. At tt, ring_single ran 0.80% faster with a 1 fF tap wire removed, and 0.87%
faster with VDDA tied to VDD in place of the header, which holds VDDA 6.5 mV below VDD on average while
the ring runs (scratch runs on commits dfe1f5d and c6d8cf1 with the hand estimates of the load, not kept).
ring_single_p's difference was not split in the same way. Both rings therefore run 1.2% to 2.0% slower in
the array than in the core, which is why the array's model should take their frequencies from these benches
and not from the core's.

Note that ring_single_p's own configuration runs the selector and the slicer from their schematics, and
there the ring runs at 163.68 MHz at tt (`signoff sim signoff/ring_single_p.toml trap_p --corner tt` on
commit 0d864c7), 4% faster than on the drawn core's path.

## Nearest and farthest tile

The array_tiles bench holds rings 16 and 34 of row 2 with their tiles, on in0 and in18 of the same tree, and
runs one and then the other by raising column 0 or column 18. Counted along the gated wire to array_mux,
tile 0 is the farthest of the row and tile 18 the nearest (Array layout, section Rows). The idle ring stays disabled and its tile
holds its tree input high, as in the array. The two runs differ only by the tile's tree input and its own
loads from the load file. The row is taken on ring_single, whose tap moves the ring most with its load.

In the same run (`signoff run signoff/array.toml -j 4` on commit f69b216), the farthest tile runs at
236.49 MHz and the nearest at 235.35 MHz, 0.48% apart, against at most 1% (row array_tiles). Both tap
wires are 0.63 fF, and the gated wires differ: 13.75 fF on tile 0 and 2.26 fF on tile 18. With tile 18's
gated wire raised to tile 0's, the two ran 0.026% apart, and with tile 18's column line given tile 0's load
they stayed 0.48% apart (scratch runs on f69b216, not kept). So the lighter gated wire is what slows the
nearest tile. The likely path is the gate-to-drain capacitance of tile_gate's NAND3 on its tap input: a
lighter gated node swings faster and couples more of its edge back into the tap while the ring's stage is
still switching. That path was not separated further. At tt, 1 fF on
ring_single's tap slows it by 0.80% (the scratch run above), so a tap wire that differed by about 1 fF
between tiles would take the rest of the row's margin.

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
The three benches come to about 15 CPU minutes. The whole configuration, with the start-up, edge and current
benches of Array start-up, edges and supply, took 1,075 CPU seconds (299 s of wall time on four workers) in
the run on f69b216.

About three quarters of a trap run goes into row_tree_24 and array_mux, whose 90 transistors outnumber the
ring's path, even though most of them never switch.
