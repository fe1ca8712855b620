# Oscillator bench at slow and cold

The osc bench must print the range and band overlap figures at the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high): the lowest frequency over all bands at vctrl = 0.6 V at most 500 MHz, the highest at 1.3 V at least 1000 MHz, and every adjacent pair of bands overlapping by at least 5 %. You run it with `signoff sim signoff/slitx.toml osc --corner slow --at temp=-40` and SLITX_WORKERS=2. That configuration simulates the extracted ring with the schematics of slitx_bias, slitx_ldo and slitx_buf, and every figure below comes from that mix.

## Why it stopped

The bench reads each band and control voltage from 12 whole cycles of divclk after the first third of its run, checked against p1 within 1 %. It sized the first run from a tt guess for band 0 at 0.6 V of 130 MHz and doubled it three times. At slow_cold band 0 at 0.6 V runs at about 6 MHz, so the last run (2.49 us) held too few cycles and the bench stopped with no figure.

## Attempt 1: run length from the ring's own period

After a run with too few cycles, the bench now reads the mean period of the falls of p1 through the middle of its swing after 30 ns, and sizes the next run as it sizes the first one, from 30 ns and 32 of those periods, or doubles the run if that is longer or p1 showed fewer than two falls. It makes up to five runs. The time step stays that of the guess, and a run that the guess sized well is unchanged, so the figures at tt, slow and fast do not move. No run of the clean-clone CI of 76e310c needed a second run at those corners, and `signoff sim signoff/slitx.toml osc --corner tt` after the change printed the same figures as that CI (fmin_mhz 29.32, fmax_mhz 2128.02, overlaps 1433.1 to 2004.4 %, 2.59 CPU minutes). slow and fast were not run again. A wave that never crosses its level now counts as too few cycles, where it raised an error before. The tests of bench/osc.py cover the period with a known answer, too few falls, a garbled wave and the run lengths.

The bench then read band 0 at 0.6 V at 5.74 MHz (a 5.59 us run), but it stopped at band 1 at 0.6 V with "divclk gives 13.62 MHz but p1 gives 4.54 MHz" (3.9 CPU minutes). The waveforms of the run show why. p1 swings from 0 to 0.62 V with flat parts of 60 ns and more at each rail, and the level converter of slitx_buf switches divclk three times in each ring cycle, during those flat parts. The converter's input is AC coupled and its first inverter is biased through a 1.2 MOhm feedback resistor (about 100 ns at tt), so during a flat part longer than that its input drifts back to the trip point. Bands 2 and 3 at 0.6 V gave the same ratio in the same run (divclk 10.79 and 8.98 MHz against p1 3.60 and 2.99 MHz). The bench is right to stop, because the divider would count the same extra edges.

A scratch run of the bench's own sweep at the two upper control voltages, with the header and netlists of that run and signoff's init, gave 179.0 to 728.4 MHz at 0.95 V and 510.8 to 1889.9 MHz at 1.3 V over the eight bands, so the highest frequency there is 1889.9 MHz. These are not bench figures. They lie below the 2585 MHz of an earlier scratch run at band 0 and 1.3 V, whose ring netlist is not recorded. An extracted ring runs at 0.45 to 0.8 of its schematic, which would cover the difference, but this was not checked.

## Result

The bench fix is adopted. The row is still unmet: the range and overlap figures are not printed at slow_cold, now because the converter of slitx_buf gives extra divclk edges on a ring under about 5 MHz. No change to the converter was tried here, because slitx_buf is outside this work, so this record holds one attempt, not three. A converter whose input holds its level over the slowest ring's flat parts (a longer coupling time constant, or hysteresis in its first stage) would need the buf, duty and inj benches again, because the copy in slitx_inj must follow it.
