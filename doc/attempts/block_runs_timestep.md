# Step control of the block runs

The block measurements give the model and the settling run their band curves, c(theta) rows and path delays, and each run kind must use a step control that halving does not move beyond its tolerance at every corner (doc/convergence.rst): 0.005 % for a band frequency, k x 1 ps for c(theta) at 1000 MHz and 1 ps for each path delay and for the sum that enters theta. The controls now in the benches are these.

| Run kind | Control | Halving moves it by |
|---|---|---|
| c(theta), 1000 MHz row | trtol 1, 2.5 ps | 0.056 to 0.109 ps (k x 1 ps is 0.245 to 0.276 ps) |
| Paths | trtol 1, 5 ps | 0.12 to 0.90 ps in the sum in theta |
| The lock band's two points around each lock point | trtol 1, 2.5 ps | 0.0010 to 0.0018 % |
| c(theta), 500 MHz row | trtol 1, 2.5 ps | not run at half the step |
| Band points that only choose a band | a 48th of the period, default tolerance | 0.07 to 0.14 % from this control to 5 ps |

The row is open for the last two lines. All figures come from `make convergence` at tt, slow and fast (schematic, fast ngspice).

## What sets the figure

The 500 MHz row serves only the model's lock at N = 5, and the study ran the loop bench's own block measurements, which measure N = 10 alone, so the row was never part of it. The band points that only choose a band are kept at the old control for cost (band runs at 2.5 ps cost 3.6 to 5.8 times the old control's), and at 2.0 to 2.4 GHz even the finest pair of controls moves them by 0.0054 to 0.0063 %, because the band runs read a ring that is still drifting (`band_run_settling`).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | Band, c(theta) and path runs at trtol 1 with 5, 2.5 and 1.25 ps, against the bench's default tolerance with a 20 ps limit or a 48th of the period | `make convergence` at each corner (commit b4d2955) | c(theta) from the old control to 5 ps +2.37 to +4.76 ps, 2.5 to 1.25 ps +0.056 to +0.109 ps; paths confirmed at 5 ps; the lock band's points confirmed at 2.5 ps; every band point moved 0.0054 to 0.0063 % from 2.5 to 1.25 ps at the highest frequencies | yes, for the three confirmed kinds (commit f118daa) |

## Not counted

The move of the benches to the confirmed controls (commit f118daa) took the study's result and was not run again at half the step. The model bench's 500 MHz row on 9 points (doc/ci_cost.rst) is a cut in cost on the same control.

## Next attempt

Add the 500 MHz row to the study's c(theta) runs at 2.5 and 1.25 ps at every corner. By the study's cost table a c(theta) row at 1.25 ps costs about 5 to 7 times its old control, a few CPU minutes a corner with the fast ngspice. The band points that only choose a band can be judged only once the band runs read a settled ring.

Attempts recorded: 1 of 3.
