# CPU and wall time of the loop bench

The loop bench measures its N = 10 blocks, settles the model, makes the converter, divider and injection-locked starts, runs the 2.0 us settling run and then the 35-cycle lock run and the step run side by side. Its budget is 30 minutes a corner. In the clean-clone CI of 76e310c (extracted ring, stock ngspice) it printed 44.4 / 42.6 / 46.4 CPU minutes at tt / slow / fast and took 27.7 / 26.5 / 26.9 minutes of wall time, so the wall time fits and the CPU does not.

## What sets the figure

The bench is one chain of runs, each waiting for the one before. The README's cost table gives its parts in that run, in minutes of wall time.

| Part | tt | slow | fast |
|---|---|---|---|
| Block measurements (CPU minutes) | 5.7 (12.1) | 5.7 (11.8) | 4.0 (12.5) |
| Converter start and long free-running start | 4.8 | 4.5 | 4.2 |
| Settling run, 2.0 us | 5.0 | 5.2 | 6.4 |
| Lock run, 35 cycles (step run beside it) | 11.4 (7.3) | 10.4 (7.4) | 11.6 (7.3) |

The lock and step runs are whole-macro runs at truncation tolerance 1 with a 5 ps limit, the control that the convergence study confirmed (doc/convergence.rst). A looser control moved lock_ps by 2.1 to 3.4 ps and the offset by 12.5 to 13.2 ps there, and the converged control costs 1.9 to 2.9 times the old one on the transistor run. The settling run needs its 2.0 us because C1 still charges with a time constant of about 1.3 us (`loop_settle`). The loop bench met its budget once, at 16.9 / 15.6 / 20.9 CPU minutes in a CI on a faster host with the old control (doc/failures/ci-wall-time.md), so the host alone moves the figure by about 2.5 times.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The converter start cut from 30 to 9 ns, the settling run from 2.4 to 2.0 us, and the transistor run from 42 to 34 reference cycles | clean-clone CI | the fast corner's bench from 52.6 to 47.5 minutes of wall time; 45.9 / 42.8 / 57.8 CPU minutes | yes (commit 64ccaa6) |
| 2 | The free-running start that places the transistor run made from the settling run's state 0.25 us before its end, while that run finishes | clean-clone CI | 2.3 minutes off the fast corner's serial chain; spec phase 44.3 against 47.5 minutes; 41.4 / 39.5 / 53.9 CPU minutes | yes (commit 5febe98) |
| 3 | A looser step control on the settling run: the default truncation tolerance (7), or a 25 to 50 ps limit, or device bypass | settling runs over the first 300 ns at tt, against a run with 10 ps steps | refd and the pulse 13 to 33 ps late, against 2.4 and 5.2 ps at the bench's control; bypass doubled theta's cycle-to-cycle noise | no |

All three are recorded in doc/failures/ci-wall-time.md, which also gives the timeline that located the chain. Attempts 1 and 2 were made for CI's wall time and shortened the chain. The CPU figures after them come from CI runs on a loaded machine, where every bench took 20 to 35 % more CPU than alone, so they do not isolate the CPU saved.

## Not counted

Two more cuts of the chain were weighed on measured runs and not made (doc/ci_cost.rst): the settling run taking the block measurements' divider delay, so that the long free-running start runs beside it (about a minute, with theta and the skew moved by the difference, not measured at slow and fast), and a 32-cycle lock run read from the same run (8 % shorter, walk -0.885 against -0.825 ps). Commit 1d905ec made the loop bench measure only its N = 10 blocks and thinned the band and c(theta) runs, but the pending list's figures around it (44 / 42 / 59 and then 42.2 / 37.8 / 54.2 CPU minutes) span circuit changes too, so the saving was not isolated. Moving to the converged control (commit f118daa) raised the cost, to 54.5 / 52.3 / 55.5 CPU minutes in its clean-clone CI.

Attempts recorded: 3 of 3.
