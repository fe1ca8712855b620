# Edge search that found the same edge twice

The first buf testbench measured duty cycle edge by edge, passing each measured time to the next measure as its start (td). After a few cycles the search returned the same falling edge again and then ran out of data.

## Cause

A vector printed with $& keeps six significant digits, so the start time was rounded to a point a few tenths of a picosecond before the edge it came from.

## Fix

Duty cycle and delay are now measured as time fractions over 20 whole cycles (the average of a thresholded waveform), with the transient step held at 2 ps. With a 5 ps step, this method read the duty 0.16% high and the delay 2.5 ps long against a 1 ps run, so the step must not be relaxed.
