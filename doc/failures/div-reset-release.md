# Divider reset release

## Cause

With the flops cleared straight from rstb and the counter reset to 00000, two faults were seen in the schematic at tt.

- The first div period after release was 2 divclk cycles instead of N, because the output flop rose on the first edge and the counter reached state 10000 on the same edge.
- When rstb rose while divclk was high, the output flop switched at once, so div rose off the clock grid (0.08 cycles after release in the reset case of the div bench). A TSPC flop whose clear is released while its clock is high and its D is high evaluates immediately, because only the clear device was holding its third stage off.

## Fix

Bits 0 and 1 of the counter store their complement, so the clear leaves the counter in state 11000. The first div edge is then followed by a full N cycles. The clear of the counter and of the output flop is now run, which two flops clocked on the falling edge of divclk raise after rstb goes high. rstb still clears everything at once without a clock. The output flop's D is held low until run is up, so even a late run cannot make div switch off the clock grid.

At 1.8 GHz at the slow corner run rises only about 15 ps before the next rising divclk edge, and the output flop then misses that edge. The first div period after release is N - 1 there, and every later period is N (scratch run, schematic).
