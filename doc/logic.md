# homtrap logic

The logic counts the slicer's halved ring edges over a fixed window of the 50 MHz clock, hands the settled
count to the clk domain and keeps the extremes of a run for the firmware to shift out. homtrap_counter is a
16-bit ripple counter on count_clk with a 17th stage that sets a sticky overflow bit, cleared asynchronously by
clear. homtrap_window runs the windows, homtrap_extremes keeps the five highest and five lowest counts of a
run, and homtrap_readout shifts them out on sdo. All three run on clk with the asynchronous active-low reset
rst_n, and homtrap_logic joins the four.

## Window sequence

A rising edge of start in idle takes ring_select, window_cycles and windows into registers, raises busy and
runs that many windows back to back. Later changes on those inputs do not touch a run in progress, and a start
while busy is ignored. start is expected to be synchronous to clk.

| phase | clk cycles | en | sel | clear |
|---|---|---|---|---|
| clear | 2 | 000 | selected ring | 1 |
| run | window_cycles | selected ring | selected ring | 0 |
| settle | 4 | 000 | selected ring | 0 |
| sample | 1 | 000 | selected ring | 0 |
| idle | | 000 | 000 | 1 |

count and overflow are loaded on the edge that ends settle, 80 ns after en falls. The ring finishes the
cycle under way and stops at its own next edge, at most 20.5 ns after en falls (ring_allp at ss_cold, the
stop search), and the ripple settles within a few nanoseconds after that, so the counter is static when it is
taken into the clk domain without a synchroniser. count_valid is high for the one sample cycle, and count
and overflow hold until the next sample. With ring_select = 2 and window_cycles = 25, the d_cosim smoke test in `make test-logic` (RTL, no corner) measures en[2] high for
exactly 500 ns and the next window's en rises 7 cycles after this one's falls.

clear stays high through reset and idle, which holds the counter and the slicer's toggle in reset while no
window runs. sel is 000 in idle, and the selector then pulls its output low.

## Refused settings

A start with window_cycles = 0, windows = 0 or a ring_select past the last ring runs nothing. en and sel
stay 000, busy stays low and refused is set. refused holds until the next accepted start.

## Extremes

homtrap_extremes takes count, overflow and count_valid from homtrap_window. On each count_valid it compares
the count with every place of both lists at once, writes it in at its place and moves the places below it down
by one. The sixth drops out. highest[0] is the highest count of the run and lowest[0] the lowest. Equal
counts each take a place, so a run with two windows of 75 holds 75 twice. The lists are final on the edge that
drops busy after the last window.

An overflowed window is left out of both lists and counted in overflow_windows instead. windows_done counts
every sampled window, overflowed or not. Both counts stop at 65535.

| register | width | cleared to | content |
|---|---|---|---|
| highest[0..4] | 16 each | 0000 | five highest counts, highest first |
| lowest[0..4] | 16 each | FFFF | five lowest counts, lowest first |
| overflow_windows | 16 | 0 | windows left out because the counter overflowed |
| windows_done | 16 | 0 | windows sampled |

Only an accepted start clears the registers, through the one-cycle started pulse of homtrap_window. A start
while busy and a refused start leave the last run's results in place for a readout. A run of fewer than five
good windows leaves the unused places at their clear values. The firmware should compare overflow_windows with
windows_done before it divides by highest[0], because a run in which every window overflowed leaves highest[0]
at 0. Reset clears the registers too.

## Readout

homtrap_readout holds a 192-bit shift register. A rising edge of load copies the twelve registers into it, and
each rising edge of shift moves it up by one bit. sdo is its top bit, and the readout is most significant bit
first. load and shift are firmware register bits, synchronous to clk. Their edges are found on clk like the
edge of start, and each must be low for at least one clk cycle before it counts again. Both are ignored while
busy, and a rising edge while busy is lost. A readout that is interrupted by a run can go on after it with the
bits it loaded before.

| field | shift register bits | shift pulses after load |
|---|---|---|
| highest[0] | 191:176 | 0 to 15 |
| highest[1] | 175:160 | 16 to 31 |
| highest[2] | 159:144 | 32 to 47 |
| highest[3] | 143:128 | 48 to 63 |
| highest[4] | 127:112 | 64 to 79 |
| lowest[0] | 111:96 | 80 to 95 |
| lowest[1] | 95:80 | 96 to 111 |
| lowest[2] | 79:64 | 112 to 127 |
| lowest[3] | 63:48 | 128 to 143 |
| lowest[4] | 47:32 | 144 to 159 |
| overflow_windows | 31:16 | 160 to 175 |
| windows_done | 15:0 | 176 to 191 |

After load, sdo shows bit 15 of highest[0], and after 191 shift pulses it shows bit 0 of windows_done.
Further shifts give 0, and sdo reads 0 after reset until the first load. As an example, the run of three
windows with counts 500, 20 and 260 in tests/logic/extremes_test.sv (RTL, in `make test-logic`) reads out as
01F4 0104 0014 0000 0000 0014 0104 01F4 FFFF FFFF 0000 0003.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | 50 MHz clock, asynchronous active-low reset |
| ring_select | in | SELECT_WIDTH | ring to measure (0 alln, 1 allp, 2 single) |
| window_cycles | in | 16 | run length in clk cycles |
| start, windows | in | 1, 16 | run this many windows |
| count_clk | in | 1 | toggle output of the slicer |
| load, shift | in | 1 | load the readout, shift it by one bit |
| en, sel | out | RINGS | one-hot ring enable and selector control |
| clear | out | 1 | counter and toggle reset |
| count, overflow | out | 16, 1 | last window's count and its overflow bit |
| count_valid | out | 1 | one-cycle pulse when count and overflow are new |
| busy | out | 1 | a run is in progress |
| refused | out | 1 | the last start was refused |
| sdo | out | 1 | readout data, most significant bit first |

RINGS (3) sets the widths of en and sel, and SELECT_WIDTH follows from it. Every output is 0 after reset
except clear, which is 1.

## ngspice co-simulation

rtl/homtrap_logic_cosim.v wraps homtrap_logic for d_cosim under Verilator, with the bit order in its header.
Its windows field is 8 bits wide because the ngspice shim handles at most 32 bits a vector, and the input
vector is full at 32 bits with load and shift. A deck must list all 32 inputs and 28 outputs. d_cosim only
warns about a short list and maps the nodes it has from the top bit down. The outputs read 0 until the first
clk edge, when the reset values appear. `make cosim` builds
build/cosim/homtrap_logic_cosim.so, and a deck loads it with

```
.model logic_core d_cosim(simulation="build/cosim/homtrap_logic_cosim.so" delay=100p)
```

## Tests

| target | what runs |
|---|---|
| test-logic | Verilator lint, tests/logic/window_test.sv and tests/logic/extremes_test.sv in Icarus, tests/logic/cosim_smoke.sp in ngspice |
| reset-test | tests/logic/reset_test.sv in Icarus, through reset and one readout, prints unknown_outputs |

The smoke deck gates a 100 MHz stand-in for count_clk with en[2] for one 0.5 us window, and the make target
expects a count of 50.

extremes_test drives count_clk with an exact number of edges in each window. It checks the readout after
reset, a run of eight windows with a tie, a run of three windows with a start, a load and shifts while busy, a
refused start, a run with an overflowed window and a run that fills the counter to 65535 with both window
counts preset by force to show that they saturate.
