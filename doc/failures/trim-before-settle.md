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

Not made here, because slitx_ctrl is not part of this work. The SETTLE step needs an end condition that resolves C1's error to about 0.1 mV, for example the lead samples of several windows with the pump on, or a wait of the measured seven R1 C1 before the hold that is sized at the slow corner and N = 5. The cases stay in the bench as listed misses until it passes them.
