# Trim started before C1 has settled

The logic bench (bench/logic.py, typed parameter sets, slitx_ctrl as committed) fails five cases in which the lock point lies away from vmid or the pump current is halved: N = 5 at the slow and fast corners, N = 10 at slow on band 0, N = 5 with the lock point 50 mV under vmid, and N = 10 with the target midway between bands 0 and 1. The free-running drift of the ring when the extra down charge is requested, which should be near zero, was:

| Case | Lock point from vmid | Drift at the hold (ps a cycle, positive slow) | Result |
|---|---|---|---|
| lock_inj_n5_fast | +1.5 mV | +3.7 | locks, hold error over 3 ps |
| lock_inj_n5_slow | +37 mV | +28.6 | locks, trim read on a ring 33 ps slow |
| r8_slow_n10_band0 | -53 mV | -14.5 | cal_fail at 9.5 us |
| acquire_settle_n5_50mv | -50 mV | -70.9 | cal_fail at 8.1 us |
| end_band_midway | -62 mV (band 0) | -18.8 | cal_fail at 9.5 us |

## Cause

The SETTLE step ends after two windows within one count and a steady or mixed lead. One count of a 64-cycle window is 1.6% of frequency, so the step passes while C1 still carries most of its acquisition error: at R1 C1 of 0.58 to 1.5 us, two 64-cycle windows last 1.3 us. A ring that is fast at the hold walks onto the delaying side of c(theta), and the trim then reads lead from a ring that is not injection-locked. The bench's 3 ps limit on the hold error is half a trim LSB moved through the injection's slope (0.29 x 11 ps).

## Fix

slitx_ctrl now keeps the acquisition values (rsel = 10, icp = 10) through the settle step, because their R1 C1 is the shortest of any N (0.75 us at slow against 1.49 us for N = 5). Acquire ends on the first window within one count. Settle then runs 5 more windows on those values and one window on the programmed N's values, in which the loop takes up the step in the pump's charge offset between the two icp codes. Every window must be within one count, a window that misses starts the run again, and the step fails after 13 windows. Counted from the release of the preset, C1 settles for 5.0 us, or 6.8 R1 C1 at slow. PLL-only mode and the trim override, which never hold the pump, take only the last window.

The end is a fixed run of windows, not a measured condition. Lead holds one value in every window while C1 settles, because the settled skew lies at minus the pump's charge offset and not on the arbiter's threshold, and a count cannot resolve a drift of a few ps a cycle. The lead conditions of the old end were removed.

The logic bench (`python3 bench/logic.py`, typed parameter sets, the model) then passed all 29 cases. The drift at the hold and the lock time from enable were:

| Case | Drift at the hold (ps a cycle) | Drift as the trim starts (ps a cycle) | Lock after enable (us) |
|---|---|---|---|
| lock_inj_n5_fast | +0.13 | +8.80 | 13.98 |
| lock_inj_n5_slow | +0.50 | +6.79 | 14.52 |
| r8_slow_n10_band0 | -0.41 | +7.75 | 14.52 |
| acquire_settle_n5_50mv | +0.06 | +9.17 | 13.98 |
| end_band_midway | -0.54 | +8.20 | 14.52 |

Every other injection-assisted case held within 0.13 ps a cycle. The shortest sequence grew from 12.0 to 14.5 us in injection-assisted mode and shrank from 8.6 to 7.0 us in PLL-only mode.
