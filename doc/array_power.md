# Array mux and header

The ring array keeps only three blocks on VDD: the header, array_mux and the slicer. The header is a pMOS
switch from VDD to VDDA, the supply of every ring, tile gate and row tree, and it is on while power is high.
array_mux takes the four row tree outputs, gates each with power and combines them into the slicer input, so
that a collapsed VDDA, or a row output anywhere between the rails, reaches neither the slicer nor VDD.

## Ports

| block | port | direction | function |
|---|---|---|---|
| array_mux | in_alln, in_allp, in_single, in_single_p | input | row tree outputs, low while their row is idle |
| array_mux | power | input | from the logic, high while the array runs |
| array_mux | out | output | power and (any input), into the slicer |
| array_mux | VDD, VSS | supply | |
| header | power | input | from the logic, high turns VDDA on |
| header | VDD, VSS | supply | |
| header | VDDA | output | switched supply of the rings, tile gates and row trees |

## array_mux

Each input goes through a NAND2 with power, and a NAND4 of the four gated nodes drives out, so out follows
the selected row without inversion. In each NAND2 the power nMOS sits at the foot of the series pair. With
power low that pair is open, the power pMOS holds the gated node at VDD, and the NAND4's nMOS stack holds out
at VSS. A row output at mid-supply then only moves its own NAND2's input devices, which have no path to VSS.

All devices are minimum length. The NAND2 devices are 0.3 um (0.15 um for the static power pMOS), which is
enough for the two gates each gated node drives. The NAND4 pMOS are off at rest and set most of the idle
current, so they stay at 0.3 um, and the four series nMOS were then sized to balance them. With 0.6 um nMOS
the high pulse at out came out 36 ps shorter than the low pulse at tt, and 0.52 um brings the difference to 8
to 19 ps over the four inputs (schematic, scratch runs of the bench deck at tt with the NAND4 nMOS at 0.4 to
0.6 um, not kept). The kit buffer that drives the bench's input adds about 8 ps of its own. On the extracted
block, over corners and inputs, the high pulse at out is 2 to 36 ps longer than the low pulse, and out rises
248 to 562 ps after the source edge, buffer included (the waveforms of `signoff run signoff/array_mux.toml -j 2`
on commit 315c442, whose blocks and stimulus are those of the results below, read with a scratch script that
is not kept).

The inputs come from row trees on VDDA, which sits 6 to 8 mV below VDD with a ring running. That leaves
the input pMOS with a few millivolts of gate drive, which is far below its threshold.

## header

The switch is one pMOS of 26.4 um and 0.2 um length in twelve fingers, driven by an inverter of power on VDD
(0.3 um nMOS, 0.6 um pMOS). The inverter's nMOS pulls the switch gate to 10% of VDD 0.71 ns after power
crosses mid-supply at ss_cold, which is short against the settle time below (a scratch probe of the header
bench's extracted deck from the run on 315c442, not kept).

The length was chosen from single-device operating points (a plain ngspice sweep, not kept) of 60 uA at a
10.8 mV drop and of the off current at ff, 1.32 V, 105 C, with the drain at VSS.

| length | width for 10.8 mV, ss_cold | width for 10.8 mV, ss, 1.08 V, 105 C | off current a um, ff_hot | off current at the ss, 105 C width |
|---|---|---|---|---|
| 0.13 um | 13.5 um | 15.5 um | 8.2 nA | 126 nA |
| 0.15 um | 15.1 um | 17.9 um | 4.4 nA | 79 nA |
| 0.2 um | 18.6 um | 23.2 um | 2.1 nA | 49 nA |
| 0.25 um | 21.8 um | 28.2 um | 1.5 nA | 41 nA |
| 0.3 um | 24.9 um | 33.1 um | 1.2 nA | 39 nA |

A minimum-length switch would leak more than the header's 90 nA share by itself. Note that the switch is
weakest at ss and 105 C, not at ss_cold, because its drive at full gate voltage follows the mobility. We
sized it for 60 uA at ss, 1.08 V, 105 C, where 0.2 um needs the least width for the off current it saves.
Beyond 0.25 um the off current falls only slowly while the width keeps growing.

With power low the switch gate sits at VDD and VDDA falls to VSS through the array, which is the worst case
for the switch's off current, because it then has the whole supply across it.

## Results

Figures from `signoff run signoff/array_mux.toml -j 2` and `signoff run signoff/header.toml -j 2` on commit
914e6b0, both blocks extracted, the slicer and the kit buffers from their schematics. Both runs ended in
SIGNOFF PASS.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mux_isolation, largest excursion of out, fraction of VDD | at most 0.1 | 0.0106 | 0.0092 | 0.0112 |
| mux_pulse, narrowest pulse at out | at least 600 ps | 1422.7 ps | 1411.6 ps | 1410.9 ps |
| array_mux idle current from VDD, power and inputs low | | 0.13 nA | 0.006 nA | 13.7 nA |
| array_mux current from VDD, power low, inputs at mid-supply | | 0.12 nA | 0.005 nA | 15.2 nA |
| header_drop, VDD minus VDDA at 60 uA | at most 10.8 mV | 7.04 mV | 7.90 mV | 6.18 mV |
| power rising to VDDA within 1% of VDD, 3 pF and 60 uA | | 3.01 ns | 4.00 ns | 2.44 ns |
| header idle current from VDD, power low, VDDA at VSS | | 0.32 nA | 0.003 nA | 48.4 nA |

At ff_hot the two blocks draw 13.7 and 48.4 nA with power low, against the 20 and 90 nA of the array's idle
budget. The extraction holds capacitance only, so the drop leaves out the straps, which are a few squares of
Metal1 and Metal2 in parallel and add well under a millivolt at 60 uA. At ss, 1.08 V and 105 C the drop is
9.88 mV and the settle time 5.27 ns (`signoff sim signoff/header.toml header --corner ss_cold --at temp=105 -j 1`
on commit 914e6b0, extracted).

The array_mux bench runs each input in turn for four periods at 350 MHz with power high, then every input
together with power low, and reads the idle currents from two more copies at rest in the same run. It takes
35.6 CPU seconds over its three corners, and the header bench 5.7 (`/usr/bin/time signoff sim ... --corner
tt,ss_cold,ff_hot -j 1`, extracted, on commit 914e6b0).

## Layout

| block | size | area |
|---|---|---|
| array_mux | 18.8 by 7.72 um | 145.1 um2 |
| header | 12.96 by 5.3 um | 68.7 um2 |

array_mux is drawn with the row placer. The four inputs enter at the bottom edge, each in a lane beside its
NAND2, and power and out leave at the top edge. The NAND4 sits between the ALL rows' gates and the single
rows' gates, so the gated nodes of the two sides share tracks.

The header has its driver inverter at the left, drawn with the row placer, and the switch beside it as one
twelve-finger kit pMOS PCell. Its sources rise to a VDD strap of Metal1 and Metal2 that continues the driver's
VDD rail, and its drains come down to a VDDA strap of Metal1 and Metal2 along the bottom edge. A poly bar
below the fingers joins the gates and is contacted left of the switch. The well tie sits right of the switch,
so the well stays as tall as the switch (see the failures note on the header's generated nBuLay).
