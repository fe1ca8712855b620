# Two-run loop: transistor run starts away from the macro's own lock

The loop bench's transistor run starts the whole macro from the settling run's final state (vctrl, C1, theta, skew) and measures lock over the last 20 of about 42 reference cycles.

## What was seen

In the loop bench at tt, slow and fast (schematic, `signoff sim signoff/slitx.toml loop`), the settling run's behavioural ring ended on the advancing side of c(theta), with a drift of +4.1, +2.0 and +5.3 ps a cycle and a skew of -0.9, -3.3 and +7.9 ps. In the transistor runs the macro's injection delayed the ring instead (corrections of -15.8, -11.5 and -4.5 ps a cycle), div settled 60, 133 and 20 ps early of refd, and the offset was still walking after the step. lock_ps was 4.61, 4.09 and 8.52 ps, so lock is missed at fast, and step_error_pct was 65.7, 178 and 30.3 %.

## Cause

Not established. The behavioural ring's timing against the pulse (theta from the band curve and c(theta) of the parameter set, the macro's own divider delay, the divider driver's delay taken out) does not place the macro's ring where its injection and pump balance, so the transistor run starts tens of picoseconds from its own lock and 42 cycles are too few to settle.

## Fix

Two causes were found and mended. The switched-off bank plates floated, so the macro's ring ran up to 0.13 % away from the band curves read early in the block measurements (doc/failures/ring-plate-float.md), and the replica's ring-stage copy put a 100 MHz ripple on vring (doc/failures/replica-supply-packets.md). With the plate ties and the copy on its own follower, the transistor run's corrections have the settling run's sign at every corner (+7.8 to +8.4 ps a cycle at tt and +8.0 to +9.4 ps at fast, `signoff sim` of the loop bench), and lock_ps is 1.28 ps at tt and 1.66 ps at fast. After the 30 ps step the transistors still hold about 6 ps from their start at tt while the model returns within 1 ps, which keeps the model agreement row open.
