# Lead threshold under mismatch

The lead output of slitx_pfd must switch within 10 ps of zero skew at every corner and under mismatch, with 16 samples at tt. The trim reads lead with the pump held, so an arbiter offset moves the trim's working point directly.

## How it was run

The pfd bench finds the threshold with a 41-point sweep and three bisection steps, which costs about 2.5 CPU minutes a sample. For 16 samples a scratch deck with the bench's circuit, drive and loads was used instead. It checks that lead is low at -40 ps and high at +40 ps and then bisects nine times, to 0.16 ps. It was run as `signoff sim CONFIG th --corner tt --samples 16` with a scratch configuration that lists the same cells, so the samples carry signoff's fixed seeds 1 to 16. On the nominal circuit the scratch deck gave -0.70 ps against -0.63 ps from the bench. Every figure is from the schematic.

## Analysis

In the first cut, the SR latch took upq and dnq, so the decision included the clock-to-output delay of each state flop. A dfrtp_1 reaches its output through its own clock buffer and master-slave path of small devices, and the two flops' delays differ under mismatch by several picoseconds. An earlier check (ten samples, recorded in the cell's page) found a spread of about 10 ps rms, and neither dfrtp_4 state flops nor nand2_4 latch gates reduced it in four samples each. This points at the flops' clock paths, which every dfrtp size shares. A latch that compares refd and div directly leaves only its own NAND gates in the decision, and their offset falls with their size.

## Attempts

| Attempt | Change | Threshold range | Standard deviation | Samples outside 10 ps |
|---|---|---|---|---|
| As drawn | Latch of two nand2_1 on upq and dnq | -14.8 to +39.5 ps | 14.1 ps | 8 |
| 1 (earlier) | dfrtp_4 state flops, or nand2_4 latch gates on upq and dnq | no reduction in four samples each | | |
| 2 | Latch of two nand2_1 on refd and div | -13.8 to +9.1 ps | 5.9 ps | 1 |
| 3 | Latch of two nand2_4 on refd and div | -4.3 to +5.9 ps | 2.4 ps | 0 |

The thresholds of every sample were:

| Seed | As drawn | Attempt 2 | Attempt 3 |
|---|---|---|---|
| 1 | -11.95 | -13.83 | -1.80 |
| 2 | -10.86 | -2.27 | +0.23 |
| 3 | +17.73 | +7.73 | -1.48 |
| 4 | +39.45 | +5.86 | -2.73 |
| 5 | +5.39 | +5.08 | +5.86 |
| 6 | +2.73 | -0.08 | -0.23 |
| 7 | -14.77 | -3.67 | +0.55 |
| 8 | -2.89 | -4.14 | -4.30 |
| 9 | -13.36 | -3.36 | +2.42 |
| 10 | -2.58 | -2.58 | +2.11 |
| 11 | +11.95 | +2.42 | -1.48 |
| 12 | +5.08 | -3.98 | +2.11 |
| 13 | +3.83 | -0.70 | +1.33 |
| 14 | +3.05 | +5.70 | +0.55 |
| 15 | +18.98 | +9.14 | +0.70 |
| 16 | -0.55 | +4.77 | +1.80 |

In the first cut, sample 4 still read lead low at +39.45 ps, so its threshold lies between 39.45 and 40 ps.

Attempt 3 costs one nand2_4 input on each of refd and div, the same on both. With nominal devices its threshold is -0.13 ps at tt, slow and fast (pfd bench), and it also shortens the on-time, as the record for pfd_on_time_slow shows.

## Result

Attempt 3 is adopted. All 16 samples at tt lie within 10 ps, the widest at +5.9 ps (scratch threshold deck, schematic). The pfd bench itself was then run with the same seeds (`signoff sim signoff/slitx.toml pfd --corner tt --samples 16`, schematic) and gave thresholds from -4.375 to +5.875 ps (standard deviation 2.41 ps), each sample within 0.13 ps of the scratch deck. In the same run ton_max_ps spread from 343.8 to 375.5 ps and reset_delay_ps from 191.4 to 212.8 ps. No row of the sign-off runs the threshold under mismatch yet.
