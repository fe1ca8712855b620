# Oscillator bench stopped by its own cross-check under the ring slip

With the ring slip applied (tests/faults/ring_slip.patch, MP1 at 2.8 instead of 28 um) the osc bench at tt stopped at band 1, 0.95 V, instead of printing its range figures, so the fault's row could not go from pass to fail at that corner (CI run on a clean clone, after the plate ties). At slow the same fault gave fmax_mhz = 932.98, as intended.

## Cause

The bench reads the frequency on divclk and checks it against p1's falling edges after the same start. The slipped ring ran at 397 MHz, and over the 62 ns run p1 had one whole cycle fewer after the start than the check asks for, because p1 leads divclk by the converter's delay. The bench treated that as a disagreement, and the error message then failed to format the missing value.

## Fix

When p1 or divclk has too few whole cycles, the run is made twice as long and read again, up to three times. p1 is read at the middle of its own swing rather than at vring / 2, so a weak stage is still counted. The message names both nodes when neither gives enough cycles.
