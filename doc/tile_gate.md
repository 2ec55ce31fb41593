# Tile gate

Every ring of the array has one tile_gate below it. The tile enables its ring when the logic selects it and
run is high, and it passes the ring's tap, inverted, into its row's tree only while the ring is selected. An
unselected tile holds gated high, so every gate of the tree passes the selected edge. The tile also puts on
the tap the load that the core's selector path puts there, so that a single-device ring runs in the array as
it runs in the core. The tile sits on VDDA, behind the header.

| port | direction | edge | function |
|---|---|---|---|
| row | input | bottom | one-hot row line from the logic |
| column | input | bottom | one-hot column line from the logic |
| run | input | bottom | high while the selected ring counts |
| tap | input | top | the ring's tap |
| en | output | top | run and row and column, to the ring's en |
| gated | output | bottom | not (tap and row and column), into the row wire and the tree |
| VDDA | supply | rail | switched supply from the header |
| VSS | ground | rail | |

## Circuit

en comes from a NAND3 of run, row and column and an inverter. It changes only when a ring starts or stops,
so the NAND3 is minimum and the inverter is a 0.3 um pMOS over a 0.15 um nMOS. The largest load it drives is
the enable NAND of ring_single or ring_single_p, a 1.5 um nMOS and a 1.5 um pMOS gate.

gated comes from a second NAND3, of tap, row and column, with the tap device next to the output. It drives
220 um of row wire from the farthest tile (a pi of 35 fF and 100 Ohm) and the first-level input of
row_tree_24. The 0.9 um tap pMOS and the three 1.2 um nMOS in series give equal rise and fall delays into
that load, within 16 ps at every corner. The row and column pMOS only hold gated high, so they are 0.3 um.

## Tap load

ring_single's tap lies inside its loop, and its weak pull-up sets how long the DUT stays on. A tile_gate
input alone would run the ring about 5% faster than the core does and would cut its trap sensitivity. The
tile therefore carries a copy of the core's path on the tap:

| device | size | stands for |
|---|---|---|
| xcn, xcp | 0.5 um nMOS, 3.1 um pMOS gate capacitors on tap | the tap wire and the selector's input side |
| xtn, xtp | 0.55 um nMOS (gate on column), 0.3 um pMOS (gate on en_b) | the selector's transmission gate |
| xfn1 to xfn3, xfp1 to xfp3 | 4 um nMOS, 8 um pMOS gate capacitors behind it, in three columns | the selector's output wire and the slicer input |

The part behind the transmission gate matters. At ss_cold the gate's resistance rises and hides the far
capacitance, at ff_hot it shows all of it. Capacitors on the tap alone cannot follow that over corners (Design
failures, section tile_gate), but a copy of the gate with capacitors behind it does. The copy's nMOS takes
column and its pMOS en_b, so it conducts in the selected tile and puts no gate on en. The sizes
were fitted on the extracted rings, not on the schematic, because the drawn core puts more wire on the path
than the schematic does. The copy's gate widths differ from the selector's for the same reason.

ring_single and ring_single_p were run for ten periods with tile_gate as their load (tile driving the ring's
en, its gated into the row wire and row_tree_24) and with the core's path (selector, slicer and the wire load
of the trap benches). The figures come from a scratch deck that is not kept, run with `signoff sim` on commit
c327ce8, with the rings, selector, slicer and tile_gate extracted and row_tree_24 and the kit buffers from
their schematics. The wire between a ring's tap and its tile is not in it, because the array is not drawn yet.

| corner | ring_single, core | with tile_gate | difference | ring_single_p, core | with tile_gate | difference |
|---|---|---|---|---|---|---|
| tt | 239.80 MHz | 240.25 MHz | +0.19% | 157.33 MHz | 157.27 MHz | -0.04% |
| ss_cold | 177.11 MHz | 176.00 MHz | -0.63% | 120.26 MHz | 120.32 MHz | +0.05% |
| ff_hot | 294.69 MHz | 296.11 MHz | +0.48% | 189.15 MHz | 188.52 MHz | -0.33% |

The match asked for is 1% at each corner. On the schematic the same deck (`signoff sim --schematic` on
commit c327ce8) runs the rings slower with the tile than with the core's path, by 1.17% to 3.16% for
ring_single and 1.79% to 4.28% for ring_single_p. Neither side carries its drawn wiring there, and the drawn
selector and slicer add more wire to the core's path than the drawn tile adds to its own tap. The array's
rows are taken on extracted leaves, so the tile is fitted there, and its schematic does not predict the
match. A run of both rings with both loads costs about 10 CPU minutes over the three corners, so the tile
bench does not print it.

## Results

The tile_gate bench drives the tap at 350 MHz (2.86 ns period, 1.38 ns high, 50 ps edges) through a kit
sg13g2_buf_1, which stands for the fastest ring. gated drives in0 of row_tree_24, its slowest input,
through the row wire, and the tree drives array_mux through 3.2 fF of wire. Row and column rise at 1 ns and
run at 2 ns. After eight tap periods row falls, then column, so the tile is deselected in both ways while the tap keeps toggling. Then
the tile is read at rest with row, column and run low, once with the tap low (as ring_single leaves it) and
once high (as ring_single_p leaves it), averaged over the last 100 ns of 300 ns.

Figures from `signoff run signoff/tile_gate.toml -j 2` on commit c327ce8, tile_gate extracted, row_tree_24,
array_mux and the kit buffers from their schematics:

| corner | narrowest pulse at gated | fall delay | rise delay | gated held (of VDDA) | en lowest (of VDDA) | at rest, tap low | at rest, tap high |
|---|---|---|---|---|---|---|---|
| tt | 1427.6 ps | 202.8 ps | 217.1 ps | 0.980 | 0.970 | 0.11 nA | 0.04 nA |
| ss_cold | 1426.9 ps | 323.0 ps | 338.9 ps | 0.980 | 0.972 | 0.01 nA | 0.003 nA |
| ff_hot | 1420.4 ps | 155.7 ps | 155.4 ps | 0.981 | 0.971 | 4.78 nA | 4.26 nA |

The rows ask for at least 600 ps of pulse (gated_pulse) and at least 0.9 of VDDA on gated while deselected
(gated_hold). The delays run from the tap to gated at the tile. The current at rest flows only while the
header is on: 64 tiles draw about 0.3 uA at ff_hot then, and nothing from VDD with the header off. en dips
by up to 3% of VDDA on the bench's 50 ps tap edges. The extracted tile couples the tap into en (0.5 fF) and
into en_b (0.4 fF, besides the copied gate's pMOS), and only narrow devices hold them. The single-row layout
dipped by 0.5%. The dip is far from any threshold, and the ring's own tap edges are much slower.

The bench takes 36 to 54 CPU seconds for its three corners, measured with `/usr/bin/time` on
`signoff sim signoff/tile_gate.toml tile_gate --corner tt,ss_cold,ff_hot -j 1` on a loaded machine.

## Layout

The tile is four placer rows stacked under the ring, each 6.8 um wide, so that it fits under ring_single
(7.0 um). Each row holds three device columns between four lanes, and the lanes sit at the same places in
every row, so a net passes from one row to the next in a lane. From the bottom:

| row | devices | lanes, bottom to top |
|---|---|---|
| 1 | the gated NAND3 | column, row, run pass up; gated leaves at the bottom, tap comes down |
| 2 | the enable NAND3 | column passes up; row comes in and en_b leaves upwards; run ends; tap passes down |
| 3 | the copied transmission gate, the en inverter, the tap capacitors | column comes in and far leaves upwards; en_b ends; en leaves upwards; tap passes down |
| 4 | the far capacitors, in three columns | far ends; en and tap pass through |

The rows stand 0.6 um apart, so that no NWell meets the next row's substrate ties, and the lane pads are
joined in Metal2 across the gaps. Two Metal4 straps join the rails of the four rows, VSS on the left and
VDDA on the right. Every port is a label on the outline: tap and en on the top edge, row, column, run and
gated on the bottom edge, both on Metal2, and VSS and VDDA on the straps.

| block | width | height | area |
|---|---|---|---|
| tile_gate | 6.8 um | 34.3 um | 233.2 um2 |

The tap runs the whole height of the tile in its lane, so its wire is part of the copied load.
