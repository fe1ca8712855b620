# CPU of the ripple bench

The ripple bench finds the slow corner's 1.0 GHz point of the ring on its regulator, then puts 20 mVpp at 1 MHz on the 1.8 V rail and reads the ring's peak frequency deviation over one ripple period. Its budget is 5 CPU minutes. In the clean-clone CI of 76e310c (extracted ring, stock ngspice) it printed cpu_min 6.34 and fdev_pct 0.0068 %, so the ripple row is met with a wide margin and the CPU row is unmet by about a quarter.

## What sets the figure

The bench of 76e310c makes eight runs: four band runs at 0.95 V, three vctrl runs on band 0 to find 1000 MHz (1.0190 V in that run), and the ripple run. The ripple run is the long one, 0.2 us of start plus one 1 us ripple period and 20 ns, with a 20 ps largest step, and it covers about 1200 ring cycles with every node of the ring, regulator, bias and buffer in transistors. Its length is set by the 1 MHz ripple of the specification.

The figure rose with the circuit: 4.09 and 5.03 CPU minutes in the clean-clone CIs before and on the converged block controls (schematic), 6.75 and 7.32 in the two CIs of the drawn ring (extracted), and 6.34 in the CI of 76e310c.

In the CI run two of the seven search runs ran twice. Each search run is sized for a ring at 0.7 of the tt band curve and starts over at three times its length when it holds too few cycles, and the extracted ring at slow runs at 0.57 of that curve (band 0 at 0.95 V: 837.8 MHz against 1480 MHz). The coarse read of band 0 therefore ran 37.7 ns and then 113 ns, and the fine read of band 0 at 0.95 V ran 57.4 ns and then 172 ns. Of the 1.85 us simulated in all, 0.63 us were search runs, and the two reruns with their first tries took 0.38 us of them. The fine read at 0.95 V also repeats the band read of the same point, only with a longer settle. The wall times in the run folders cannot apportion the CPU, because each rerun overwrote the first try's wall_s.txt and the CI ran the bench at the lowest priority beside the loop benches.

## Attempts

Before these, no change aimed at the ripple bench's CPU was recorded. The start state of the off bank plates (doc/failures/ripple-plate-drift.md) was made to stop the ring's drift, not to save time, and its cost was not measured.

Each attempt ran as `SLITX_WORKERS=1 signoff sim signoff/slitx.toml ripple --corner slow` on the extracted ring, with the unchanged bench (a8d2b3d) running beside it on the same host. The unchanged bench printed exactly the figures of the CI of 76e310c each time. An attempt is kept only if fdev_pct and the lock point stay within a few percent of the unchanged bench's. fdev_pct is given to six digits, read from the ripple run's folder with the bench's own deviation_pct.

| # | Change | cpu_min, change against unchanged | Figures | Kept |
|---|---|---|---|---|
| 1 | search runs sized for a ring at 0.5 of the tt band curve, so that none starts over at slow, the vctrl search started from the band read at 0.95 V in place of a fine read of the same point, and the ripple run started 0.1 us before its window in place of 0.2 us | 4.30 against 5.48, and 3.32 against 4.68 in a second pair | fdev_pct 0.006878 against 0.006785 % (+1.4 %, printed 0.0069 against 0.0068), lock point band 0 at 1.0189 against 1.0190 V (reads 1.01741 and 1.01894 V), fmean_mhz 999.69 against 999.88 | yes |
| 2 | attempt 1, with the ripple run started 0.05 us before its window and the band reads settled for 20 ns in place of 30 ns | 3.04 against 4.57 | fdev_pct 0.013234 % (+95 %), lock point band 0 at 1.0190 V | no |
| 3 | attempt 1, with the band reads settled for 20 ns in place of 30 ns | 3.15 against 4.64 | fdev_pct 0.006681 against 0.006785 % (-1.5 %, printed 0.0067 against 0.0068), lock point band 0 at 1.0190 V (reads 1.0155 and 1.0190 V, 1000.16 MHz), fmean_mhz 999.86 against 999.88 | yes |

Attempt 1 took 22 and 29 % off the bench in its two pairs. Its search simulates 0.33 us in place of 0.63 us and its ripple run 1.12 us in place of 1.22 us. In attempt 2 the deviation nearly doubled, which points to a ring still settling in its first 0.1 us, so the start of 0.1 us stays. That settling was not examined further. Attempt 2 also showed that band reads settled for 20 ns pick the same band, so attempt 3 took that part alone. It took 32 % off the bench, and its search simulates 0.29 us. The bench now holds attempt 3 (attempt 1 with the shorter band reads). vring_ripple_mvpp moved from 0.5376 to 0.5404 mVpp and vctrl_drift_mv from -0.0196 to -0.0184 mV, both printed figures with no row.

The unchanged bench took 4.57 to 5.48 CPU minutes in the four pairs here, against 6.34 in the CI of 76e310c, so the host's load moves the figure by more than the budget's margin. Scaled by its own pair (3.15 against 4.64), attempt 3 would read about 4.3 CPU minutes under that CI's load, and about 5.0 with the least favourable ratio of any pair (attempt 1, 4.30 against 5.48). The row stays open until a clean-clone CI reads it.

## Next attempt

The ripple run is now 80 % of the bench's simulated time, and its length is set by the 1 MHz ripple. Its 20 ps step is 50 steps a cycle at 1 GHz, and the run has no rejected time points (a 150 ns scratch run at slow took 4.5 Newton iterations a point), so a finer step would cost more, and a coarser one is below the 50 steps a cycle that a frequency reading needs. A start between 0.05 and 0.1 us could save up to 4 % more, but only 0.1 us is shown to hold fdev_pct, and each trial costs a pair of ripple benches at slow, about 8 CPU minutes.

Attempts recorded: 3 of 3.

## Result in CI

The clean-clone CI of fef5cbe, the first with the third attempt in the bench, printed cpu_min 4.57 for the ripple bench at slow, inside the 5-minute budget, with fdev_pct 0.0072 % and the lock point at band 0, 1.0190 V (extracted ring). The row is met.
