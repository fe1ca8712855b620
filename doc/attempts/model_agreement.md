# Model agreement after a phase step

The row asks that the model and the transistors agree within 20 % on the response to a phase step. The loop bench applies a 30 ps reference step in its transistor run and runs the model from the same settled state with and without the step; step_error_pct is the largest per-cycle difference as a share of the step. Every figure below is from the schematic netlists and the model on block measurements of the same run.

| Attempt | What changed | Run | step_error_pct (tt / slow / fast) |
|---|---|---|---|
| 1 | Two-run loop bench: settling run with the ring and divider behavioural, then about 42 reference cycles of the whole transistor macro from its final state | `signoff run` on a clean clone (the last CI before this page) | 65.7 / 178 / 30.3 % |
| 2 | The replica's ring-stage copy on its own follower of vctrl, so vring no longer carries the replica's 100 MHz packets | `signoff sim ... loop --corner tt` | 24.2 % (tt only) |
| 3 | Attempt 2 with the ring's plate ties, the injection line's offset pair and the loop's N = 10 block subset | `signoff sim ... loop` at each corner | 23.3 / 25.7 / 17.1 % |
| 4 | No circuit change: the clean-clone CI's transistor run at tt run again from the same deck with tighter step control, truncation tolerance 1 and a 100 ps or a 5 ps step limit, in place of the default tolerance (7) and a 20 ps limit | scratch ngspice runs of the CI deck, with signoff's initialisation, read by the loop bench's own functions against the CI run's model response | 17.3 % (100 ps) and 17.4 % (5 ps) at tt, against 26.1 % in the CI run that wrote the deck |
| 5 | The model moves the fall that the pulse meets by its own measured advance | the convergence study's transistor runs less scratch copies without the step, against the model | 8.9 / 6.4 / 10.9 % on the 2.5 ps block sets |
| 6 | The converged loop bench: every timing run on its confirmed control, the handoff from a settled converter and replica start, and a lock run and a step run side by side, with the step run less the lock run against the model's stepped less unstepped run | `signoff run` on a clean clone with the stock ngspice, with the third duty attempt's converter sizes | 17.8 / 15.3 / 20.1 % in the clean-clone CI |

## What is left

In attempt 2 at tt the transistors follow the model for the first three cycles after the step (-30.3, -21.4, -14.6 ps against -30.0, -19.1, -11.0 ps). The model then returns to within 1 ps by the seventh cycle, while the transistors stop near -6.3 ps and recover only with the loop's own time constant. The injection therefore pulls the transistor ring back to a timing about 6 ps from where it started, which points to a difference in c(θ) near the lock point or in the pump's charge in the cycles after the step, neither of which has been isolated. The row stays in `signoff/pending`.

The loop bench's transistor run has since been shortened to 34 reference cycles, with the step three cycles after the pump starts and the settling run ending at 2.0 us. This changes no circuit, so it is not counted as an attempt. One `signoff sim` run of the loop bench at each corner then gave 26.1 / 20.7 / 22.4 %, with the same hold of 4 to 7 ps after the step.

## Attempt 4: the transistor run's step control

The hold of 4 to 7 ps after the step is mostly numerical. The clean-clone CI's transistor deck at tt, run again with truncation tolerance 1, recovers to within about 1 ps of its start with a 100 ps step limit and to 0.1 ps by the 28th cycle with a 5 ps limit, where the CI run, with the default tolerance and a 20 ps limit, holds near -6.5 ps:

| Cycle after the step | 0 | 2 | 4 | 6 | 8 | 12 | 16 | 20 | 27 |
|---|---|---|---|---|---|---|---|---|---|
| CI run (20 ps, tolerance 7), ps | -25.1 | -12.5 | -6.5 | -5.8 | -6.2 | -6.6 | -7.2 | -6.6 | -6.4 |
| 100 ps, tolerance 1, ps | -26.1 | -13.3 | -6.7 | -4.0 | -3.2 | -2.0 | -0.8 | -1.4 | -1.1 |
| 5 ps, tolerance 1, ps | -26.8 | -14.5 | -8.0 | -5.4 | -4.3 | -3.2 | -2.4 | -1.5 | -0.1 |
| Model, ps | -30.0 | -10.8 | -2.8 | -0.3 | +0.4 | +0.7 | +0.7 | +0.6 | +0.6 |

With either tighter run step_error_pct is 17.3 to 17.4 % at tt, its largest difference five cycles after the step, inside the row's 20 %. The same runs move the other figures of the transistor run: lock_ps 0.99 (CI), 2.45 and 4.23 ps, the mean offset -14.0, -20.5 and -27.1 ps, the drift 7.73, 7.35 and 5.73 ps, the spur -40.9, -40.8 and -42.1 dBc, and power 6.44, 6.43 and 6.43 mW. With the 5 ps limit the lock figure is large because the recovery's tail, with a time constant of about ten reference cycles, lies in the lock window. Over the first 40 ns of the fast corner's deck the CI step control put the ring's edges 24 ps and refd 10 ps late against a 5 ps run, and tolerance 1 put them 6.5 and 1.6 ps late.

The tighter control is not in CI yet. The 5 ps run took 32 minutes of one core at tt against about 14 for the CI run, and the 100 ps run 20, so at the fast corner the loop bench alone would outlast CI's 60 minutes; the block measurements that fit the settling run (the band and c(θ) runs) use the same kind of step control and have not been checked for the same error; and slow and fast have not been run. The row stays unmet in `signoff/pending` with the CI figures, and this attempt records the cause that the next one must act on.

## Attempt 5: the met fall in the model

At slow the model's first cycle after the step read 4.7 ps short of the transistors' (−23.4 against −28.1 ps), where at tt and fast it read 2.7 and 3.3 ps beyond them. The model moved the fall of p1 that the pulse meets by the whole of c(θ), while the block measurement's kick runs show that a pulse ahead of a fall moves that fall far less (see the failure note "Model: the fall that the pulse meets"). The block measurement now reads the met fall's own advance from the same runs, and the model uses it. The transistor response below is the convergence study's transistor run at trtol 1 with 5 ps steps less a scratch copy of its deck without the step (schematic, fast ngspice), and the model runs start from the study's settled state on the study's parameter sets with `met_ps` read again from their kick runs.

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Transistors, slow, ps | −28.1 | −22.5 | −14.9 | −8.7 | −4.6 | −2.3 | −1.0 | −0.2 |
| Model before, CI's block control, ps | −23.4 | −16.8 | −10.5 | −6.4 | −4.0 | −2.2 | −0.9 | −0.2 |
| Model after, CI's block control, ps | −29.7 | −20.3 | −11.6 | −6.0 | −2.9 | −1.2 | −0.3 | +0.2 |
| Model after, block runs at trtol 1 and 2.5 ps, ps | −30.0 | −21.2 | −13.0 | −7.4 | −4.0 | −1.9 | −0.7 | −0.1 |

step_error_pct at slow falls from 19.1 to 10.8 % on CI's block control and from 6.8 to 6.4 % on the 2.5 ps block runs. At tt and fast the model's θ lies above zero at the step and both stay at 8.9 and 10.9 %. The largest difference left on the 2.5 ps set is the first cycle at every corner, where the transistors' divider path is 1.9, 2.8 and 3.3 ps longer with the pulse 30 ps later after the fall (slow, tt, fast), a dependence the model's single p1fall_to_div_ps does not carry. One `signoff sim` of the loop bench at slow with this model, on CI's block and transistor controls (fast ngspice), reads 21.9 %. Its first cycles are −27.7, −22.2 and −16.2 ps in the transistors against −29.8, −20.4 and −11.7 ps in the model, and its largest difference, 6.6 ps at cycle 6 (cycle 0 is the first after the step), comes where that transistor run stops 5 to 7 ps short of its start (attempt 4). The row keeps its CI figures.

## Attempt 6: the converged loop bench

The loop bench now runs every whole-macro run at truncation tolerance 1 with a 5 ps limit, starts
its lock run from a settled converter and replica state, and reads the transistors' response as the
step run less the lock run (doc/failures/loop-handoff-start.md, doc/convergence.rst). The first
cycles after the step at fast, in ps (`signoff sim` on the stock ngspice):

| Corner | Source | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|---|
| fast | transistors | -23.49 | -14.33 | -8.08 | -4.37 | -2.22 |
| fast | model | -29.53 | -16.71 | -8.69 | -4.31 | -1.95 |

The largest difference is the first cycle at every corner, where the transistors' div edge follows
the later pulse by 4 to 7 ps and the model's not at all. The transistors lock with θ some 2 to 9 ps
of skew away from where the settling run put the model's state (`loop_handoff_walk`), and at θ
below zero the settling run's behavioural ring moves the met fall by c(θ) where the model moves it
by its own advance (`settle_met_fall`). The step run less the lock run removes the start of the
run, so what is left is where the model's state lies against the transistors' lock point. With the
converter sizes of attempt 1 the same bench read 21.5 / 14.3 / 21.7 %. The row stays in
`signoff/pending` with its figures from the clean-clone CI.


## On the extracted ring

With the ring drawn and every bench simulating its extraction, the loop bench read 19.21 / 13.17 /
19.72 % at tt / slow / fast (whole `signoff run` of signoff/slitx.toml, extracted ring), so the row
is met and has left `signoff/pending`. No change to the model or the bench made this; the lock
points moved (band 0 at 1.02 V at slow, band 0 at tt, band 2 at fast) and with them c(θ) and the
injection strength. The margin at fast is 0.28 %, so the causes above still stand.
