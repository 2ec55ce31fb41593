# Array layout

homtrap_array is drawn as four rows of rings stacked one above the other, with the end blocks (the slicer,
array_mux and the header) in a strip between rows 1 and 2 at the right end. Each row is its ring leaf
repeated at a fixed pitch, a tile_gate under every ring, a channel of Metal3 tracks under the tiles and the
row's tree along the row's outer edge. Rows 0 and 1 are drawn upside down, so that all four trees face the
end blocks. The control lines come up a bus at the left edge, and the supplies and the row outputs run in a
margin at the right edge. Every port is a label on the bottom edge, which faces the logic.

![homtrap_array](layout_array.png)

The script is layout/ring_array.py. The number of rings in a row is the `counts` argument of
`draw_homtrap_array`, and the written GDS uses 8, 8, 24 and 24, as analog/homtrap_array.spice does.

## Floorplan

From the bottom edge up:

| band | height | contents |
|---|---|---|
| row 0, ALLN, upside down | 147.16 um | rings, tiles, channel, row_tree_8 at the top |
| row 1, ALLP, upside down | 147.16 um | the same |
| end block strip | 18.70 um | VSS and VDD buses, seven tracks, the slicer, array_mux and the header, two tracks over them |
| row 2, 1N4C | 154.81 um | row_tree_24 at the bottom, channel, tiles, rings |
| row 3, 1P4C | 155.01 um | the same |

The bands stand 4 um apart, past NBL.d's 2.2 um from one block's wells to the next. The rows are
left-aligned, with ring 0 of every row at x = 35.71 um.

| region | size | area |
|---|---|---|
| outline | 286.17 by 640.84 um | 183,390 um2 |
| ALLN or ALLP row, dummies included | 253.2 by 147.16 um | 37,260 um2 each |
| 1N4C or 1P4C row, dummies and tree included | 181.8 by 155.0 um | 28,180 um2 each |
| channel of an ALL row (14 tracks) | 253.2 by 9.4 um | 2,380 um2 each |
| channel of a single row (39 tracks) | 181.8 by 24.4 um | 4,440 um2 each |
| end blocks and their tracks | 77.6 by 18.7 um | 1,450 um2 |
| control bus at the left edge | 17.1 by 640.84 um | 10,960 um2 |
| margin at the right edge | 10.0 by 640.84 um | 6,410 um2 |

The leaves themselves take 86,980 um2 (their outlines added up), so the array is 47% leaves. The
architecture's 90,000 um2 counted the rings alone. The outline grows mostly from the tiles under the ALL
rings, which fill 6.8 um of each 28.4 um pitch, from the single rows' empty right ends beside the ALL rows'
length, and from the control bus. Figures from `make layout` on commit d906c4a; signoff gives the same
outline (`homtrap_array.area_um2 = 1.8339e+05`).

The rings' stop flip-flops, drawn above their load arrays, made the ALL rings 6.95 um taller and ring_single
and ring_single_p 28.7 and 34.8 um taller, so the outline is now 286.17 by 718.28 um, 205,547 um2 (signoff's
`homtrap_array.area_um2` on commit 8ec97f0). The regions above are those of commit d906c4a, before them.

The upside-down rows keep every row output within about one row's height of array_mux. With the end blocks
at the bottom edge, row_out2 and row_out3 ran the whole height of the array and carried 84 and 80 fF
(`signoff extract` on commit 298ed20), against the 3.2 fF that the trees' output gate was sized for (Design failures, section Array layout).

## Rows

The rings abut in the single rows (7.0 um pitch, as the tile was drawn for) and stand 1 um apart in the ALL
rows (28.4 um pitch). ring_allp draws an ntap1 at each end, and each ntap1 draws nBuLay, so two ALL rings
closer than that would break NBL.b. In every row the NWells of neighbouring leaves closer than 1.5 um are
joined by fill drawn in the array, so that the nBuLay that the DRC deck derives from them merges too. Only
the gaps between leaves are filled, never a notch inside a leaf, and every DUT's well distances are checked
again on the array by the script (`check_duts`).

A tile_gate sits under every ring, 2 um below it. Under ring_single and ring_single_p it lies right under
the ring. Under an ALL ring it lies under the ring's tap and en, with its tap pad right under the ring's.
The ring's en and tap pads lie in the other order from the tile's, so one of the two nets jumps on Metal3
over the other. The jumper is en for ring_single and the ALL rings and tap for ring_single_p, whichever
keeps the Metal2 clear of the other net's drop. Each ring's trap_drive and trap_gate are joined in the same
gap, as the core joins them.

The channel under the tiles holds the gated tracks next to the tree, then run, the row line and one track
for each column the row uses. Each tile drops its four pads to their tracks on Metal2. Each gated wire runs
along its own track to the tree input above or below it, and gated wires that do not overlap share a
track. The tree is placed along the row where tile 0 has the longest gated wire, the fewest tracks are
needed and no tree input rises where a tile's drop comes down. Tile k always drives in<k>, so tile 0 stays
on in0, the tree's slowest input.

Counted along the wire from the tile's gated pad to array_mux, tile 0 is the farthest tile of every row.
The horizontal part of each gated wire is given below (the vertical part is the same for every tile of a
row, 9.9 um in the ALL rows and 24.9 um in the single rows), and the tree and row_out are shared.

| row | farthest tile | its gated wire | nearest tile | its gated wire |
|---|---|---|---|---|
| 0, ALLN | tile 0 (ring 0) | 89.6 um | tile 4 (ring 4) | 12.0 um |
| 1, ALLP | tile 0 (ring 8) | 89.6 um | tile 4 (ring 12) | 12.0 um |
| 2, 1N4C | tile 0 (ring 16) | 83.9 um | tile 18 (ring 34) | 1.3 um |
| 3, 1P4C | tile 0 (ring 40) | 83.9 um | tile 18 (ring 58) | 1.3 um |

Note that length and capacitance do not rank the tiles the same way. The upper gated tracks lie next to
the run track, so tile 7 of an ALL row (22.9 fF on gated7) and tile 1 of a single row (24.0 fF on gated17)
carry more than tile 0 (16.1 and 18.5 fF). The load script should take each net's capacitance from the
extracted netlist, not from the length.

## Dummies

A ring at the end of a row would otherwise see nothing on its outer side where the inner rings see a
neighbour. Beyond each end of each row, at the place where the next ring would stand, the array draws the
neighbour's nearest load strip (an rppd of 0.5 by 72 um at the same height as the rings' strips) and a pair
of DUT-sized devices (0.15 by 0.13 um) at the neighbour's nearest DUT, the second one 1.1 um further out.
nMOS rows get nMOS pairs with every terminal on VSS, pMOS rows get pMOS pairs in a well of their own with
every terminal on VDDA, and every strip has both heads on VSS, so no dummy carries current. LVS sees them as
devices, so they are the leaves row_dummy_n and row_dummy_p in analog/row_dummy.spice, instanced eight
times in analog/homtrap_array.spice.

## Supplies

VDDA leaves the header's VDDA strap on Metal2, rises to a Metal4 spine 3 um wide in the right margin, and
from there runs along every row on Metal3: the rings' own 1 um rails, joined from ring to ring, the tile
gates' eight rails, joined the same way, and the tree's rail. Every rail ends on the spine with a 2 by 2
Via3 array. VSS has the same rails and a second 3 um spine, which runs down to the VSS port. VDD feeds only
the end blocks, from a bus under them, each block through a Metal4 strap of its own, and a third spine
brings it to the VDD port.

The plan spreads the header's fingers along the rows. The array keeps the signed-off header whole among the
end blocks instead, because only one ring runs at a time and the rails and spines below lose about 2 mV at
60 uA for the farthest ring. A header spread along the rows would be a new leaf with its own checks.

The drop at 60 uA, the largest ring current, was estimated by hand with Magic's worst sheet resistance of
Metal2 to Metal4 (103 mOhm a square, 88 typical), vias left out:

| segment | squares | resistance | drop at 60 uA |
|---|---|---|---|
| header strap to the VDDA spine, Metal2 0.7 um wide, 8.7 um | 12 | 1.3 Ohm | 0.08 mV |
| VDDA spine, strip to row 3's ring rail, 253 um | 84 | 8.7 Ohm | 0.52 mV |
| ring rail of row 3, spine to ring 40, 240 um of 1 um Metal3 | 240 | 24.7 Ohm | 1.48 mV |
| VDDA in all, ring 40 | | 34.7 Ohm | 2.08 mV |
| VSS return of ring 40, 246 um of rail and 561 um of spine to the VSS port | | 44.6 Ohm | 2.68 mV |

Ring 40, at the far end of the top row, therefore runs on about 4.8 mV less than the header delivers.
Ring 7, at the right end of the bottom row, has both spines and rails short and loses about 1.1 mV. The
spread between them (under 4 mV, 0.3% of 1.2 V) lies mostly in the rings' own 1 um rails (3.0 mV of ring
40's 4.8) and the rest in the spines. Metal4 straps along the VDDA rails would about halve the rails' share
if the array tiles row asks for it.

## Ports

Every port is a label on the bottom edge.

| port | layer | x |
|---|---|---|
| column0 to column23 | Metal2 | 1.0 to 14.8 um, 0.6 um apart |
| run | Metal2 | 15.4 um |
| row0 to row3 | Metal2 | 16.0 to 17.8 um |
| VSS | Metal4 | 282.02 um |
| power, clear, count_clk | Metal2 | 283.42, 284.02, 284.62 um |
| VDD | Metal4 | 285.52 um |

## Checks

`signoff run signoff/homtrap_array.toml -j 2` on commit 28949a5 ended in SIGNOFF PASS: DRC and LVS of the
flat array, its extraction, the idle leakage row and the planted fault. Its array is the one of commit
d906c4a, on which the other figures here were taken (the layout script was only tidied in between, and an
XOR of the two GDS finds no shape). `make rules` finds nothing on the
array.

The leakage bench (benches/array_leakage.sp) runs the whole extracted array with power and every row,
column, run and clear line low, and reads the current from VDD in two windows of a 40 ns transient, which
must agree. The operating point is the settled state, because VDDA would take tens of microseconds to
discharge through nanoamperes of leakage from a high start.

| corner | current from VDD | VDDA |
|---|---|---|
| tt | 0.86 nA | 4.95 mV |
| ss_cold | 0.08 nA | 7.85 mV |
| ff_hot | 115.07 nA | 4.78 mV |

The row array_idle_leakage asks for at most 500 nA at ff_hot. The ff_hot figure comes from the run above.
The tt and ss_cold figures come from `signoff sim signoff/homtrap_array.toml array_leakage --corner
tt,ss_cold,ff_hot -j 1` on commit b2c1154, whose array differs from d906c4a's only in the placement of its
rows and spines (the ff_hot figure is the same to five digits). The leaves measured alone at ff_hot draw 48.4 nA
(the header) and 13.7 nA (array_mux, Array mux and header, section Results) and about 52 nA (the slicer,
with clear high, from the kit notes), which adds up to 114 nA. The bench does not split the array's
current by block, so this split is inferred, not measured.

The bench takes 91 CPU seconds over three corners (`/usr/bin/time`, extraction included) and 28 at ff_hot
alone. `.option klu` brings a plain ngspice run of the same deck at ff_hot from 142 to 12 seconds of wall
time, with the same current to six digits. The whole configuration took 73.5 CPU seconds (70.5 user and 3.0 system) and 47 seconds of wall time
(`/usr/bin/time signoff run signoff/homtrap_array.toml -j 2` on commit 28949a5).

The fault tests/faults/tile_on_wrong_column.patch drops tile 5 of the 1P4C row onto column 4's track, and
LVS catches it: "in the layout, port column4 also has 3 sg13_lv_nmos gate, 2 sg13_lv_pmos gate".

## Extracted nets

`signoff extract signoff/homtrap_array.toml` names the array's inner nets as the schematic does: gated0 to
gated63, tap0 to tap63, en0 to en63, gate0 to gate63, row_out0 to row_out3 and selected. VDDA comes out
as vdda. The netlist holds 2,710 MOS devices and 648 rppd segments. Total capacitance on some nets, on
commit d906c4a (extracted, wire capacitance only, the same at every corner):

| net | capacitance |
|---|---|
| gated0 to gated7 (ALLN) | 16.1, 17.4, 12.2, 8.6, 7.7, 12.0, 17.2, 22.9 fF |
| gated16 to gated39 (1N4C) | 7.4 to 24.0 fF (gated17 the largest) |
| tap, single rings | 11.7 to 11.9 fF |
| tap, ALL rings | 9.5 to 9.6 fF |
| en | 4.1 to 4.9 fF |
| row_out0, row_out1, row_out2, row_out3 | 37.9, 22.5, 24.2, 39.6 fF |
| selected | 6.7 fF |
| vdda | 1.60 pF |
| run | 509 fF |
| row0, row1, row2, row3 | 101, 127, 225, 214 fF |
| column0, column8, column23 | 132, 167, 193 fF |

These include the leaves' own wiring on each net. The row outputs carry far more than the 3.2 fF that the
trees and array_mux were measured with, and the control lines more than the first hand estimates, so the
running benches take them from the extracted array through benches/array_load.inc (`make array-load`).
