# Band runs read a drifting ring

The band runs of the block measurements start the ring on its regulator at one band and control voltage, wait at least 6 ns, and read its frequency over up to 16 cycles. The lock band's two points around each lock point must hold the band tolerance of 0.005 % on halving the step (doc/convergence.rst). The ring in these runs is still drifting by about 0.005 % a nanosecond, so the figure cannot hold that tolerance whatever the step, and the row is open.

## What sets the figure

In a scratch run of the tt deck of band 1 at 0.95 V (schematic), the frequency over 8 cycles falls from 986.42 MHz at 2.6 ns to 985.66 MHz at 16.8 ns. The bench prints a period change of 0.04 % over its 16-cycle window at every control, and the clean-clone CI of 76e310c prints the same kind of change on the extracted ring (band 3 at 0.95 V, tt: +0.046 %). A reading placed a few nanoseconds later gives 985.80 MHz. Moving the window by 1 ns therefore moves the figure by the whole tolerance, while the steps between controls agree within 0.01 MHz. At 2.0 to 2.4 GHz the points still move 0.0054 to 0.0063 % from 2.5 to 1.25 ps. The cause of the drift is not isolated in the records: vring moves by only 0.017 mV over the same window in that CI run.

## Attempts

No change to the band runs' start or window is recorded. The scratch run above and the later reading are readings of one deck, not a change.

A related drift was mended elsewhere. In the ripple and duty benches the off bank plates started at 0 V and sped the ring up by 0.85 % over a microsecond, which the plate ties in slitx_ring and a start at the node voltage removed (doc/failures/ripple-plate-drift.md). The duty bench later preset its ring regulator at its settled gate voltage, which let it read its free run from 26 ns in place of 70 ns (doc/ci_cost.rst). Neither was tried on the band runs.

## Next attempt

Write out the regulator's inner nodes and the ring's supply current in one band run at tt, to find what still moves, and preset it as the duty bench presets its regulator. Then run the band part of `make convergence` again at the three corners. One band run costs seconds, and the band part of the study costs about 3.5 to 6 times the old control's 23 to 36 s a corner with the fast ngspice, so the trial costs well under an hour of CPU.

Attempts recorded: 0 of 3.

## What moves

Scratch runs of the band run deck at 2.5 ps with trtol 1 (extracted ring, with the corner headers and cells of the clean-clone CI of fb15424, which the band runs repeat to every printed digit) wrote the regulator's inner nodes, the ring current, the bias, the off bank plates and the buffer's converter inputs over 120 to 150 ns. Band 3 at 0.95 V at tt ran at 539.79 MHz over 2 to 12 ns and 539.18 MHz after 100 ns. Over the same time vring, the regulator's gate and its lag node moved by less than 0.02 mV and 0.1 mV, the bias did not move, and the off plates settled within 20 ns. The converter inputs xbuf.a1 to a3 moved by about 0.3 V: each starts at its inverter's trip point, jumps by most of its ring node's step from the start level to its mean once the ring swings, and returns through the feedback resistor with a time constant of about 30 ns at tt and fast and 45 ns at slow. The regulator's preset adds a smaller drift of about 15 ns, because it comes from band 7, whose ring current is up to 0.6 % below that of the faster bands at the same vctrl (1.8 % at 1.3 V). The cause is written up in the failure note Band runs read a ring whose converter inputs were still settling.

Starting the ring nodes near their mean in place of presetting the inputs was tried in the same scratch runs and not kept: the start from mid-swing draws a current surge that pulls vring down by 3 mV, and the ring then needs about 40 ns to settle.

## Attempt 1: converter inputs preset from the seed band, timing runs read from 20 ns

The seed band's run (band 7, no preset, 40 ns settle) now also returns a preset of the three converter inputs: the trip point (its operating point of xbuf.a1) less 0.87 of the step of each ring node from its start level (0, vctrl, 0) to its mean (0.49 of vring). Every other band run starts from it with the regulator's preset. The runs that feed edge timing (the lock band's points around each lock point) read from 20 ns in place of 6 ns, after the regulator has taken up the band's own current, and the others still read from 6 ns. The c(theta), path and free-running injection runs keep the regulator preset alone.

The band part of the convergence study was run as scratch runs of `blocks.band_run` through the study's own step control (`convergence.apply_control`, trtol 1 with 2.5 and 1.25 ps), with band 7's seed runs at the bench's control, at each corner on the headers and cells of the clean-clone CI of fb15424 (extracted ring, stock ngspice). The points are the lock bands' timing points of that CI and band 0 at 1.3 V, the highest frequency of the core's window. "Before" is the band run as it stands (6 ns, regulator preset alone), "after" the change. The drift is the change of the figure for each nanosecond that the reading window moves, read from the same runs two cycles later.

| Corner | Point | Before: figure at 2.5 ps (MHz), drift (% a ns), halving (%) | After: figure at 2.5 ps (MHz), drift (% a ns), halving (%) | After against before (%) |
|---|---|---|---|---|
| tt | band 0, 0.85 V | 765.0338, -0.0027, +0.0006 | 764.3539, -0.0001, +0.0004 | -0.089 |
| tt | band 0, 0.95 V | 1069.6380, -0.0011, +0.0005 | 1069.4235, +0.0001, +0.0010 | -0.020 |
| tt | band 3, 0.85 V | 379.1566, -0.0059, +0.0003 | 378.8293, -0.0002, -0.0005 | -0.086 |
| tt | band 3, 0.95 V | 539.5004, period change +0.046 %, -0.0001 | 539.1851, period change +0.0006 %, -0.0010 | -0.058 |
| tt | band 0, 1.3 V | 2124.5551, -0.0048, +0.0057 | 2125.3731, -0.0002, +0.0054 | +0.039 |
| slow | band 0, 0.95 V | 838.0621, -0.0014, -0.0000 | 837.7688, -0.0001, +0.0006 | -0.035 |
| slow | band 0, 1.05 V | 1073.4430, -0.0031, +0.0006 | 1073.4072, -0.0002, +0.0011 | -0.003 |
| slow | band 2, 0.95 V | 481.6946, -0.0030, -0.0009 | 481.3080, -0.0001, +0.0003 | -0.080 |
| slow | band 2, 1.05 V | 626.3309, period change +0.027 %, -0.0011 | 625.9024, period change +0.0014 %, +0.0011 | -0.068 |
| slow | band 0, 1.3 V | 1647.8958, -0.0078, +0.0035 | 1647.8717, -0.0009, +0.0034 | -0.002 |
| fast | band 2, 0.95 V | 900.7269, -0.0023, +0.0008 | 900.3040, -0.0000, +0.0008 | -0.047 |
| fast | band 2, 1.05 V | 1171.1077, period change +0.0071 %, +0.0015 | 1170.6851, period change -0.0005 %, +0.0015 | -0.036 |
| fast | band 6, 0.85 V | 362.6017, -0.0019, +0.0004 | 362.5340, -0.0001, -0.0004 | -0.019 |
| fast | band 6, 0.95 V | 515.3320, period change +0.027 %, +0.0006 | 515.2182, period change +0.0005 %, -0.0007 | -0.022 |
| fast | band 0, 1.3 V | 2821.4079, -0.0019, +0.0106 | 2823.2444, -0.0000, +0.0095 | +0.065 |

Where a run is too short to read a later window, the table gives the period change over the 16-cycle window that the bench prints (second half against first). The tt runs at 1.25 ps ran in a second pass with the same seed runs.

The drift fell from 0.0011 to 0.0078 % a nanosecond to at most 0.0009 % a nanosecond, and the period change over the window from +0.007 to +0.056 % to -0.0007 to +0.0046 %. The band figures of the timing points moved by -0.089 to -0.003 %, toward the values that 100 to 150 ns runs settle at (band 3 at 0.95 V at tt: 539.185 against about 539.183 MHz; band 0 at 1.05 V at slow: 1073.407 against about 1073.41 MHz; band 2 at 1.05 V at fast: 1170.685 against about 1170.70 MHz). Halving from 2.5 to 1.25 ps moves every lock band point by at most 0.0015 % after the change. Band 0 at 1.3 V moves by +0.0054 % at tt (2.13 GHz) and +0.0095 % at fast (2.82 GHz) on halving, as before the change (+0.0057 and +0.0106 %), with no drift left in its window, so that miss is the step's own error at the highest frequencies and not a drift. It belongs to the band points that only choose a band or give a window edge (block_runs_timestep).

The cost is the later reading of the four timing runs of each corner: 26 to 44 s in place of 14 to 33 s for each tt run here (scratch runs on a loaded host), about one CPU minute more for the model and loop benches' block measurements on the stock ngspice. The other band runs keep their length.

The change is kept. With it the model bench at tt (`SLITX_WORKERS=1 signoff sim signoff/slitx.toml model --corner tt`, extracted ring) printed against the clean-clone CI of fb15424: preset_vctrl_v 0.926834 against 0.926728 V, bw_n10_mhz 5.459 against 5.449, peaking_n10_db 0.4422 against 0.4427, model_drift_ps 12.533 against 12.525, align_theta_ps -15.20 against -15.18, inj_k 0.21836 against 0.21838, jitter_gain_db 2.143 against 2.147, the 1000 MHz row's lock point 0.9272 against 0.9271 V, and lock_time_n5_us, lock_time_n10_us, preset_band, preset_trim and hold_error_mv unchanged; cpu_min 19.4 (22.8 in that CI, on another load). The model and loop benches see the lock bands' points move by up to 0.09 % and so the lock point by about 0.1 mV. The model bench was not run at slow and fast, and the loop bench was not run.

Best figure: drift in the reading window at most 0.0009 % a nanosecond, lock band points within 0.0015 % on halving from 2.5 to 1.25 ps at tt, slow and fast (scratch band study on the extracted ring). The row is met.

Attempts recorded: 1 of 3.
