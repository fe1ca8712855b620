# Model agreement after a phase step

The row asks that the model and the transistors agree within 20 % on the response to a phase step. The loop bench applies a 30 ps reference step in its transistor run and runs the model from the same settled state with and without the step; step_error_pct is the largest per-cycle difference as a share of the step. Every figure below is from the schematic netlists and the model on block measurements of the same run.

| Attempt | What changed | Run | step_error_pct (tt / slow / fast) |
|---|---|---|---|
| 1 | Two-run loop bench: settling run with the ring and divider behavioural, then about 42 reference cycles of the whole transistor macro from its final state | `signoff run` on a clean clone (the last CI before this page) | 65.7 / 178 / 30.3 % |
| 2 | The replica's ring-stage copy on its own follower of vctrl, so vring no longer carries the replica's 100 MHz packets | `signoff sim ... loop --corner tt` | 24.2 % (tt only) |
| 3 | Attempt 2 with the ring's plate ties, the injection line's offset pair and the loop's N = 10 block subset | `signoff sim ... loop` at each corner | 23.3 / 25.7 / 17.1 % |

## What is left

In attempt 2 at tt the transistors follow the model for the first three cycles after the step (-30.3, -21.4, -14.6 ps against -30.0, -19.1, -11.0 ps). The model then returns to within 1 ps by the seventh cycle, while the transistors stop near -6.3 ps and recover only with the loop's own time constant. The injection therefore pulls the transistor ring back to a timing about 6 ps from where it started, which points to a difference in c(θ) near the lock point or in the pump's charge in the cycles after the step, neither of which has been isolated. The row stays in `signoff/pending`.

The loop bench's transistor run has since been shortened to 34 reference cycles, with the step three cycles after the pump starts and the settling run ending at 2.0 us. This changes no circuit, so it is not counted as an attempt. One `signoff sim` run of the loop bench at each corner then gave 26.1 / 20.7 / 22.4 %, with the same hold of 4 to 7 ps after the step.
