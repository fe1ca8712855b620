# Duty bench not yet locked at slow on the extracted ring

On the extracted ring every duty sample at slow stopped with "the ring is not injection-locked: 10 cycles differ from a reference period by up to 5.3 ps" (signoff sim of the duty bench, fast ngspice). tt and fast locked within 2.5 ps.

## Cause

At slow the 1.0 GHz lock point moved to band 0 at 1.02 V. Band 0 carries no bank capacitance and the ring swings to a higher vring, so one pulse removes only about 14 % of the timing error there (inj_k 0.142 in the model bench at slow), against about 20 % at tt and fast. Five reference cycles after injection starts, the ring was still pulling in when the window opened.

## Fix

The locked run waits 12 reference cycles before its window (bench/duty.py, LOCK_CYCLES). The samples at slow then locked within 1.6 to 3.4 ps, under the bench's 5 ps, and each sample's run grew by about 70 ns.
