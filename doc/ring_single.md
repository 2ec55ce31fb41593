# ring_single

ring_single has one resistor-loaded stage, a 150 kOhm rppd pull-up to node X whose pull-down is the device
under test (DUT, 0.15/0.13 um), and four CMOS stages: the tap inverter, a second inverter, the enable NAND
and the DUT gate driver. The NAND is one inversion before the DUT gate, so a disabled ring holds the DUT
off, X at VDD and no current in the resistor, and enabling launches one edge.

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

`make cmos-traps` steps one gate at a time by 10 mV in a test copy of ring_single and prints the table
below (schematic, tt, 6 CPU minutes). It is a recorded run and is not part of CI.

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
