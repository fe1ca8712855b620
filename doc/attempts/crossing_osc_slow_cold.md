# Oscillator bench at slow and cold

The osc bench must print the range and band overlap figures at the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high): the lowest frequency over all bands at vctrl = 0.6 V at most 500 MHz, the highest at 1.3 V at least 1000 MHz, and every adjacent pair of bands overlapping by at least 5 %. You run it with `signoff sim signoff/slitx.toml osc --corner slow --at temp=-40` and SLITX_WORKERS=2. That configuration simulates the extracted ring with the schematics of slitx_bias, slitx_ldo and slitx_buf, and every figure below comes from that mix.

## Why it stopped

The bench reads each band and control voltage from 12 whole cycles of divclk after the first third of its run, checked against p1 within 1 %. It sized the first run from a tt guess for band 0 at 0.6 V of 130 MHz and doubled it three times. At slow_cold band 0 at 0.6 V runs at about 6 MHz, so the last run (2.49 us) held too few cycles and the bench stopped with no figure.

## Attempt 1: run length from the ring's own period

After a run with too few cycles, the bench now reads the mean period of the falls of p1 through the middle of its swing after 30 ns, and sizes the next run as it sizes the first one, from 30 ns and 32 of those periods, or doubles the run if that is longer or p1 showed fewer than two falls. It makes up to five runs. The time step stays that of the guess, and a run that the guess sized well is unchanged, so the figures at tt, slow and fast do not move. No run of the clean-clone CI of 76e310c needed a second run at those corners, and `signoff sim signoff/slitx.toml osc --corner tt` after the change printed the same figures as that CI (fmin_mhz 29.32, fmax_mhz 2128.02, overlaps 1433.1 to 2004.4 %, 2.59 CPU minutes). slow and fast were not run again. A wave that never crosses its level now counts as too few cycles, where it raised an error before. The tests of bench/osc.py cover the period with a known answer, too few falls, a garbled wave and the run lengths.

The bench then read band 0 at 0.6 V at 5.74 MHz (a 5.59 us run), but it stopped at band 1 at 0.6 V with "divclk gives 13.62 MHz but p1 gives 4.54 MHz" (3.9 CPU minutes). The waveforms of the run show why. p1 swings from 0 to 0.62 V with flat parts of 60 ns and more at each rail, and the level converter of slitx_buf switches divclk three times in each ring cycle, during those flat parts. The converter's input is AC coupled and its first inverter is biased through a 1.2 MOhm feedback resistor (about 100 ns at tt), so during a flat part longer than that its input drifts back to the trip point. Bands 2 and 3 at 0.6 V gave the same ratio in the same run (divclk 10.79 and 8.98 MHz against p1 3.60 and 2.99 MHz). The bench is right to stop, because the divider would count the same extra edges.

A scratch run of the bench's own sweep at the two upper control voltages, with the header and netlists of that run and signoff's init, gave 179.0 to 728.4 MHz at 0.95 V and 510.8 to 1889.9 MHz at 1.3 V over the eight bands, so the highest frequency there is 1889.9 MHz. These are not bench figures. They lie below the 2585 MHz of an earlier scratch run at band 0 and 1.3 V, whose ring netlist is not recorded. An extracted ring runs at 0.45 to 0.8 of its schematic, which would cover the difference, but this was not checked.

## How the converter fails on a slow ring

Scratch runs of the osc bench's own deck (bench/osc.py `deck`, with the slow header of the clean-clone CI of fb15424 at -40 C, its netlists with the extracted ring, and signoff's init) show the converter's nodes for band 1 at 0.6 V. p1 rises over about 20 ns and falls over about 70 ns, and sits at each rail for 60 ns or more. On a rail, I1's output b saturates and the 1.2 MOhm feedback resistor pulls the coupling node a back to I1's trip point (about 0.8 V there). When a reaches it, b leaves the rail, overshoots and rings (b went from 0.65 to 1.16 V while p1 stayed at 0.60 V), and each swing through I2's trip point is a divclk edge. Once I1 works as a linear amplifier its feedback resistor looks like RF / (1 + A) at a, so the converter passes only a few nanoseconds of any edge. A slow edge of p1 then moves a by 0.10 to 0.15 V, not the 0.4 V of a fast one.

So the state has to be held after the self-biased stage, or by a path that knows the ring's level. Every converter below was built as a netlist copy of slitx_buf with all three converters changed alike, and the schematic was not changed. Each was run through the osc bench's deck for band 1 (4.5 MHz) and band 7 (1.8 MHz, the slowest) at 0.6 V at slow and cold, and through scratch copies of the buf bench deck with signoff's headers and init at tt, slow, fast and slow and cold (schematic ring, buffer and divider). The copies hold the bench's deck with only the corner header and the buffer's netlist replaced. At slow and cold the bench's own tuning step fails for every converter including the drawn one (the ring stays at 0.95 V, about 490 MHz, and the bench prints "a measure failed"), so those figures are read at 0.95 V.

| Drawn converter, buf bench deck | tt | slow | fast | slow and cold |
|---|---|---|---|---|
| vring_v | 1.033 | 1.165 | 0.918 | 0.95 (not tuned) |
| duty_pct | 50.25 | 51.06 | 49.27 | 49.49 |
| duty_divclk_pct | 52.53 | 53.52 | 51.51 | 50.92 |
| delay_ps | 314.2 | 350.2 | 280.7 | 481.7 |
| cin_ff | 10.17 | 11.15 | 9.20 | 11.38 |
| power_uw | 1246 | 1354 | 1153 | 639 |

The slow and cold column is from `signoff sim signoff/slitx.toml buf --corner slow --at temp=-40`, the others from the scratch copies.

## Attempt 2: hysteresis after the first stage

I2 was replaced by a six-transistor Schmitt trigger, with stack devices of 3.36/0.15 um (NMOS) and 10.08/0.15 um (PMOS) and feedback devices of 2.0/0.15 um, so that b's ringing about I1's trip point lies inside its window (0.58 to 1.14 V at slow and cold). The feedback stays around I1 alone, because hysteresis inside that loop would make a relaxation oscillator with the resistor.

On the osc bench's deck at slow and cold the converter gave one divclk edge a ring cycle: 4.498 MHz on divclk and on p1 for band 1, 1.785 MHz on both for band 7. Narrower windows failed. Feedback devices of 0.42 and 1.0 um (windows of 0.70 to 0.93 and 0.64 to 1.05 V) held band 1, but band 7 gave divclk at 3.57 MHz against 1.79 MHz on p1.

At speed the trigger costs far too much, because b already has slow edges and now drives two stacked gates:

| Schmitt I2, buf bench deck | tt | slow | fast | slow and cold |
|---|---|---|---|---|
| duty_pct | 47.77 | 49.56 | 46.46 | 45.70 |
| duty_divclk_pct | 50.05 | 52.03 | 48.69 | 47.15 |
| delay_ps | 488.7 | 437.1 | 493.8 | 847 |
| cin_ff | 9.73 | 10.69 | 8.83 | 11.04 |
| power_uw | 1873 | 1948 | 1827 | 1013 |

The delay grows by 87 to 213 ps and the power by half, so the change was not kept. The window does not hold every band either. The osc bench itself, run with this netlist in place of the schematic's (`signoff sim signoff/slitx.toml osc --corner slow --at temp=-40`, 4.3 CPU minutes), read band 0 at 0.6 V at 5.7 MHz, band 1 at 4.5 MHz and band 3 at 3.0 MHz, and stopped at band 2 at 0.6 V with divclk at 7.22 MHz against 3.61 MHz on p1.

## Attempt 3: a resistor that holds the level

A second resistor, eight 300 um legs of res_high_po_0p35 (about 2.4 MOhm), was added from c, which has the polarity of a, back to a. On a rail it pulls a away from the trip point, so b settles about 0.35 V to the correct side of I2's trip point and the state holds. This is positive feedback at DC and weakens the duty feedback around I1 to a third. Six legs were not tried, and twelve legs did not hold band 1 (divclk 9.90 MHz against 4.63 MHz on p1).

On the osc bench's deck at slow and cold eight legs gave 4.719 MHz on divclk and on p1 for band 1 and 1.805 MHz on both for band 7. At speed the duty moved:

| Hold resistor, buf bench deck | tt | slow | fast | slow and cold |
|---|---|---|---|---|
| duty_pct | 44.63 | 57.58 | 53.84 | 57.13 |
| duty_divclk_pct | 46.84 | 60.04 | 56.05 | 58.55 |
| delay_ps | 365.4 | 352.0 | 277.9 | 463 |
| cin_ff | 13.65 | 15.52 | 12.13 | 16.14 |
| power_uw | 1294 | 1414 | 1196 | 660 |

With the resistor, a's mean no longer follows b's mean alone, so the duty of b must move to keep a at I1's trip point, by about three times the distance between that trip point and the average of b and c. The nominal duty at out then lies 3.8 to 7.6 % from 50 % (and on opposite sides at tt and slow), before mismatch, against a 46 to 54 % row, so the change was not kept.

With this netlist in place of the schematic's, the osc bench itself (`signoff sim signoff/slitx.toml osc --corner slow --at temp=-40`, SLITX_WORKERS=1, 9.22 CPU minutes, extracted ring with the schematics of slitx_bias, slitx_ldo and slitx_buf) finished at slow and cold and met the three rows there:

| Figure | Value | Row |
|---|---|---|
| fmin_mhz (band 7 at 0.6 V) | 1.81 | at most 500 |
| fmax_mhz (band 0 at 1.3 V) | 1845.03 | at least 1000 |
| overlap_pct, lowest of 7 | 21966.27 | at least 5 |

Band 0 at 0.6 V read 6.2 MHz and band 7 at 0.95 V 177.5 MHz. The ring itself therefore covers the range at this crossing, and the converter is what keeps the rows from being printed.

## Attempt 4: hysteresis in the first stage

I1 was replaced by a six-transistor Schmitt trigger (stack devices 0.84/0.15 and 2.6/0.15 um, feedback devices 0.42/6 um), and the feedback resistor was fed from a separate small inverter of the same ratio (0.42/1.3 um), so that the trigger's output does not close the loop. At a the ringing is divided by I1's gain, so a window of about 0.2 V is enough.

With the small inverter working as an amplifier (its input on a), a settled at 0.81 to 0.84 V on a rail with a window of 0.71 to 0.93 V. Band 1 gave one edge a cycle, but a's lowest point on a falling edge was 0.711 V, at the window's edge. A narrower window (feedback devices 0.42/15 um, 0.715 to 0.844 V) held band 1 and lost every edge of band 7, where a moved only between 0.778 and 0.922 V. With the small inverter diode-connected, so that it sets a fixed bias at its trip point and the resistor no longer sees any gain, a swung 0.62 to 1.09 V and both bands gave one edge a cycle (5.288 MHz on divclk against 5.284 MHz on p1 for band 1, 1.821 MHz on both for band 7). The ring ran 16 % faster on band 1, because a no longer holds the ring node through the coupling capacitor on a slow edge.

At speed both failed at tt. The trigger, at the width of I1, does not swing b fully at 1.0 GHz into I2's gate (b swung 0.03 to 0.94 V with the amplifier bias, and divclk never switched), and with the fixed bias duty_pct was 20.75 %, duty_divclk_pct 23.39 % and delay_ps 507.4, with power_off_uw 51.2 from the bias inverters. slow, fast and slow and cold were not run. A wider trigger would load a and the ring more, and was not tried.

## Attempt 5: the hold resistor with I1's trip point moved

Because the hold resistor moves the duty with the distance between I1's trip point and the average of b and c, I1's PMOS was resized with the eight-leg resistor in place, in the same scratch copies of the buf bench deck:

| I1 PMOS (um) | duty_pct tt | duty_divclk_pct tt | delay_ps tt | cin_ff tt | duty_pct slow |
|---|---|---|---|---|---|
| 2.0 | 41.91 | 44.10 | 393.0 | 13.19 | not run |
| 2.6 (attempt 3) | 44.63 | 46.84 | 365.4 | 13.65 | 57.58 |
| 3.4 | 47.01 | 49.23 | 342.1 | 14.22 | not run |
| 4.2 | 48.60 | 50.87 | 327.2 | 14.76 | 61.16 |

At 4.2 um the duty at tt came within 1.4 % of 50 %, but at slow it moved further out, to 61.16 % (duty_divclk_pct 63.63 %, delay_ps 318.1, cin_ff 16.66). The resistor amplifies the corner spread of I1's trip point, so no single size holds the duty at every corner, and the change was not kept. fast and slow and cold were not run for these sizes, nor the osc bench.

## Result

The bench fix of attempt 1 is adopted. No converter change is adopted. Every converter that held its level over the slow ring's flat parts moved the delay, the duty or the power at 1.0 GHz by far more than the loop and duty rows allow: the Schmitt I2 by 87 to 213 ps of delay, the hold resistor by up to 7.6 % of duty as drawn and up to 11.2 % with I1 resized, the first-stage trigger by failing at speed. The row is still unmet for the drawn converter, whose best figure is still the bench's band 0 reading of 5.74 MHz at 0.6 V with the range and overlap rows not printed. With the hold resistor of attempt 3 the bench met all three rows at this crossing (1.81 MHz, 1845.03 MHz, overlaps of 21966 % or more), which shows that a converter that holds its level without moving the duty would close the row. Such a converter has to leave the duty feedback around I1 as it is at speed, which neither a fixed resistor nor a trigger did here. Moving I1's trip point (attempt 5) brought tt to 48.6 % but took slow to 61.2 %, so a hold path that does not act on the duty at speed is still needed.

Attempts recorded: 5 of 3.
