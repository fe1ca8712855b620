# Model bench stops on a planted pump fault at fast

In the clean-clone CI of the drawn ring, the planted pump fault (the pump's reference diode at 2 units in place of 4, so Icp nearly doubles) was not caught: its model bench at fast exited with "no lock at N = 10" before it printed any figure, so signoff saw no value for bandwidth_n5 there, although tt and slow read 14.0 and 14.1 MHz against the 8 MHz limit.

## Cause

With the extracted ring the fast corner locks on band 2 at 0.986 V with a gain of 2704 MHz/V. Under the doubled pump the model's sequencer ended the N = 10 run in cal_fail at fast. The model bench began with the settled state at N = 10, which the loop bench needs, and that run raised on no lock, so the bench stopped before its lock, bandwidth and peaking runs. A lock failure at one N hid every other figure of the bench.

## Fix

The settled state at N = 10 is required only by the loop bench (and the convergence and spur-drift studies that share it). In the model bench a model that does not lock there is logged, the presets it would give are left out, and the bench goes on. Its N = 10 lock row then reads as not measured, which fails, and the figures of the other rows are printed. The model's settling run raises its no-lock exception for both an unlocked end and a lock lost during settling. On the patched copy the model bench at fast then printed bw_n5_mhz = 13.21 MHz (missed) and left lock_time_n10_us out (`signoff sim` of the model bench at fast on a copy with the fault's patch, extracted ring). tests/test_pll.py holds both paths.
