# Transistor run held a false offset after the phase step

The loop bench's transistor run held the divider-to-reference offset 4 to 7 ps short of its start for 20 and more cycles after a 30 ps reference step, at every corner, while the model returned within 1 ps in seven cycles. The model_agreement row missed by this hold, and three attempts on the circuit and the bench's start did not move it (doc/attempts/model_agreement.md).

## Cause

The step control of the transistor run. The run uses the default truncation tolerance (7) with a 20 ps step limit, and over the first 40 ns of the fast corner's deck that put the ring's edges 24 ps and refd 10 ps late against the same deck with 5 ps steps and tolerance 1. Run again from the clean-clone CI's deck at tt with tolerance 1, the transistors return to their start after the step: to within about 1 ps with a 100 ps limit, and to 0.1 ps by the 28th cycle with a 5 ps limit, with a time constant of about ten reference cycles. step_error_pct is then 17.3 to 17.4 % at tt. The settling run already used tolerance 1 for the same reason; over 300 ns at tt it puts refd 2.4 ps and the pulse 5.2 ps late against a run with 10 ps steps.

## Fix

The convergence study (`make convergence`, doc/convergence.rst) confirmed truncation tolerance 1
with a 5 ps limit for the whole-macro runs, 2.5 ps for the c(θ) runs and the lock band's points
around the lock point, and 5 ps for the path runs, and the loop and model benches now run on those
controls. On them the lock run first showed that it did not start in lock, which the failure note on
the lock run's start records.
