# Met fall in the settling run

When the injection pulse comes before the fall of p1 that it meets (theta below zero), the kick runs show that it moves that fall by its own advance, far less than c(theta): 2.0 against 12.2 ps at theta -20 ps at slow. The model moves the met fall by that advance (`injection.met_ps`) and every later fall by c(theta). The settling run's behavioural ring still moves the met fall by c(theta). Above zero the two rules agree, because the met fall has already passed.

The row records that the settling run's theta lay above zero at every corner on the schematic (+5.4 / +8.6 / +3.6 ps at slow / tt / fast, `make convergence`), so the difference did not enter there. On the extracted ring that no longer holds. In the clean-clone CI of 76e310c (loop bench, stock ngspice) the settling run printed its end at theta -32.6 / -33.1 / -20.6 ps at tt / slow / fast, and the model at N = 10 settled at -14.1 / -6.1 / +0.4 ps. The settling run therefore now works where its rule and the model's differ, and its end state feeds the lock run's start (`loop_handoff_walk`). The row is open.

## What sets the figure

At theta -20 ps at slow the settling run's ring moves the met fall by 12.2 ps where the kick runs give 2.0 ps. The records do not separate how much of the handoff's disagreement on the extracted ring (a settling drift of 12.8 / 7.5 / 10.0 ps against the lock runs' 11.4 / 9.2 / 7.4 ps) comes from this rule.

The attempts below found that the two rules did not agree above zero either. The behavioural divider read the ring's phase at its own edge, about 410 ps after the fall it retimes, so a pulse between that fall and div also moved div by c(θ). They also found that each pulse's advance was not c(θ) at the run's time steps. Both are described in doc/failures/loop-settle-met-fall.md.

## Attempts

Every run below is a scratch run from the block measurements of the clean-clone CI of fb15424 (its parameter set, model state, divider and driver runs, corner header and netlists, so the extracted ring), with signoff's ngspice initialisation on the stock ngspice. Only the settling run and the runs after it were simulated again. The figures before the change are those of that CI run.

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The divider's phase leaves out c(θ) less the met fall's own advance (`injection.met_ps`, at most to the pulse, none above θ = 0) until div is high, and θ is read against the free-running falls; the advance stays c(θ) times the clipped ddt() of the window | settling run at tt | θ −39.0 to −27.8 ps, drift 14.68 to 5.85 ps, skew −5.1 to −3.0 ps, settle_pct 0.23 to 3.09 % (at 1.75 us); each pulse advanced the ring 5.8 ps where c(θ) is 15.2 ps | no |
| 2 | Attempt 1, with the window held high from its rise until the pulse has fallen and its slope taken as a capacitor's current, not clipped | settling, lock and step runs at each corner | see the table below; per pulse the ring advances by c(θ) within 0.01 ps and the divider's share by c(θ) less the met advance within 0.01 ps at tt and slow | yes |

Attempt 1 showed that the clipped ddt() does not sum to c(θ) at the settling run's time steps, and that this had also set the run's figures before the change (13.6 ps at θ = −39 ps, where c(θ) is 17.5 ps, in the CI run at tt). Both faults are described in doc/failures/loop-settle-met-fall.md.

Attempt 2, settling run:

| Corner | θ before / after (ps) | Drift before / after (ps) | Skew before / after (ps) | settle_pct before / after (%) |
|---|---|---|---|---|
| tt | −39.0 / −28.6 | 14.68 / 15.12 | −5.1 / −4.7 | 0.23 / 0.82 |
| slow | −30.5 / −31.1 | 7.12 / 9.90 | +15.4 / +20.2 | 0.09 / 0.24 |
| fast | −24.0 / −13.9 | 10.77 / 13.21 | +9.1 / +8.4 | 1.74 / 2.55 |

Attempt 2, lock and step runs started from it:

| Corner | lock_ps before / after (ps) | offset_walk_ps before / after (ps) | Lock-run drift before / after (ps) | spur_dbc before / after (dBc) | step_error_pct before / after (%) |
|---|---|---|---|---|---|
| tt | 1.08 / 1.22 | −1.07 / −1.22 | 12.31 / 12.50 | −36.95 / −36.83 | 17.72 / 17.29 |
| slow | 0.23 / 0.60 | +0.24 / −0.58 | 9.18 / 10.43 | −40.73 / −39.77 | 13.07 / 11.89 |
| fast | 0.75 / 0.03 | +0.75 / +0.03 | 7.95 / 8.78 | −36.52 / −36.14 | 18.44 / 17.23 |

Power moved by under 0.01 mW (6.55 mW at tt). Every figure stays inside its limit (lock_ps 5 ps, spur_dbc −35 dBc, step_error_pct 20 %). The walk at tt stays past the 1 ps that the handoff allows, as before.

The settling run's drift is now c(θ) at its settled θ at every corner, as the model's is. At slow it lies 0.5 ps from the lock run's drift, against 2.1 ps before. At tt the gap stays at 2.6 ps (2.4 ps before) and at fast it grows to 4.4 ps (2.8 ps before). The settled θ at tt and fast moved toward the model's lock point (−15.2 and −0.8 ps nominal), and the rest of the gap lies in the paths that the settling run measures for itself (ref to refd 866.1 ps against 846.0 ps in the parameter set at tt) and in the handoff, which `loop_handoff_walk` covers.

## Result

The settling run's ring moves the met fall by its own measured advance and every later fall by c(θ), as the model does, and each pulse's advance now sums to c(θ). The row is met in the scratch runs at every corner: at tt, for example, the settling run ends at θ = −28.6 ps with a drift of 15.12 ps, settle_pct 0.82 %, and the lock run from it reads offset_walk_ps −1.22 ps. These figures come from scratch runs, and the loop bench itself has not been run with the change.

Attempts recorded: 2 of 3.
