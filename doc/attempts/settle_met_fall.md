# Met fall in the settling run

When the injection pulse comes before the fall of p1 that it meets (theta below zero), the kick runs show that it moves that fall by its own advance, far less than c(theta): 2.0 against 12.2 ps at theta -20 ps at slow. The model moves the met fall by that advance (`injection.met_ps`) and every later fall by c(theta). The settling run's behavioural ring still moves the met fall by c(theta). Above zero the two rules agree, because the met fall has already passed.

The row records that the settling run's theta lay above zero at every corner on the schematic (+5.4 / +8.6 / +3.6 ps at slow / tt / fast, `make convergence`), so the difference did not enter there. On the extracted ring that no longer holds. In the clean-clone CI of 76e310c (loop bench, stock ngspice) the settling run printed its end at theta -32.6 / -33.1 / -20.6 ps at tt / slow / fast, and the model at N = 10 settled at -14.1 / -6.1 / +0.4 ps. The settling run therefore now works where its rule and the model's differ, and its end state feeds the lock run's start (`loop_handoff_walk`). The row is open.

## What sets the figure

At theta -20 ps at slow the settling run's ring moves the met fall by 12.2 ps where the kick runs give 2.0 ps. The records do not separate how much of the handoff's disagreement on the extracted ring (a settling drift of 12.8 / 7.5 / 10.0 ps against the lock runs' 11.4 / 9.2 / 7.4 ps) comes from this rule.

## Attempts

No change to the settling run's behavioural ring is recorded. The same rule was changed in the model (doc/failures/model-met-fall.md, commit 3231019), where it lowered step_error_pct at slow from 19.1 to 10.8 % on CI's block control and moved the model's settled lock at N = 10 to theta -13.2 ps at slow and -3.1 ps at tt on the 2.5 ps parameter set. That change was made in the model, not in the run that this row concerns, so it is not counted here.

## Next attempt

Give the settling run's behavioural ring the met fall's measured advance, as the model has it, and run the loop bench at every corner. That costs one loop bench a corner, about 45 CPU minutes on the stock ngspice (133 for three), and is judged by settle_pct, offset_walk_ps and the drift against the lock run's.

Attempts recorded: 0 of 3.
