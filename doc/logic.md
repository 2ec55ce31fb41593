# homtrap logic

The logic counts the slicer's halved ring edges over a fixed window of the 50 MHz clock and hands the
settled count to the clk domain. homtrap_counter is a 16-bit ripple counter on count_clk with a 17th stage
that sets a sticky overflow bit, cleared asynchronously by clear. homtrap_window runs the windows on clk with
the asynchronous active-low reset rst_n, and homtrap_logic joins the two. The extremes and readout blocks will
sit beside homtrap_window in homtrap_logic and take count, overflow and count_valid.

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

count and overflow are loaded on the edge that ends settle, 80 ns after en falls. The ring stops within
20 ns and the ripple settles within a few nanoseconds after that, so the counter is static when it is
taken into the clk domain without a synchroniser. count_valid is high for the one sample cycle, and count
and overflow hold until the next sample. With ring_select = 2 and window_cycles = 25, the d_cosim smoke test in `make test-logic` (RTL, no corner) measures en[2] high for
exactly 500 ns and the next window's en rises 7 cycles after this one's falls.

clear stays high through reset and idle, which holds the counter and the slicer's toggle in reset while no
window runs. sel is 000 in idle, and the selector then pulls its output low.

## Refused settings

A start with window_cycles = 0, windows = 0 or a ring_select past the last ring runs nothing. en and sel
stay 000, busy stays low and refused is set. refused holds until the next accepted start.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | 50 MHz clock, asynchronous active-low reset |
| ring_select | in | SELECT_WIDTH | ring to measure (0 alln, 1 allp, 2 single) |
| window_cycles | in | 16 | run length in clk cycles |
| start, windows | in | 1, 16 | run this many windows |
| count_clk | in | 1 | toggle output of the slicer |
| en, sel | out | RINGS | one-hot ring enable and selector control |
| clear | out | 1 | counter and toggle reset |
| count, overflow | out | 16, 1 | last window's count and its overflow bit |
| count_valid | out | 1 | one-cycle pulse when count and overflow are new |
| busy | out | 1 | a run is in progress |
| refused | out | 1 | the last start was refused |

RINGS (3) sets the widths of en and sel, and SELECT_WIDTH follows from it. Every output is 0 after reset
except clear, which is 1.

## ngspice co-simulation

rtl/homtrap_logic_cosim.v wraps homtrap_logic for d_cosim under Verilator, with the bit order in its header.
Its windows field is 8 bits wide because the ngspice shim handles at most 32 bits a vector. Its outputs read
0 until the first clk edge, when the reset values appear. `make cosim` builds
build/cosim/homtrap_logic_cosim.so, and a deck loads it with

```
.model logic_core d_cosim(simulation="build/cosim/homtrap_logic_cosim.so" delay=100p)
```

## Tests

| target | what runs |
|---|---|
| test-logic | Verilator lint, tests/logic/window_test.sv in Icarus, tests/logic/cosim_smoke.sp in ngspice |
| reset-test | tests/logic/reset_test.sv in Icarus, prints unknown_outputs |

The smoke deck gates a 100 MHz stand-in for count_clk with en[2] for one 0.5 us window, and the make target
expects a count of 50.
