# Step control of the settling run

The settling run of the loop bench runs at truncation tolerance 1 with a 1 ns largest step. Like every run that feeds an edge timing, it must use a control that halving does not move, here by no more than 1 ps of theta and skew, k x 1 ps of drift and 17 to 20 uV of vctrl at every corner (doc/convergence.rst). No limit of 1, 0.5 or 0.25 ns meets that at every corner (`make convergence`, schematic, fast ngspice), so the row is open.

| Corner | Halving | theta (ps) | skew (ps) | drift (ps) | vctrl (uV) |
|---|---|---|---|---|---|
| tt | 1 to 0.5 ns | +2.10 | -1.75 | -0.312 | +14.9 |
| slow | 0.5 to 0.25 ns | -0.63 | +0.34 | -0.281 | +31.9 |
| fast | 1 to 0.5 ns | -0.84 | +0.65 | -0.099 | +38.1 |

## What sets the figure

With trtol 1 the error control sets the steps and the limit seldom binds, so the three limits cost the same (0.86 to 1.09 times the 1 ns run) and give different step sequences. The runs have not settled (settle_pct 0.04 to 16 %, `loop_settle`), and a small difference in the steps grows along the loop's slow mode, whose time constant is about 1.3 us, into a different end state. The changes on halving therefore do not shrink as the limit falls: at slow the first halving moves the drift by 0.003 ps and the second by 0.28 ps. The control cannot be judged until the run settles.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | trtol 1 with a 1 ns limit in place of the default tolerance with a fixed 10, 25, 50 or 100 ps limit | 0.3 us scratch runs at tt (typed tt parameter set, band 1, trim 5) | refd 836.1 ps after ref with 10 ps, 852.0 ps with 25 ps, and up to 15 ps either way from cycle to cycle with 50 and 100 ps; with trtol 1 refd within 3 ps and theta within 2 ps of the 10 ps run at about half its cost | yes |
| 2 | Looser controls for cost: the default tolerance (7), a 25 to 50 ps limit, device bypass | runs over the first 300 ns at tt against a run with 10 ps steps | refd and the pulse 13 to 33 ps late, against 2.4 and 5.2 ps at trtol 1; bypass doubled theta's cycle-to-cycle noise | no |
| 3 | Limits of 0.5 and 0.25 ns | `make convergence` at each corner | the table above; no limit confirmed at every corner | no |

Attempt 1 is recorded in doc/failures/loop-settle-time-step.md, attempt 2 in doc/failures/ci-wall-time.md and attempt 3 in doc/convergence.rst (commit b4d2955).

## Not counted

After the offset pair the slow deck failed with "Timestep too small" at a phase wrap. Scratch copies with the gear method, a 0.2 ns limit, trtol 2 and 3 and wider divider edges failed at the same pulse, and only trtol 7 ran through (doc/failures/loop-settle-theta-wrap.md). That was a failure of the run, mended by wrapping the phase once, and no figure of this row was read from those copies.

## What is left

The study names the next control to try once the run settles: a tighter truncation tolerance, not a lower limit. It waits for `loop_settle`.

Attempts recorded: 3 of 3.
