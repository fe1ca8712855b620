# CPU of the model bench

The model bench measures the parameter set of its corner on the block netlists, runs the real-number model around slitx_ctrl at N = 5 and 10, and at tt runs the noise budget. Its budget is 10 CPU minutes a corner on the stock ngspice. In the clean-clone CI of 76e310c (extracted ring, stock ngspice) it printed cpu_min 22.3 / 19.0 / 20.6 at tt / slow / fast, so the row is unmet by a factor of about two.

## What sets the figure

The block measurements take 18.9 / 18.9 / 20.5 of those CPU minutes, and the model and the noise budget the rest (0.84 CPU minutes for the noise edges at tt). The bench's own log in that run splits the block measurements as follows, in CPU minutes.

| Part | tt | slow | fast |
|---|---|---|---|
| Bands, pump, PFD and filter | 5.8 | 6.3 | 7.1 |
| Paths, regulator and free-running rings | 3.4 | 3.4 | 3.8 |
| c(theta) kick and replica runs (32 runs) | 9.7 | 9.2 | 9.6 |

Every timing run has to stay on the control that the convergence study confirmed (doc/convergence.rst), so the runs cannot be made cheaper by a looser step. The c(theta) runs at trtol 1 with 2.5 ps cost 2.75 to 3.54 times the old control's, and halving the step moves the 1000 MHz row by 0.056 to 0.109 ps against a tolerance of k x 1 ps (0.14 to 0.22 ps on the extracted ring).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | 500 MHz c(theta) row from 9 of its 21 points | `signoff sim` of the model bench at tt, extracted ring, the landed tree and the change side by side on one host | 19.0 against 22.7 CPU minutes; every printed figure the same to six digits but preset_vctrl_v (1 uV) and model_drift_ps (0.001 ps); the lock times at N = 5 unchanged | yes (commit cf3ecea) |

The attempt is recorded in doc/ci_cost.rst under "c(theta) kick runs". A loop bench at N = 5 (doc/loop_n5.rst) still measures that row whole.

## Not counted

Three other cuts of the kick runs are in the same section of doc/ci_cost.rst. They were weighed on the figures of one run, not made and run:

- every second point of the 1000 MHz lock region, which moves c(theta) by up to 0.54 ps at -80 ps,
- the 1000 MHz row without four points near the ends of the period, which moves c(theta) by 3.7 and 15 ps there,
- three edges read after each kick in place of five, which moves c(theta) by -0.07 and -0.15 ps.

Commit 1d905ec thinned the band and c(theta) runs and made the loop bench measure only its N = 10 blocks. The pending list then moved from block measurements of 13.6 / 11.1 / 20.0 CPU minutes to a model bench of 19.9 / 13.3 / 19.1, but the two figures measure different spans and the circuits changed between them, so the saving was not isolated. The cut of the faults phase, which ran the model bench three more times under the pump fault, saves CI's time but not this bench's (doc/failures/ci-slow-host.md). The drawn ring's CI read 32.7 / 29.3 / 31.7 CPU minutes on a slower host, so the spread between hosts is larger than any of these levers.

## Next attempt

The kick runs are already short. Each puts its one reference edge 4 ns after the start and stops after the seven ring edges that it reads, and the 1000 MHz row's 21 points cannot be thinned within k x 1 ps. The cheapest lever left in the records is to read three edges after each kick in place of five, which takes about a fifth off the kick runs, about 2 CPU minutes a corner. It was weighed only at tt, where it moved c(theta) by up to -0.15 ps. It must be run at every corner and checked against k x 1 ps, which costs one model bench at each corner, about 65 CPU minutes on the stock ngspice. Even taken, it leaves the bench near 20 CPU minutes, so the budget of 10 cannot be reached without a cheaper set of block measurements than the records describe.

Attempts recorded: 1 of 3.
