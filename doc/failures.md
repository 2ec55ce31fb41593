# Design failures

Each failure met while building homtrap, with its cause and the fix.

## ring_single

**Sensitivity cancelled by an early DUT release.** With ordinary inverters after X, the DUT turned off
while X was still 150 mV (tt) to 320 mV (ff_hot) above ground. A weaker DUT then leaves X higher, X
reaches the next trip sooner, and the slow-gate delay is partly cancelled: 0.11% at tt and 0.17% at ff_hot
for 10 mV. The tap inverter has a weak pull-up and the second inverter a weak pull-down, which delays the
DUT-off edge by about 0.9 ns. X is now within 30 mV of ground when the DUT turns off, and the figure is
0.30% to 0.46% at the three corners.

**Tap rise too slow.** A 0.15/1.3 um tap pull-up took 2.8 ns to rise. It was widened.

**Tap short of full swing.** A tap pull-up weak enough to give the whole delay alone peaked at 0.87 VDD
(0.81 at ff_hot), because X starts rising and turns on the tap pull-down before the slow tap reaches the
top. Part of the delay now comes from the second inverter, which trips high.

**Tap pull-down traps as large as the DUT's.** X rises at about 0.2 V/ns through the tap inverter's
threshold, so a trap in the tap pull-down moves the period three times as much per millivolt as one in
the DUT. At ten times the DUT's area its area-scaled trap noise was 1.2 times the DUT's. It was made 41
times the DUT's area (0.48 times the DUT's noise), and the gate driver pull-up 39 times.

**Trap bench too slow.** With the real selector and slicer, a 5 ps step cap took 93 to 175 s a corner.
Tight truncation control (trtol=1) with a 50 ps cap halved it, and moved the figure by under 0.003%
against a fixed 2 ps step. The counter's clock pin is a 5 fF load in this bench.

## Benches

**Ring benches ran ten times slower than needed.** A first ring bench used `.tran 5p 120n` and took
27 s of CPU for two rings. ngspice takes TSTEP as the default maximum step, so the solver was held to
5 ps through the slow resistive edges. With `.tran 50p 120n` the same run took 2.4 s and the frequency
moved by under 0.05%. Every bench now picks TSTEP for accuracy.

**Device comments read as nodes.** A size comment started with `*` after a device line. ngspice takes
only `;` or `$` as an inline comment, so the words were read as extra nodes and the netlist did not
load. Inline comments use `;`.

**Derived figures from netlist measures.** `let` in `.control` could not see the results of `.meas`
lines in the netlist, and the first ring bench failed. Figures are now measured with `meas` inside
`.control`, and each measure starts from a value it cannot take, so a failed measure is caught instead
of keeping an old value.

**Frequencies rounded through strings.** `$&` substitution keeps six digits, which is too coarse for a
0.1% difference of two frequencies. The trap bench keeps them as vectors.

**A vector of another plot in a condition.** `{$plot}.vector` is not parsed inside an `if`, so every run
printed the error branch. The value is copied into a vector first.

**A toggle check that compared nothing.** In `.control`, `let x = a > b` redirects output to a file
named `b`. The first edges bench wrote an empty file and checked nothing. The comparison is `gt`.

**Toggle check at the end of the run.** A rise of sliced in the last nanosecond has its count_clk edge
after the run ends, and a 0.4 ns cut was shorter than the 0.42 ns toggle delay at ss_cold, so the check
reported misses that were not there. It leaves out the last nanosecond and counts count_clk edges up to
0.7 ns after the last rise it keeps.

**Rise of sliced under clear.** The tap of ring_allp idles high, so sliced rises when sel1 switches on,
while clear still holds the toggle. That is correct, and the toggle check only counts rises after clear
is released.

**Crossings ran mismatch samples.** `signoff sim` runs a row's mismatch samples at every corner it is
given, so the first crossings run of the edges and leakage benches also ran ten samples at each
crossing. `make crossings` passes `--samples 0`.

**Frequencies in another plot.** The rings bench first kept the free-running frequency as a vector in
the plot of the first run, and the second run's plot could not see it. It now keeps the first plot's name
and reads the two edge times from it after both runs.

**Toggle check window too short for the drawn toggle.** The edges and slicer benches counted
count_clk edges in a fixed 0.7 ns after the last rise of sliced they kept. On the extracted slicer at ss,
-40 C and 1.08 V the toggle takes 0.72 ns, so the last edge fell outside and the check reported one miss
where there was none (`make crossings` on commit ca161ba, and ss_cold in the signed-off corners). The checks
now count edges up to the next rise of sliced, or the end of the run, and read 0 at every crossing
(commit 74bf1a2).

**Core bench too short for the slowest ring.** Drawn ring_allp at ss_cold reached its seventh rise at
sliced after 110 ns, so the bench's measure failed. The run is 130 ns.

**Trap benches too short at slow_hot.** ring_single_p runs at 98 MHz at ss, 105 C and 1.08 V, slower than
the 126 MHz of ss_cold that set trap_p's 400 ns, so its 42nd rise (433 ns) fell outside the run, and no corner
or crossing held ss hot. ring_single's trap bench had 11 ns to spare there. slow_hot is now a crossing of
`make crossings`, and every ring bench's run comes from the slowest frequency over corners and crossings,
with the margin beside it: trap_p 470 ns, trap 300 ns, and longer ring_single, stages and jitter runs.

**The counting bench ran at trtol 1.** ngspice cuts trtol to 1 in any deck that holds an XSPICE device,
and says so only in the log ("Reducing trtol to 1 for xspice 'A' devices"). A `.option trtol` line does
not undo it. The counting bench therefore crept through every ring edge in steps of a few picoseconds and
rejected one step in four, while its 50 ps TSTEP held the idle stretches between windows to 50 ps. The
deck now sets the control variable `xtrtol` to 7 and takes a 100 ps step, which cuts the Newton
iterations from 324k to 178k, and KLU makes each iteration cheaper. Against a 5 ps step at trtol 1 the
tap frequencies are within 0.11%, where the old settings were within 0.03%, and every count is the same.
Starting each window two cycles after the last strobe saved only 2% of the iterations, so the idle time
stays.

| `signoff sim signoff/homtrap.toml counting --corner tt -j 1`, extracted leaves | before, 63cc0d4 | after, 3693399 |
|---|---|---|
| CPU seconds | 380 | 181 |
| ring_single tap frequency, the largest change | 239.786 MHz | 240.040 MHz |

**The edges bench held every ring to a 20 ps step.** With `.tran 20p 104n` each ring took about 5,200
steps through 104 ns, although most of its waveform is slow. The deck now takes a 50 ps step with trtol
14, which cuts the Newton iterations at -40 C and 1.08 V from 50k to 26k, and KLU makes each iteration
cheaper. Against a 2 ps step at six of the typical points the pulse widths are within 16 ps, where the 20
ps step was within 5 ps, and the narrowest pulse stays above 1,500 ps against its 200 ps limit. Tighter
truncation does not win the accuracy back at a larger step. At 100 ps with trtol 1 the widths still moved
by 16 ps, and the iterations fell by only 8%.

| `signoff sim signoff/homtrap.toml edges --corner tt -j 1`, extracted leaves | before, 63cc0d4 | after, 3693399 |
|---|---|---|
| CPU seconds | 901 | 426 |
| ring_single narrowest pulse at 105 C and 1.32 V, the largest change | 1,721.6 ps | 1,706.8 ps |

Both tables come from `/usr/bin/time -v` on the same machine, each time with the two benches running side
by side. Commit 63cc0d4 has the same two decks and the same cells as e680059. Repeated on commit 75f43dc, with the same decks, the two runs took 153 s and 387 s, so the
machine's speed alone moves these timings by about a sixth. Neither bench was compared against a
reference at its slow or fast corners.

## Layout

**Abutted resistor strips left slots.** At a 0.9 um pitch the strips' salicide blocks abut, but the pSD
and EXTBlock of neighbouring strips left 0.04 um slots, which fail pSD.b and EXTB.b. Each array is
covered by one pSD and one EXTBlock rectangle.

**Tall wells grew buried layer.** The enable buffers' 2.4 um pMOS made wells over 3 um tall, from which the
kit's deck derives nBuLay, and its union with the ntap1's own nBuLay failed NBL.a. The buffers are drawn
as two fingers of the same total width.

**Core supply straps shorted VDD to VSS.** The first core dropped a VDD and a VSS strap at both ends of
every block. Under ring_allp the slicer's straps and the ring's overlapped, their Via3 merged, and the
core's LVS found VDD and VSS shorted. Each block now has one strap pair, the slicer's at its right end.

**Core supply and ports left inside the core.** The first core ended its supply in two Metal3 rails along
the bottom, and labelled the taps and selected on their channel tracks in the middle of the core, so a
parent could reach neither without drawing into it. VDD and VSS now run round the core, on Metal3 across
and Metal4 up the sides, and each block's own strap pair lands on the bottom rails, so the slicer's VSS
meets the rings' only there. Every port is run out to the outline and labelled on it. The core is placed
from the leaves' outlines, port labels and supply rails alone. It keeps the straps clear of any Metal4 in
a leaf, and stops with an error where a ring's other port would lie along its trap join.

**The drawn rings run faster than their schematics.** The rppd model puts half of a device's area and
perimeter capacitance at each end. One 288 um device put about 14 fF on the resistive node, while a
drawn 72 um segment puts about 3.5 fF there and spreads the rest along the load. At tt ring_alln runs at
107 MHz extracted against 94 MHz in the first-cut schematic, and ring_single at 281 MHz against 241 MHz
(extracted figures from `signoff run` of signoff/ring_alln.toml and signoff/ring_single.toml on commit
2bdde3a, the latter with the first 5 fF tap estimate; the four-segment schematic figure below came from a
scratch run that is not part of the project).
ring_single's trap sensitivity rose from 0.33% to 0.45%. Its schematic with the load split into four
segments gave 0.35%, so most of the rise comes with the drawn wires on the DUT gate (about 1.5 fF) and
the tap (about 3 fF). The schematics keep one 288 um device, which LVS compares with the four segments
in series, so a schematic run reads slow.

**A GDS check that counted stale files.** `make layout` first counted the GDS files with `$(wildcard)`,
which make expands before the recipe runs, so a fresh clone failed although every file was written.
Each file is now tested in the shell after the script has run.

**Unequal stages in the ALL rings.** The first drawn ALL rings had common-centroid resistors but nested head
links of 19 to 30 um a load, node wires from 1.2 to 5.0 fF and up to 0.9 fF between neighbouring node
wires. The stages bench gave a worst stage delay of 18.9% from its ring's mean for ring_alln and 18.2% for
ring_allp at tt, and 25.6% and 21.5% at ff_hot (`signoff sim signoff/homtrap.toml stages`, extracted, commit
73a9d9f). DUT5 also sat 0.85 um from the tap inverter's well and ring_allp's DUTs 0.31 um inside theirs. Both
rings were redrawn: a folded DUT row (1, 5, 2, 4, 3) with a shorted dummy stage at each end, every node on a
Metal2 track of its own between VSS shields with the same wire length, every link on a row of its own with
VSS past the outer rows, the trap pins side by side, ptap1 under the whole row, the CMOS well 3 um from the
last nMOS DUT and ring_allp's well 1.5 um past every pMOS DUT.

**Shields made the rings slow.** The first redraw put every node at 35 to 39 um of wire between shields at
a 0.42 um pitch, and the links between shields too. ring_alln fell from 107 to 57 MHz at tt. Most of it
was the shields' sidewall capacitance and the long stubs from the array down through a stack of shielded
links. The links now run unshielded at a 0.6 um pitch with VSS only past the outer rows, the node-end strips
sit over the DUTs they join, the link stack stands beside the node strips, and node 3 reaches the tap
inverter under the tracks. The final rings run at 87.5 MHz (ring_alln) and 73.6 MHz (ring_allp) at tt.

**Neighbouring strips coupled neighbouring stages.** With the node strips in ring order, a stub coupled
0.3 to 0.7 fF to the next stage's, whose swing is opposite, and the end strips had one such neighbour where
the middle ones had two. Neighbouring strips now carry nodes two stages apart (5, 2, 4, 1, 3), which swing
nearly together, and the stubs spread to twice the strip pitch with VSS between them.

**The tap inverter weighs on stage 3.** Node 3 also drives the tap inverter's gate. The schematic ring already
misses 5% for it (5.6% for ring_alln, 6.3% for ring_allp at tt, from `signoff sim signoff/homtrap.toml stages
--corner tt --schematic` on commit 73a9d9f), and with the lighter drawn nodes stage 3 stood 14% above the
others. The other nodes carry 4.7 um (ring_alln) and 5.7 um (ring_allp) more wire than node 3, and ring_alln's
node 4 one more, since node 3's slower edge shortens stage 4 as measured at VDD/2, most at ff_hot.

**A Metal3 stub shorted node 3 to VSS.** ring_allp's VSS rail is Metal3 at 3.6 um above the DUT row, and a
node stack moved down to 3.9 um brought node 3's Metal3 stub into it. LVS found n3 on VSS. The node stack
starts at 4.5 um.

**Bench windows too short for the slower rings.** ring_allp runs at 51 MHz at ss_cold, against 62 MHz
before the redraw. Its ring tap bench saw two tap rises in 50 ns, the core bench fewer than seven sliced
rises in 130 ns, the rings bench fewer than eight tap rises in 150 ns, and one mismatch sample of the edges
bench no second count_clk rise in 64 ns, so each run stopped. They now run 100, 160, 200 and 104 ns.

### Stage balance attempts

Worst stage delay from its ring's mean, extracted rings loaded as in the core, from `signoff sim
signoff/homtrap.toml stages --corner tt` (and the other corners where shown). Attempts 1 to 7 and 9 to 11
are drawings between commits.

| attempt | change | ring_alln | ring_allp | ring_alln MHz at tt |
|---|---|---|---|---|
| 0 | first drawing (73a9d9f) | 18.9% (tt), 17.3% (ss_cold), 25.6% (ff_hot) | 18.2%, 15.5%, 21.5% | 106.9 |
| 1 | shielded node and link stacks, equal node wire | 7.4% | 8.1% | 57.1 |
| 2 | wider pitch, Metal3 stubs between VSS, VSS between drops | 8.2% | 8.3% | 62.7 |
| 3 | node strips over their DUTs, link stack beside them | 9.3% | 9.1% | 70.0 |
| 4 | links unshielded with VSS outside, stubs spread | 12.3% | 12.7% | 84.0 |
| 5 | stubs spread about the middle strip | 11.2% | 11.4% | 86.4 |
| 6 | other nodes 5 um longer than node 3 | 5.9% | 6.7% | 81.4 |
| 7 | strips two stages apart, 10 and 11 um | 5.1% | 4.3% | 79.1 |
| 8 | 7.7 and 8.7 um (47b3503) | 3.1%, 4.5%, 5.3% | 2.7%, 4.4%, 2.7% | 81.3 |
| 9 | 6.7 and 7.7 um, trap pins counted at 0.65 | 1.8%, 3.5%, 4.1% | 1.6%, 3.4%, 2.0% | 82.6 |
| 10 | lower node stack, closer links, tap under the tracks | 1.8%, 3.6%, 5.3% | 1.8%, 3.8%, 2.5% | 86.9 |
| 11 | 4.7 and 5.7 um, pins at 0.75 | 1.8%, 3.0%, 5.2% | 1.3%, 3.2%, 2.5% | 87.8 |
| 12 | ring_alln's node 4 1 um more (b6f85c5) | 1.5%, 3.2%, 3.9% | 1.3%, 3.2%, 2.5% | 87.5 |

**Layout builds side by side collided.** In one CI run, a planted fault's `make layout` stopped with
FileNotFoundError on /tmp/rfcmim_code_pre.py. The kit's PCell library writes each preprocessed module into
the temp folder and deletes it after loading, and three fault copies were building at once. Each `make
layout` now runs KLayout with a temp folder of its own. Four builds side by side, twice, then passed, but
twelve without the change passed as well, so the race is rare outside a loaded machine.

## Logic and co-simulation

**Wrapper library named `.so`.** vlnggen names its output after the one `.v` file among its arguments,
and with only `.sv` files it wrote a library called `.so`. The wrapper is a `.v` file.

**Vectors over 32 bits are corrupted in d_cosim.** The ngspice shim sets and reads bits with a 32-bit
shift, and a 40-bit test read bit 39 as 0. The wrapper carries 8 bits of windows (up to 255 windows) so
that its input vector stays at 30 bits.

**vlnggen exits 0 after a Verilator error.** The make recipe deletes the old library first and checks that
a new one exists.

## Model

**An edge after the ring was stopped (Icarus).** The first model forked each pending count_clk edge with
a ticket number held in the task's automatic variables, and compared it when the wait ended. Icarus
reuses a returned task's frame, so a stale wait read the newest ticket and fired 10 ns after en fell.
The forked block now reads module variables only, and a wait fires only where the module's due time
equals the current time.

**No edges after the first (Verilator).** With the model in nanoseconds, `$realtime` inside a function
returned whole nanoseconds under Verilator 5.046, so no wait ever matched its due time. The model now
runs in a 1 ps time unit and keeps whole picoseconds, carrying the rounding in the phase.

**A first dwell far beyond its mean.** The first telegraph generator was a bare xorshift64, whose first
output from a small seed is tiny, so the first dwell of a seeded trap came out many times its mean (no switch at all in a 1 us test). The model
uses splitmix64, which mixes the seed first. All three were seen on scratch runs of the model alone
before its benches existed.

## Logic flow

**The clock tree builder crashed (OpenROAD signal 11 in TritonCTS).** The flow's clock inverter repair
before clock tree synthesis replaced each carry inverter with a copy beside each load, so the ripple
stages' generated clocks named pins that no longer existed. flow/carry_gates.tcl marks the 16 carry gates
dont_touch right after synthesis.

**The flow over its CPU figure.** The first working run took 1,584 CPU seconds, 1,150 of them in detailed
routing, against the plan's 10 CPU minutes. Per-layer capacity limits for the global router and a
placement density of 0.45 brought it to 852 s (doc/flow.md). The rest is mostly pin access, which the
stock flow runs twice, and the flow stays over its figure by about 4 CPU minutes.

## ring_single_p

**Idle selector input on the wrong rail.** The first trap_p bench held ring_allp's selector input and its
wire at VSS, as the trap bench holds both idle inputs. ring_allp's tap rests at VDD, so the bench now holds
that input and wire at VDD. The figure moved by 0.002% at most (`signoff sim signoff/ring_single_p.toml
trap_p --corner tt,ss_cold,ff_hot --schematic`, commits 90ec1c0 and 9c669c0).

**pSD gap in the lower pMOS row.** The first drawing left the pSD of the NAND's weak pull-up (0.4/0.6 um)
and of its en pMOS 0.16 um apart, under the 0.31 um of pSD.b. The gap is filled.

**Lone contacts under the Metal1 area.** Four poly contacts and vias with nothing but their own Metal1 (the
tap and n4 gate contacts, the DUT gate contact and the driver pull-down's drain via) failed M1.d. Each now
has a 0.32 um square of Metal1.

**Half supply from a parameter.** The first enable_p bench took mid-supply as `vdd / 2` in `.control`, where
the netlist parameter vdd does not exist, so every measure failed and the bench reported a ring that did not
start. It now reads a mid-supply source, as the trap bench does. It also asked for the twentieth tap fall in
100 ns, which the ring reaches only above 200 MHz, and now uses the tenth.

## Corner spread of the ALL rings

**Spread across corners above the factor of 2.** The extracted ALL rings run from 58.2 to 130.9 MHz
(ring_alln, 2.25) and from 51.4 to 103.7 MHz (ring_allp, 2.02) between ss_cold and ff_hot, against the
stretch row's factor of 2. The schematic stays within it, at 1.96 and 1.82. To see what sets the spread we
moved one condition at a time away from tt on the stages bench's circuit (both rings free-running with the
core's selector load), in a scratch deck that is not kept, run with `signoff sim` on commit 63cc0d4.

| condition, from tt | ring_alln, schematic | extracted | ring_allp, schematic | extracted |
|---|---|---|---|---|
| supply 1.08 to 1.32 V | 1.19 | 1.25 | 1.17 | 1.22 |
| -40 to 105 C | 1.07 | 1.10 | 1.01 | 1.03 |
| ss to ff devices | 1.31 | 1.41 | 1.31 | 1.40 |
| wcs to bcs passives | 1.18 | 1.17 | 1.17 | 1.16 |
| ss_cold to ff_hot | 1.96 | 2.25 | 1.82 | 2.02 |

The four factors multiply to within 1% of the corner spread. Each stage's delay is mostly the resistive rise
of its node up to the next DUT's threshold, and the 288 um rppd line carries most of that node's capacitance
itself (halving its length made the ring 3.3 times faster, not 2). That rise, about RC ln(VDD/(VDD - Vth)),
changes by a factor near 3 between ss_cold and ff_hot by the kit's threshold voltages (an estimate, not
simulated alone). The drawn ring adds wire capacitance on every node that the schematic lacks, which
lengthens the same rise, so the supply, temperature and device factors grow by 2% to 8% after extraction.

We tried three schematic changes to both rings, each at the three corners with `signoff sim --schematic` on
commit 63cc0d4.

| attempt | ring_alln | ring_allp | ring_alln at tt and ff_hot | result |
|---|---|---|---|---|
| pull-ups of half the length (144 um) | 1.79 | 1.62 | 330.7 and 435.7 MHz | beyond the 350 MHz that the selector and slicer rows are built for |
| pull-ups of twice the length (576 um) | 2.11 | 2.00 | 29.5 and 42.6 MHz | worse |
| a quarter of each pull-up in rsil (2,679 um), whose +3,100 ppm/K offsets the cold corner | stalled | 1.85 | fewer than 8 rises in 800 ns, and 10.8 MHz | worse; the rsil line's capacitance stalls ring_alln, where it sits at the node end |

The spread falls only as the pull-up's share of the period falls and the DUT's pull-down takes a larger
share, that is, as the ring speeds up. Even the
half-length pull-up, which runs the ring past the slicer's rating, reaches 1.79 on the schematic, and the
drawn ring has read about 15% above its schematic. A topology whose period does not follow the threshold
would not measure a trap either, because a trap is a threshold step. The spread stays unmet, in
signoff/pending with the extracted figures of CI's run.

## Generated nBuLay in the header

**NBL.b in the first drawing of the header.** The first header drawing put two ntap1 ties under the VDD strap
above the switch and one NWell over the switch and the ties, 4.6 um tall. The kit's DRC deck generates an
nBuLay inside any NWell wider than about 3 um (the well shrunk by 1.495 um and grown by 0.495 um), and that
shape stood 1.26 um from the nBuLay that the driver's ntap1 draws, against the 1.5 um of NBL.b
(`signoff run signoff/header.toml --only drawn`). The fix moves the tie beside the switch, so the well is only
as tall as the switch (2.82 um) and generates no nBuLay, and the next run passed drc and lvs.

## tile_gate

**Tap load of plain gate capacitors did not track the core over corners.** The first load was a pair of MOS
gate capacitors on the tap, sized on the schematic. Between ss_cold and ff_hot the schematic ring_single's
frequency with it moved 2.2% against its frequency behind the core's selector and slicer, and a linear
capacitor moved 4.6% (scratch decks, `signoff sim --schematic`, not kept). In the core, about half of the
tap's load sits behind the selector's transmission gate, whose resistance rises at ss_cold and hides it. The
tile now carries a copy of that gate with capacitors behind it, and its sizes were fitted on the extracted
rings: every ratio is within 0.6% (Tile gate, section Tap load).

**en rippled with the tap.** In the first drawn version the copied transmission gate took en and en_b as its
gates, and the tap's edges coupled into en, which only a 0.3 um pMOS holds: en read 1.2061 V on a 1.2 V
supply at tt. The copy's nMOS now takes column, a line driven by the logic, and its pMOS en_b.

**The stacked layout slowed the rings.** Drawn in four rows to fit the 7 um pitch, the tile carries its tap
through a lane the whole height of the tile. That wire ran ring_single 1.0% to 1.9% and ring_single_p 1.0%
to 1.4% slower than the core's path (extracted, scratch runs on commit 2c47847). The tap pMOS
capacitor was narrowed from 4.5 to 3.1 um, between two measured widths.

## Array layout

**Wells of neighbouring leaves.** The first drawn array (commit 8c27095) passed LVS and failed DRC with
345 NW.b and 30 NBL.b errors (`signoff run signoff/homtrap_array.toml --only drc,lvs`). Abutted
ring_single rings and tiles 7.0 um apart leave 0.17 to 0.2 um between their NWells, and the nBuLay that the
deck derives from the taller wells stood 1.1 to 1.5 um apart. The array now joins the wells of neighbouring
leaves closer than 1.5 um with NWell fill, and only between leaves.

**ring_allp's well ties.** After the fill, seven NBL.b errors stayed in the ALLP row. ring_allp draws an
ntap1 at each end, each ntap1 draws nBuLay, and at a 28.0 um pitch the two of neighbouring rings stood
1.12 um apart. The ALL rings now stand at 28.4 um, and the next run passed DRC.

**Row outputs the height of the array.** With the end blocks under row 0, row_out2 and row_out3 ran about
560 um down the margin and carried 84 and 80 fF (`signoff extract` on commit 298ed20), against the 3.2 fF
that the trees' output gate was measured with. Moving the end blocks between rows 1 and 2 brought the
largest to 60 fF (row_out0), and drawing rows 0 and 1 upside down, so that their trees face the end blocks,
to 39.6 fF (commit d906c4a). The trees' output gates still drive about twelve times their measured load,
which the running benches must take from the extracted array.

## Array start-up and supply

**Selection edge after clear.** The first array_startup released clear 1 ns after row and column rose, and
raised run 1 ns later. ring_allp and ring_single_p idle with the tap high, so selecting their row sends a
rising edge to the slicer, and at ss_cold that edge reached sliced 2.6 to 2.9 ns after row rose, after
clear had fallen, where the counter would take it as a count. The same bench also paused at run's rise to
read sliced's idle level, and for row 1 the selection edge came after that pause, so the run stopped at
the selection edge and failed (`signoff sim signoff/array.toml array_startup --corner tt,ss_cold,ff_hot
-j 1` on commit 696795d). clear is now released 5 ns after the selection and run rises 1 ns later, in all
three benches, and array_startup prints the selection edge so that the logic keeps this order with margin.

**Every row in every run.** With all four rows' rings, tiles and trees in the netlist, array_startup took
146 CPU seconds at tt alone, most of it in the idle rows' trees. Each row now sits in an `.if` on the
deck's row parameter, and each run stops at its first slicer edge, which brought it to 28 CPU seconds at
tt with the same figures within 0.04 ns.

## Stopping a ring

**Runt at the stop.** The enable acted on each ring at whatever phase it fell. Falling while the edge that
makes the tap's next transition was under way, it cut that edge in flight, the tap stopped part way, and
the Schmitt trigger put a pulse of any width from zero up on sliced. The edges bench held en high for its
whole run and the counting bench stopped each ring once, at an arbitrary phase, so neither saw it. The stop
bench drops en at eight steps across one tap period and bisects to 0.01 ps where the count of sliced
crossings changes. On the extracted core at tt it gave 25.6 ps on ring_alln, 3.9 ps on ring_allp and 24.7 ps
on ring_single (`signoff sim signoff/homtrap.toml stop --corner tt` on commit b739262, 732 CPU seconds).
Each ring now takes en through stop_sync, a flip-flop that sets at once and clears only at the ring's next
edge after which the enable gate is held at rest, so the ring ends the half cycle under way.

**en coupled into en_sync.** In the first drawing of ring_alln, en and en_sync ran about 90 um side by side
0.23 um apart, 19 fF of coupling (extracted). en_sync must hold high until the next clock edge after en
falls, so the coupling could flip the slave keeper and clear it early. The two wires are spread apart with a
VSS wire between them, which brings the coupling to 1.3 fF in ring_alln and 0.6 fF in ring_allp.

**Lane joins lost to rounding in stop_sync_column.** The single rings' flip-flop is four stacked rows, and
each row's lane positions were sums of column widths. Different sums of the same position differed in the
last bits, so three of five joins between rows were not drawn, and LVS split master and slave_b. Lane
positions are now rounded to 1 nm.

**Ring node beside the enable wires.** The first drawing ran n4's Metal4 riser 0.3 um from en and en_sync
for 88 um. Extracted, n4 carried 34 fF, 14 fF of it to en and 11 fF to en_sync, which slowed ring_single by
6% and its trap sensitivity by 6% at tt and put every n4 edge onto both enable nets. n4 now has only VDD
beside it and en runs over the load array's first dummy strip, so n4 carries 16.7 fF, and the ring runs 3.0%
slower and its sensitivity 2.0% lower than with no flip-flop drawn.

**Notches at the via stacks of the single rings' Metal4 band.** A via pad stopped 0.005 um short of a lane
pad and a supply pad jog left a 0.1 um notch (M2.b), and a 0.15 um Metal3 jog missed the minimum area
(M3.d). Drops are now Metal2 at the via pad's width, and jogs are at least 0.6 um long.

**Flip-flops that come up set.** stop_sync has no reset. When the array's VDDA rose in array_startup at
ss_cold, ring 40's flip-flop came up set, so the ring ran from 6 ns and stopped at its own next edge at
14 ns, and that edge reached sliced after the row was selected and before run rose, where the bench reads
the idle level, so the run failed. The syncs also put 2.56 pF more on VDDA, which then came within 1% only
after the 10 ns wait. The wait is now 50 ns, VDDA's settling and one cycle of the slowest ring, and the
array's logic must keep at least that much after power.

**Operating point with a ring enabled.** In the same way the simulator's operating point can leave a
flip-flop set. At tt the startup bench's operating point held ring_allp's flip-flop set with the ring at its
unstable equilibrium, so ring_allp was already enabled when en rose and its first slicer edge came at
12.65 ns in place of 7.04 ns. Setting the master alone low was not enough, because the slave, closed while
the equilibrium held the tap low, kept en_sync high. Every bench now sets each flip-flop's master
(sync_master, a port of stop_sync for this) and en_sync low by .ic, the state that the logic leaves between
windows.

**Slow resolution at ss_cold.** The stop search bisects the drop of en down to 0.01 ps around the flip-flop's
sampling point, where the master is left near mid-supply. At ss_cold both devices of each loop inverter are
then near threshold, so the master regenerates with a time constant of about 0.9 ns (schematic, stop_sync
alone, against 65 ps at tt). On ring_alln (extracted, `make stop-corners` on commit 694cbda) it took 7.5 ns
to decide for the stop, 0.4 ns before the end of the half cycle in which the enable gate is held, so the
ring's last pulse was cut to 2.5 ns though not to a runt. On commit 8ec97f0 the same search gave 1.6 ns on
ring_alln and 1.5 ns on ring_single at ss_cold. The search found no pulse under 200 ps, but a drop
still closer to the sampling point than the search reaches would leave a narrower one. A second flip-flop
stage would give the master a whole period more.


**The stop search pushed CI over its budget.** CI on commit c7cd5be took 32 minutes and 217 CPU minutes
against 30 and 200. Each of the search's some 25 runs built both the core's chain and ring_single_p's, so
the idle chain was simulated too, and each ran from the fifth crossing with a 20 ps step cap. Each run now
builds only the chain under test, starts at the third crossing and caps the step at 50 ps: at tt,
ring_alln's search went from 512 to 152 CPU seconds and ring_single's from 400 to 152, and the narrowest
pulses moved by 7.4 ps at most (commit 5714fc8). CI on commit ff0f961 then took 29.5 minutes and 197 CPU
minutes, 11 of them in signoff/stop.toml and 122 in signoff/homtrap.toml, whose trap and counting benches
are the next to shorten.
