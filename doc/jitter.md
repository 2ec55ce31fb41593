# Jitter-limited resolution

A ring's count over a 50 us window moves from window to window with the thermal noise of its stages, and
this sets the finest Delta F over F that one window can resolve. ngspice has no periodic noise analysis and
its devices are silent in transient, so the figure is an estimate from `.noise`, made by benches/jitter.sp
for every ring at tt, ss_cold and ff_hot.

## Method

Each stage of a ring is copied into the deck as a test subcircuit, device for device from its schematic in
analog/, and loaded by a copy of the stage that follows it. The extracted rings cannot be cut open at an
inner node, which is why the copies are needed. One DC sweep finds every stage's switching point (where its
output equals its input), and each copy is then held at the input that puts its output on the switching
point of the stage it drives. `.noise` at that node, integrated from 20 kHz to 100 GHz, gives the node's
rms noise voltage. The lower end is one over the window, because slower noise moves a whole window alike
and reads as drift, as a trap does.

A transient of the rings themselves (extracted, with the selector, slicer and wire load) gives the slope of
every node where it crosses the same level, on its rising and its falling edge. Each edge's timing error is
the node's noise over that slope, and the period jitter is the root of the sum of squares over the ten edges
of a period. The edges are taken as independent, so over a window of M periods the timing error grows as
the root of M, and the resolution is that error over the window. For example, ring_single at tt has a period
jitter of 9.0 ps, which over 12,080 periods gives 0.99 ns, or 0.0020% of 50 us. The toggle halves the count
and the frequency alike, so it does not enter. A difference of two windows, as in Delta F over Fmax, is
larger by the root of 2.

The estimate leans high for CMOS stages. A static switching point keeps the stage at full gain for as long
as the noise needs to build up, while a real edge passes the point in a few hundred picoseconds. In
ring_single the DUT gate driver, with its long weak pull-up, has the largest node noise (6 mV) and gives the
largest share of the period jitter. Flicker noise above 20 kHz is taken as white, although it stays
correlated over many periods. It is the weakest part of the estimate. A one-off split of the band for the
ring_allp test stage at tt put about 60% of its noise power between 20 kHz and 10 MHz.

## rppd noise check

A poly resistor that made no noise in `.noise` would make the estimate meaningless, so the bench checks it
first. A bare rppd of the rings' size (0.5/288 um) carries no current, so it has no flicker noise, and its
spot noise at 100 kHz, far below its own RC corner, must equal 4kTR of its measured resistance. The bench
prints the ratio as `rppd_noise_ratio` and exits with an error when it is below 0.5 (or above 2). It read
1.000 at all three corners (146.4, 159.5 and 133.8 kOhm). Note that ngspice's KLU solver breaks `.noise`
(the check then fails), so the deck selects the sparse solver.

## Results

From the jitter bench of the CI run on commit 8159a50 (signoff/homtrap.toml, tt, ss_cold and ff_hot). The
node noise comes from the schematic test stages and the slopes and frequencies from the extracted rings.

| ring | corner | frequency | period jitter | window jitter | resolution |
|---|---|---|---|---|---|
| ring_alln | tt | 87.5 MHz | 18.5 ps | 1.23 ns | 0.0025% |
| ring_alln | ss_cold | 58.2 MHz | 26.4 ps | 1.43 ns | 0.0029% |
| ring_alln | ff_hot | 130.9 MHz | 13.1 ps | 1.06 ns | 0.0021% |
| ring_allp | tt | 73.6 MHz | 40.8 ps | 2.47 ns | 0.0049% |
| ring_allp | ss_cold | 51.4 MHz | 54.5 ps | 2.76 ns | 0.0055% |
| ring_allp | ff_hot | 103.7 MHz | 30.0 ps | 2.16 ns | 0.0043% |
| ring_single | tt | 239.8 MHz | 9.1 ps | 0.99 ns | 0.0020% |
| ring_single | ss_cold | 177.1 MHz | 11.6 ps | 1.09 ns | 0.0022% |
| ring_single | ff_hot | 294.7 MHz | 7.7 ps | 0.93 ns | 0.0019% |

The worst figure, 0.0055% for ring_allp at ss_cold, is a tenth of the stretch row's 0.05%. ring_allp is the
noisiest because its pMOS stage has twice the node noise of the nMOS stage and its slow edges are the falling
ones, at 0.1 to 0.4 V/ns across the corners before the stages were drawn equal (commit bd8ed38). Jitter is
well below the count's own step. A 50 us window of ring_alln at tt holds about 2,190 counts after the toggle,
so one count is 0.046%.
