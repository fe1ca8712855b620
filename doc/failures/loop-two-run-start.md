# Two-run loop: transistor run starts away from the macro's own lock

The loop bench's transistor run starts the whole macro from the settling run's final state (vctrl, C1, theta, skew) and measures lock over the last 20 of about 42 reference cycles.

## What was seen

In the loop bench at tt, slow and fast (schematic, `signoff sim signoff/slitx.toml loop`), the settling run's behavioural ring ended on the advancing side of c(theta), with a drift of +4.1, +2.0 and +5.3 ps a cycle and a skew of -0.9, -3.3 and +7.9 ps. In the transistor runs the macro's injection delayed the ring instead (corrections of -15.8, -11.5 and -4.5 ps a cycle), div settled 60, 133 and 20 ps early of refd, and the offset was still walking after the step. lock_ps was 4.61, 4.09 and 8.52 ps, so lock is missed at fast, and step_error_pct was 65.7, 178 and 30.3 %.

## Cause

Not established. The behavioural ring's timing against the pulse (theta from the band curve and c(theta) of the parameter set, the macro's own divider delay, the divider driver's delay taken out) does not place the macro's ring where its injection and pump balance, so the transistor run starts tens of picoseconds from its own lock and 42 cycles are too few to settle.

## Fix

Open. The theta of the macro in lock must be measured against the settling run's before the two runs can agree. Until then the lock row (missed at fast), ref_spur and model_agreement stand in signoff/pending.
