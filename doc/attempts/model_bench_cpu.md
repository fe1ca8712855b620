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
| 2 | replica and kick runs of each c(theta) row restarted 50 ps before the row's first reference edge, from every node voltage of the free-running run at that moment | the clean-clone CI decks of fb15424 run with and without the restart at tt, slow and fast (extracted ring), the model on that CI's parameter sets with the rows replaced, and `signoff sim` of the model bench at tt beside the unchanged tree | 21.5 against 22.9 CPU minutes at tt, the replica and kick runs 8.9 against 10.5; 22 to 23 % fewer time steps in those runs at every corner; c(theta) by at most 0.084 ps against k x 1 ps of 0.143 to 0.219 ps; every row the same but jitter (3.0274 against 3.0266 ps) and jitter_gain (2.1443 against 2.1467 dB) | yes |
| 3 | 500 MHz c(theta) row (its free-running, replica and kick runs) at a 5 ps step in place of 2.5 ps | the clean-clone CI decks of fb15424 at tt with the step changed (extracted ring), and the model on that CI's parameter set with the row replaced | the row's time steps halved (46 055 against 91 897); c(theta) by +0.173 ps at -440 ps and +0.166 ps at -230 ps against the row's k x 1 ps of 0.146 ps; model figures the same but model_drift_ps (+0.0002 ps) | no |

The attempt is recorded in doc/ci_cost.rst under "c(theta) kick runs". A loop bench at N = 5 (doc/loop_n5.rst) still measures that row whole.

## Not counted

Three other cuts of the kick runs are in the same section of doc/ci_cost.rst. They were weighed on the figures of one run, not made and run:

- every second point of the 1000 MHz lock region, which moves c(theta) by up to 0.54 ps at -80 ps,
- the 1000 MHz row without four points near the ends of the period, which moves c(theta) by 3.7 and 15 ps there,
- three edges read after each kick in place of five, which moves c(theta) by -0.07 and -0.15 ps.

Commit 1d905ec thinned the band and c(theta) runs and made the loop bench measure only its N = 10 blocks. The pending list then moved from block measurements of 13.6 / 11.1 / 20.0 CPU minutes to a model bench of 19.9 / 13.3 / 19.1, but the two figures measure different spans and the circuits changed between them, so the saving was not isolated. The cut of the faults phase, which ran the model bench three more times under the pump fault, saves CI's time but not this bench's (doc/failures/ci-slow-host.md). The drawn ring's CI read 32.7 / 29.3 / 31.7 CPU minutes on a slower host, so the spread between hosts is larger than any of these levers.

## Next attempt

The kick runs are already short. Each puts its one reference edge 4 ns after the start and stops after the seven ring edges that it reads, and the 1000 MHz row's 21 points cannot be thinned within k x 1 ps. The cheapest lever left in the records is to read three edges after each kick in place of five, which takes about a fifth off the kick runs, about 2 CPU minutes a corner. It was weighed only at tt, where it moved c(theta) by up to -0.15 ps. It must be run at every corner and checked against k x 1 ps, which costs one model bench at each corner, about 65 CPU minutes on the stock ngspice. Even taken, it leaves the bench near 20 CPU minutes, so the budget of 10 cannot be reached without a cheaper set of block measurements than the records describe.

## Attempts 2 and 3

The next attempt above, three edges read in place of five, was not taken up: it was already known to move c(theta) by up to -0.15 ps at tt, against a tolerance of 0.14 to 0.22 ps. Attempts 2 and 3 instead shorten the runs without changing what is read.

In attempt 2 every replica and kick run of a row starts where it first differs from the row's free-running run. A copy of the free-running run stops 50 ps before the row's first reference edge and writes every node voltage there, and each replica and kick run takes those voltages as its `.ic` card and the free-running run's edges before that moment. The kick runs at 1000 MHz then simulate about 8.7 ns in place of 12.1 ns, and those at 500 MHz about 16.4 ns in place of 20.2 ns. The restart moves the ring's phase by 0.03 to 0.11 ps, the same in every run of the row, and the replica run subtracts it. The change of each row, against the k x 1 ps of the CI's own rows, is in doc/ci_cost.rst under "c(θ) kick runs": at most +0.084 ps at tt (1000 MHz, -340 ps, against 0.219 ps), +0.023 ps at slow (against 0.143 ps) and +0.026 ps at fast (against 0.214 ps), and at most 0.011 ps on the 500 MHz rows. The replica and kick runs take 22 to 23 % fewer time steps at every corner, the copies that stop at the restart included. Every lock time, bandwidth and peaking of the model stayed the same at each corner, and model_drift_ps moved by -0.024 ps at most. Run side by side with the unchanged tree (`SLITX_WORKERS=1 signoff sim signoff/slitx.toml model --corner tt`, extracted ring, one host), the bench took 21.5 against 22.9 CPU minutes, and its replica and kick runs 8.9 against 10.5. Each run keeps a fixed cost for its deck and operating point, so the CPU fell by less than the time steps.

Attempt 3 gave the 500 MHz row a 5 ps step, which halves its time steps. The row serves only the model's lock from enable at N = 5, and the model's figures did not move beyond +0.0002 ps of model_drift_ps at tt. c(theta) moved by up to +0.173 ps, more than the row's own k x 1 ps (0.146 ps at tt), so the step is kept at 2.5 ps and slow and fast were not run.

## Where the row stands

The bench now holds attempt 2. On this host it takes 21.5 CPU minutes at tt against its budget of 10, so the row stays unmet. The bench with the change was also run alone at slow and fast (`SLITX_WORKERS=2 signoff sim`, extracted ring), with no unchanged bench beside it. Every lock, bandwidth and peaking row was met, and every figure came out as the model on the CI's parameter sets with the rows replaced had given (inj_k 0.14243 and 0.21341, model_drift_ps 6.634 and 10.237 ps). It printed cpu_min 15.0 and 15.8 on a host less loaded than before, so these two figures measure the host as much as the change. The jitter rows are read at tt alone, and `signoff sim` at slow and fast lists them as not measured and exits 1, as the CI's slow and fast logs of fb15424 print no jitter either. The block measurements before the kick runs (bands, pump, PFD, filter, paths, regulator and free-running rings) took 8.8 to 8.9 CPU minutes at tt on their own, and the model with the noise budget about 3.8, so even with no kick runs at all the bench would not meet 10 CPU minutes. Meeting the budget needs a cheaper set of block measurements, or a budget set for the runs that the bench has to make.

Attempts recorded: 3 of 3.
