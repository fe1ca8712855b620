# Oscillator bench at slow and cold

## Case

The osc bench stops at the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high) on its first run, band 0 at vctrl = 0.6 V, with "fewer than 12 cycles on divclk by 2.49e-06 s". It prints no figure, so the rows on range and band overlap are not measured there. At fast_hot_low the same bench finishes and meets them (158 MHz lowest, 3026 MHz highest, overlaps of 290 % or more).

## Cause

The waveform of that run shows the ring still oscillating, with vring at 0.606 V, p1 swinging from 0.05 to 0.60 V and divclk switching rail to rail, but at about 6.5 MHz (11 falling edges of p1 in the last 1.7 us). At ss and -40 C the lvt ring stages have little overdrive at 0.6 V. The bench sizes its runs from a typical-corner guess of about 130 MHz for band 0 at 0.6 V and triples the run twice, to 2.49 us, which holds fewer than the 12 cycles that it reads after the first third. The bench's run length ends the run, not a ring that has stopped. The slower bands at 0.6 V will run slower still.

Two scratch runs with the bench's own functions and the slow_cold header gave 2585 MHz on divclk for band 0 at 1.3 V (200 ns run, read over its last 100 ns) and 1056 MHz for band 0 at 0.95 V. In the first of them divclk stayed low for 58 ns before the level converter began to switch, longer than the 30 ns that the bench allows for settling, so the bench needs its retries there as well. These scratch figures are not bench results, and the band overlaps at this crossing were not measured.

## Fix

The bench now sizes a run that held too few cycles from the period that p1 showed in it, and makes up to five runs. At this crossing it then read band 0 at 0.6 V at 5.74 MHz from a 5.59 us run.

It stopped at band 1 at 0.6 V, where divclk gave 13.62 MHz against 4.54 MHz on p1. The converter of slitx_buf switches divclk three times in each cycle of a ring this slow, during the flat parts of p1 at each rail (60 ns and longer), because its AC-coupled input drifts back to the trip point through the feedback resistor. Bands 2 and 3 at 0.6 V did the same. The case stays open for the converter (attempt record "Oscillator bench at slow and cold"). Three converters that hold their level were tried in netlist copies: a Schmitt trigger in place of I2, a resistor from c back to a (also with I1 resized), and a Schmitt trigger in the first stage. Each gave one divclk edge a ring cycle on bands 1 and 7 at 0.6 V in scratch runs of the bench's deck, and with the resistor the bench itself met the range and overlap rows at this crossing (1.81 to 1845.03 MHz). Each moved the delay, the duty or the power at 1.0 GHz far outside what the loop and duty rows allow, so none was kept.
