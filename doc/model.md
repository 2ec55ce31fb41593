# homtrap model

rtl/homtrap_model.sv stands in for the analog core (the three rings, the selector, the slicer and its
toggle) wherever a run is too long for transistors. It takes en, sel and clear from the logic and drives
count_clk. The selected ring runs at

    f = f0 (1 - sum over its traps of s dV x / 100)

where f0 is the ring's free-running frequency, s a trap's sensitivity in percent per mV at the stage that
holds it, dV its step and x its state (1 while captured). count_clk toggles once per ring period, as the
toggle flip-flop does, so the counter sees f / 2. A ring that is enabled and selected reaches its first
count_clk edge after its start delay. The model stops the ring the moment en falls. The circuit lets the
ring finish its cycle and stops it at the next edge of its stop flip-flop, up to about one period later,
so at the end of a window the transistors can count one edge more than the model at the same phase.

The model is event-driven. It keeps the phase of the running ring (the share of a period since the last
edge) and schedules the next edge at (1 - phase) / f from now. When a trap switches or a control moves,
the phase is brought up to date at the old frequency and the edge is scheduled again at the new one. A
50 us window of ring_alln then costs about 5,300 events, so the 10,000 windows of the extremes bench take
about 2.5 CPU minutes in Verilator. Each trap is a two-state telegraph source whose dwell times are drawn
from exponential distributions with the given mean capture and emission times, from a seeded splitmix64
generator, so a seed gives the same sequence in Icarus and in Verilator.

| task | arguments |
|---|---|
| set_ring | ring, f0 (MHz), start delay (ns) |
| set_trap | trap, ring, s (% per mV), dV (mV), mean capture time (ns), mean emission time (ns), captured, seed |

A mean of 0 holds a trap in its given state, which the model bench uses for its check case.

## Parameters and agreement

The model bench (scripts/model_bench.py, a command bench) takes the parameters at each corner from the
extracted leaves. It runs the chain of the core once for each ring: the ring with a source between its
trap ports, the selector with the other inputs where the disabled rings' taps rest (ring_allp's high, the
others low), the slicer, the wire load of the drawn core and the first counter stage, each at 0, 10 and 20
mV. The 0 mV run gives f0 at the tap and the start delay from enable to the first count_clk edge, and the
10 mV run gives s. The model is then run in Icarus (benches/model_check.sv) with the same controls and
with both traps on the ring captured, 10 mV each.

The 20 mV case did not set any parameter. In both the model and the transistors, the bench takes the
count_clk edges from enable to the end of the transistor run, and times every run of a ring over the same
even number of count_clk periods from its second edge. The first period after enable is longer than the
rest, and the toggle's rise and fall differ by tens of picoseconds, so a run timed over all of its own edges
weighs them differently from a run with one edge fewer. The 0 and 10 mV runs that give s are timed over the
same tap periods for the same reason. The bench prints the difference in frequency as freq_error_pct for
every ring (limit 3%). Because f0 and s come from the same netlist, a model with no trap term would still
agree within about 0.8%, so the bench also compares the shift from 0 to 20 mV and prints shift_error_pct
(our own row, 10%). A model that toggled count_clk twice a period reads 100% off, one with the trap term
reversed reads 200% off on the shift, and runs with unequal edge counts no longer bias either figure
(tests/test_model_bench.py).

At tt, in the CI run on commit f4709a6 (extracted leaves, the kit cells of the bench extracted too), the
model bench gave:

| ring | f0 | start delay | s | count_clk periods timed | shift, transistors and model | freq error | shift error |
|---|---|---|---|---|---|---|---|
| ring_alln | 87.49 MHz | 6.56 ns | 0.0398 % per mV | 6 | 0.801%, 0.796% | 0.005% | 0.69% |
| ring_allp | 73.60 MHz | 14.04 ns | 0.0339 % per mV | 6 | 0.684%, 0.677% | 0.006% | 1.03% |
| ring_single | 239.8 MHz | 3.67 ns | 0.0391 % per mV | 10 | 0.787%, 0.783% | 0.005% | 0.53% |

The worst shift error is 1.68% at ss_cold (ring_allp, over 4 periods) and 0.98% at ff_hot, and the worst
frequency error over the three corners is 0.017%. Before the runs were timed alike, ring_alln's 20 mV run read
0.862% against 0.796% at tt and the row read 7.66%, all of it from the one edge that the slower run missed.

The runs stop 110, 120 and 50 ns after enable, to keep the bench near 4 CPU minutes a corner. The
frequencies are taken from edge times, not from the counts alone, so the short runs still resolve a fraction
of a percent.

## Extremes bench

benches/extremes_bench.sv runs homtrap_logic around the model in Verilator (`make extremes`, a command
bench with no corner). The ring parameters are the extracted figures at tt. The main run takes 10,000
windows of 50 us on ring_alln with two traps on its stage 1 pair (10 mV with mean capture and emission
times of 300 and 200 us, and 6 mV with 800 and 500 us), so the count has four levels. The testbench
counts the model's rising count_clk edges in every window and checks each sampled count against them. It
reads all 192 bits of the readout and compares them with the five highest and five lowest of its own
record, and prints the error of Delta F over Fmax from the registers in counts (delta_error_counts).

The short runs after it check refused settings (window_cycles 0, windows 0, ring_select 3), an overflowed
window (ring_single at twice its frequency for one of four 400 us windows), a run of three windows with a
start while busy, and a reset in mid-window. Every miss prints a line and adds to failures.
