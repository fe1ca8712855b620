# Handoff from the settling run to the lock run

The lock run of the loop bench starts the whole transistor macro from the settling run's final state and reads lock over its last 20 of 35 reference cycles. A handoff made in lock must move the offset by under 1 ps over those 20 cycles. In the clean-clone CI of 76e310c (loop bench, extracted ring, stock ngspice) offset_walk_ps read -0.83 / +0.02 / +0.85 ps at tt / slow / fast, inside 1 ps but close to it at tt and fast. The transistors lock at a drift of 11.4 / 9.2 / 7.4 ps a cycle against the settling run's 12.8 / 7.5 / 10.0 ps, so the handoff still disagrees by 1.4 to 2.6 ps a cycle.

## What sets the figure

A walk over the window means that the lock run did not start at the transistors' own lock point. The settling run's ring and divider are behavioural, fitted to the block measurements, so any error of the fit in c(theta), the band curve or the divider's delay places the state off the macro's lock. The regulators are preset from states taken under the settling run's behavioural ring load, and the first 12 or so cycles of the lock run hold that start. At tt the correction still falls steadily over the window, from +11.47 to +11.24 ps (CI of 76e310c), so the run has not reached a steady state when it is read.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | Off bank plates tied to their own nodes in slitx_ring, and the replica's ring-stage copy on its own follower of vctrl (vrep) | `signoff sim` of the loop bench, schematic | corrections of the transistor run from -15.8 / -11.5 / -4.5 ps a cycle (wrong sign) to +7.8 to +8.4 ps at tt and +8.0 to +9.4 ps at fast; lock_ps 4.61 / 8.52 ps to 1.28 / 1.66 ps at tt / fast | yes |
| 2 | The transistor run placed from the second free-running start, made at the presets, in place of a start at the settled state | `signoff sim` of the loop bench at slow | the ring 0.27 MHz further from the band curve, the offset creeping by up to 0.25 ps a cycle, lock_ps 5.01 ps | no |
| 3 | Five parts of the start made periodic: converter nodes preset from a 120 ns free-running start, the injected fall's divider delay from an injection-locked start, the replica converter and regulator preset from the settling run, the first reference edge placed where the divider can answer it, and the handoff frequency from a quiet start | loop bench at tt before the change, `signoff sim` of the loop bench at each corner after it (schematic) | lock_ps from 9.99 ps with a 6 ps walk to 0.40 / 0.51 / 0.37 ps; offset_walk_ps -0.40 / +0.53 / +0.38 ps (the same in the clean-clone CI of the converged loop bench); ref to refd moves 0.7 ps over the lock run | yes |

Attempt 1 is recorded in doc/failures/loop-two-run-start.md (commits 4964d80 and 93657e6). It came before the offset walk was printed, so it gives lock_ps and the sign of the corrections only.

Attempt 2 is recorded in doc/failures/ci-wall-time.md. It was made to shorten the serial chain and was dropped for its handoff error.

Attempt 3 is recorded in doc/failures/loop-handoff-start.md (commit 94a6365), which gives each part's size (23, 18, 7.5 and 10 to 15 ps, and 1.3 ps a cycle). Its lock_ps figures after the change are those of the lock run with the third duty attempt's converter sizes (doc/attempts/duty.md). On the extracted ring the same bench reads the walk given at the top.

## Not counted

Reading the same lock run over 32, 30 and 25 cycles (doc/ci_cost.rst) gives walks of -0.885, -0.976 and -2.193 ps at tt. That is a reading of one run, and the window is not to be shortened to hide a walk. The N = 5 runs of doc/loop_n5.rst (walks of +0.77 / -0.30 / +0.37 ps) are the same bench at the other end of the range, not a change.

The regulators' start under the behavioural ring load, the last part that the records name, has not been changed.

Attempts recorded: 3 of 3.

## Later result

The settling run's met-fall rule (doc/failures/loop-settle-met-fall.md) and the replica supply's diode load and input RC were made for other rows. With both in place the clean-clone CI of 60bbe0b (loop bench, extracted ring) read offset walks of -0.04 / +0.06 / -0.08 ps at tt / slow / fast, inside 1 ps at every corner, and lock_ps of 0.04 / 0.05 / 0.08 ps. Scratch runs with the met-fall rule alone had read -1.22 / -0.58 / +0.03 ps, so the replica supply's changes moved tt the rest of the way. The row is met in that CI and leaves the pending list. The walk has wandered between runs before, so the loop bench's offset_walk_ps is still the figure to watch.
