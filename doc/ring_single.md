# ring_single

ring_single has one resistor-loaded stage, a 150 kOhm rppd pull-up to node X whose pull-down is the device
under test (DUT, 0.15/0.13 um), and four CMOS stages: the tap inverter, a second inverter, the enable NAND
and the DUT gate driver. The NAND is one inversion before the DUT gate, so a disabled ring holds the DUT
off, X at VDD and no current in the resistor, and enabling launches one edge.

The NAND takes en through stop_sync, a master-slave flip-flop with en as both its data and an
asynchronous set. en high sets the NAND's input at once, so the ring starts as it did without it. en low
reaches the NAND only at the next rise of n4, when n3 is low and holds n4 high for about half a period, so
the ring finishes the cycle under way and stops at rest with no edge in flight. Every ring stops this
way: ring_single_p clocks its flip-flop on the fall of n4, ring_alln on the fall of its tap and ring_allp
on the rise of its tap.

## Where the sensitivity comes from

A captured electron raises the DUT threshold by dV, which delays the DUT's turn-on by dV over the slope of
its gate. The gate driver has a weak pull-up (0.35/2.2 um), so the gate rises at about 1 V/ns, and a strong
pull-down, so it falls at over 30 V/ns and the earlier turn-off of a shifted DUT gives little back.

The DUT must also stay on until X has settled near ground. If it turns off early, a weaker DUT leaves X a
little higher, X reaches the tap's trip sooner on its way up, and the slow-gate delay is partly cancelled.
The tap inverter therefore has a weak pull-up (0.5/0.4 um) and the second inverter a weak pull-down
(0.4/0.9 um, so it trips high), which together hold the DUT on for about 0.9 ns after X falls. Without
them the figure fell to 0.11% at tt (doc/failures.md has the history).

Trap sensitivity for a 10 mV step between the trap ports, from the extracted layout with the wire
load of the drawn core, the selector and slicer as the load (`signoff run signoff/homtrap.toml`, the
trap bench, on commit 3c73546):

| corner | frequency | slow-down for 10 mV |
|---|---|---|
| tt | 241.5 MHz | 0.396% |
| ss_cold | 178.2 MHz | 0.514% |
| ff_hot | 297.2 MHz | 0.362% |
| tt, 10 mismatch samples | 236.9 to 248.4 MHz | 0.367% to 0.411% |

The first-cut schematic gave 0.329%, 0.461% and 0.295% at the same corners. The drawn load puts less
capacitance on x than the schematic's single 288 um resistor, and the wires on the DUT gate and the tap
slow the edges that the figure rides on. The tap sits inside the loop, so its wire to the selector
matters. With the first 5 fF estimate there and the selector and slicer as schematics, the same layout
ran at 281 MHz at tt (0.446%). The drawn core puts 7.6 fF on it, and the ring runs at 241.5 MHz.

## Traps in the CMOS devices

X rises at about 0.2 V/ns through the tap inverter's threshold, five times slower than the DUT gate, so a
millivolt on the tap pull-down moves the period three times as much as a millivolt on the DUT. The flat rule
of ten times the DUT's area was not enough there. A device's trap noise scales as its sensitivity over the
square root of its area (each trap's step goes as one over the area, and the number of traps as the area),
so each device is compared with the DUT on that scale.

`make cmos-traps` steps one gate at a time by 10 mV in a test copy of ring_single, and then of
ring_single_p, and prints a table for each (schematic, tt, about 6 CPU minutes a ring). It is a recorded run
and is not part of CI. ring_single's table is below, and ring_single_p's follows the table of ring_single's
figures under ring_single_p.

| device | W/L (um) | area over DUT | % per 10 mV | area-scaled |
|---|---|---|---|---|
| DUT (xdut) | 0.15/0.13 | 1.0 | 0.330 | 0.330 |
| tap pull-down (xtn) | 2/0.4 | 41.0 | 1.015 | 0.158 |
| tap pull-up (xtp) | 0.5/0.4 | 10.3 | 0.176 | 0.055 |
| gate driver pull-down (xgn) | 1.5/0.13 | 10.0 | 0.158 | 0.050 |
| gate driver pull-up (xgp) | 0.35/2.2 | 39.5 | 0.300 | 0.048 |
| second inverter pull-down (xan) | 0.4/0.9 | 18.5 | 0.193 | 0.045 |
| second inverter pull-up (xap) | 1.5/0.13 | 10.0 | 0.120 | 0.038 |
| NAND (xnp2, xnn2, xnn1, xnp1) | 1.5/0.13 | 10.0 | 0.083 or less | 0.026 or less |

The tap pull-down was made 41 times the DUT's area, which brings its share from 1.2 times the DUT's noise
(at ten times the area) to 0.48 times. Taken together, as the root of the sum of squares, the CMOS devices
now add 0.58 times the DUT's own trap noise. A larger tap pull-down would load X further and slow the ring.
Note that the tap inverter's gate area (about 1 um2) is more than half of X's own capacitance, which is more
than the tenth that the other rings keep. We kept it because the trap noise matters more here than the load.

## ring_single_p

ring_single_p is the 1P4C ring, a block of the ring array and not of homtrap_core. It mirrors ring_single
in pMOS. The DUT pMOS (0.15/0.13 um) pulls node X up against a 150 kOhm rppd to VSS, and four CMOS stages
close the loop: the tap inverter, the enable NAND, a third inverter and the DUT gate driver. The NAND sits
two inversions before the DUT gate, so a disabled ring holds the gate at VDD, the DUT off and X at VSS, no
current flows in the resistor, and enabling launches one edge. Its ports are those of ring_single.

| port | dir | meaning |
|---|---|---|
| en | in | high runs the ring |
| tap | out | tap inverter output, high at rest |
| trap_drive | out | the net that drives the DUT gate |
| trap_gate | in | the DUT gate, joined to trap_drive outside the block |
| VDD, VSS | supply | |

A captured hole raises the magnitude of the DUT's threshold, which delays the DUT's turn-on by dV over the
slope of its falling gate. The gate driver has a weak pull-down (0.15/5 um), so the gate falls at about
0.8 V/ns where the DUT turns on, and a strong pull-up (1.5/0.13 um), so it rises at over 40 V/ns. As in
ring_single, the DUT must stay on until X has settled, here near VDD. The tap inverter has a weak pull-down
(0.3/0.7 um) and the NAND a weak pull-up on its tap input (0.4/0.6 um, so it trips low), which hold the DUT
on for about 1.5 ns after X rises through mid-supply. X then stands within 60 mV of VDD when the DUT turns
off. These slopes and times were read on the schematic at tt, from a copy of the enable_p deck with X probed
(commit cb7c9c6). The trap_p bench sets trap_gate = trap_drive + dV, and the ring slows.

### Layout

draw_ring_single draws both rings, with a polarity. The load array, its dummies, the pads and the rails are
the same code and the same shapes in both, so ring_single_p is also 7 um wide, and 608 um2. Below the array
one NWell holds the stage pMOS and the DUT, which sits 1.6 um inside it on every side. A ptap1 lies 2.7 um
from the DUT, and the VSS bus runs between the two nMOS rows. The NAND and third-inverter pMOS have a well of
their own at the bottom, fed from the VDD rail by a Metal2 spine. X is about 4 um of Metal1 from the DUT
drain to the resistor head and the tap inverter's gate.

### Figures

Trap sensitivity for a 10 mV step, with the selector, the slicer and the wire load of the drawn core on the
tap as in the trap bench. ring_allp's selector input and wire rest at VDD and ring_alln's at VSS, as those
rings' taps do.

| corner | frequency, schematic | slow-down, schematic | frequency, extracted | slow-down, extracted |
|---|---|---|---|---|
| tt | 178.6 MHz | 0.354% | 164.9 MHz | 0.450% |
| ss_cold | 138.0 MHz | 0.533% | 125.6 MHz | 0.600% |
| ff_hot | 217.7 MHz | 0.366% | 199.4 MHz | 0.439% |
| tt, 20 mismatch samples | | | 161.7 to 167.9 MHz | 0.424% to 0.485% |
| limit | | | | at least 0.1% |

The schematic columns come from `signoff sim signoff/ring_single_p.toml trap_p enable_p --corner
tt,ss_cold,ff_hot --schematic -j 2` on commit 9c669c0, and the extracted ones from `signoff run
signoff/ring_single_p.toml -j 2` on commit e73e70d. The mismatch row is `signoff sim
signoff/ring_single_p.toml trap_p --corner tt --samples 20 --seed 1 -j 2` on commit b2a08ff, extracted,
outside CI. Its worst sample is sample 10015, at 0.424% and 167.9 MHz. The configuration's whole run (DRC,
LVS, extraction and the row at three corners) took 2.3 minutes of wall time and 3.4 CPU minutes. The
extracted wires slow the ring by 8% against the schematic, and the figure rises by a quarter at tt.

The enable_p bench enables the ring from rest for 100 ns, with the trap bench's load, and then reads its own
supply current over the last 100 ns of a 400 ns run (`signoff sim signoff/ring_single_p.toml enable_p --corner
tt,ss_cold,ff_hot -j 2`, extracted, commit cb7c9c6). At rest trap_drive and tap read VDD at every corner, so
the DUT is off and X is at VSS.

| corner | enable to first tap edge | frequency while enabled | last tap edge after disable | ring current at rest |
|---|---|---|---|---|
| tt | 2.83 ns | 165.0 MHz | 2.39 ns | 0.78 nA |
| ss_cold | 3.76 ns | 125.7 MHz | 3.13 ns | 0.30 nA |
| ff_hot | 2.48 ns | 199.7 MHz | 0.41 ns | 44.8 nA |

The schematic gives the same picture (2.05, 2.69 and 1.85 ns to the first edge, 0.77, 0.28 and 44.9 nA at
rest). The ff_hot current is leakage of the off devices, and it includes what the resting tap feeds into the
selector.

### Traps in the CMOS devices

`make cmos-traps CMOS_RINGS=ring_single_p` on commit 5349e5e (schematic, tt, 6.3 CPU minutes) gives the
table below. X falls at about 0.15 V/ns through the tap inverter's threshold, so the tap pull-up, which X
turns on, matters most after the DUT, as the tap pull-down does in ring_single. At 41 times the DUT's area
its share is 0.37 times the DUT's noise, and the CMOS devices together, as the root of the sum of squares,
add 0.49 times the DUT's own trap noise.

| device | W/L (um) | area over DUT | % per 10 mV | area-scaled |
|---|---|---|---|---|
| DUT (xdut) | 0.15/0.13 | 1.0 | 0.356 | 0.356 |
| tap pull-up (xtp) | 2/0.4 | 41.0 | 0.832 | 0.130 |
| NAND tap nMOS (xan) | 1.5/0.13 | 10.0 | 0.234 | 0.074 |
| NAND weak pull-up (xap) | 0.4/0.6 | 12.3 | 0.256 | 0.073 |
| gate driver pull-up (xgp) | 1.5/0.13 | 10.0 | 0.111 | 0.035 |
| third inverter pull-down (xbn) | 1.5/0.13 | 10.0 | 0.083 | 0.026 |
| gate driver pull-down (xgn) | 0.15/5 | 38.5 | 0.110 | 0.018 |
| tap pull-down (xtn) | 0.3/0.7 | 10.8 | 0.025 | 0.008 |
| third inverter pull-up and NAND en devices (xbp, xen, xep) | 1.5/0.13 | 10.0 | 0.013 or less either way | 0.004 or less |
