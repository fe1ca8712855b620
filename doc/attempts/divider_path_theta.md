# Divider path against the pulse timing

The model takes one delay from the fall of p1 to div (p1fall_to_div_ps). In the transistors that delay grows when the pulse comes later after the fall: by 1.9 / 2.8 / 3.3 ps at slow / tt / fast between the unstepped and stepped first cycles of a 30 ps reference step, with the pulse +34 / +22 / +15 ps after the fall against +64 / +52 / +45 ps. These figures come from the convergence study's transistor runs at trtol 1 with 5 ps steps less scratch copies of their decks without the step (schematic). On the schematic this difference set the model's largest per-cycle step difference at every corner. The model agreement row now reads 19.72 % at fast against its 20 % (loop bench, clean-clone CI of 76e310c, extracted ring), where the split has not been read again. The row is open.

## What sets the figure

The c(theta) kick runs point to the cause. A pulse that comes after the half-swing fall of p1 still moves p1's tail: at slow, read at 20 % of vring, the met fall moves 3.7 / 0.3 / -0.5 ps for theta +20 / +40 / +60 ps, against -0.2 / 0.0 / 0.0 ps at half swing. The divider's converter need not trip at half swing, so a pulse that moves the tail can still move div, while the model's met fall is read at half swing (`injection.met_ps`) and cannot carry it.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | div's own edge read in the kick runs, with divclk saved | scratch reruns of the kick runs | at slow divclk never reaches half of vdd, and at tt its rise comes 2.5 ns after the fall, because the level converters have not settled in the 12 ns run | no |

The attempt is recorded in the pending row itself (commit b4d7fbe). It shows that the kick runs as they stand cannot give the divider's edge.

## Not counted

The model's met fall taken from its own measured advance in place of c(theta) (doc/failures/model-met-fall.md, commit 3231019) lowered step_error_pct at slow from 19.1 to 10.8 % on CI's block control and from 6.8 to 6.4 % on the 2.5 ps set, and named this difference as what is left. It acts on the ring's fall, not on the divider's delay. The reading at 20 % of vring is a reading of the existing kick runs, not a change.

## Next attempt

Read the met fall's advance where the divider's converter trips, in kick runs whose converter nodes are preset from the loop bench's free-running start, so that divclk answers within the run. Each corner then needs the 21 kick runs of the 1000 MHz row with a few nanoseconds more settling, about 10 CPU minutes on the stock ngspice (the kick runs take about 9.5 CPU minutes a corner in the model bench of that CI, both rows together), and the model's step response compared at every corner through `signoff sim` of the loop bench, about 45 CPU minutes a corner.

Attempts recorded: 1 of 3.
