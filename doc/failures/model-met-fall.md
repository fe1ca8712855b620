# Model: the fall that the pulse meets

At the slow corner the model's first two cycles after a 30 ps reference step were −23.4 and −16.8 ps, against −28.1 and −22.5 ps in the transistors, so the model followed the transistors within 19.1 % of the step where the tt and fast corners gave 8.9 and 10.9 %. The transistor response is the convergence study's transistor run at trtol 1 with 5 ps steps less a copy of the same deck with the step taken out (schematic, signoff's ngspice initialisation, fast ngspice). The model's is its stepped run less its unstepped run from the study's settled state.

## Cause

The model moved the fall of p1 that the pulse meets by the whole of c(θ), and at most to the pulse. c(θ) is read on the later edges, and in lock the met fall is the one the divider retimes. In the study's unstepped model run at slow the pulse came 6.6 ps ahead of that fall, and c(θ) of 9.4 ps held the fall at the pulse in every cycle, so the skew stayed at −11.6 ps whatever θ did. The step moved the pulse 23.4 ps after the fall, which released the fall by 6.6 ps, and the first cycle read −23.4 ps instead of about −30 ps.

The kick runs of the block measurement show that a pulse ahead of a fall moves it by much less than c(θ): 2.0 ps against 12.2 ps at θ = −20 ps at slow (see Real-number model, Parameter set). At tt and fast the model's unstepped θ was +2.7 and +10.4 ps at the step, so the rule did not enter there.

The PFD's on-time and the pump do not enter the first cycle, because the pump acts only after the comparison that the first cycle reads. On the 2.5 ps block set an on-time of 450 ps in place of 503 ps moved no cycle of the model by more than 0.003 ps. The pump's charge offset and charge gain at the slow lock point's vctrl of 0.9145 V are +7.9 ps and 12.59 µA, against 0.38 ps and 12.12 µA in the parameter set, which measures them at 0.95 V (scratch copies of the block measurement's pump deck with div 30 ps either side of refd). Taken into the model they moved step_error by at most 0.2 %.

The same rule set the model's own lock. At slow and tt the model locks with the pulse ahead of the fall, and the met fall taken as c(θ) put θ at −25.7 and −16.0 ps with a drift of 13.6 and 13.1 ps a cycle.

## Fix

The block measurement reads the met fall's own advance from the c(θ) runs (`injection.met_ps`), and the model moves a fall still to come by that advance and every later fall by c(θ). The parameter sets below are the study's, with `met_ps` read again from their own kick runs.

| Corner | Block runs | step_error, met fall as c(θ) | step_error, met fall measured |
|---|---|---|---|
| slow | CI's control | 19.1 % | 10.8 % |
| slow | trtol 1, 2.5 ps | 6.8 % | 6.4 % |
| tt | either | 8.9 % | 8.9 % |
| fast | either | 10.9 % | 10.9 % |

On the 2.5 ps parameter set the model's settled lock at N = 10 moves to θ = −13.2 ps with a drift of 10.9 ps at slow and to −3.1 ps with 10.3 ps at tt, and stays at +9.8 ps with 9.8 ps at fast.

Two differences remain. The transistors' divider path is longer when the pulse comes later after the fall, by 1.9, 2.8 and 3.3 ps at slow, tt and fast between the unstepped and stepped first cycles, and the model's p1fall_to_div_ps is one figure. That sets the largest difference at every corner on the 2.5 ps set. With CI's block control the band 0 curve reads 0.07 % slow at the lock point (7 ps a cycle of drift), and with that control's paths and c(θ) the model's unstepped θ at the step is −3.5 ps where the 2.5 ps set gives +7.7 ps. The transistors' θ there is +34 ps, so the model recovers from the step on a steeper part of c(θ), which gives the 10.8 % at slow.
