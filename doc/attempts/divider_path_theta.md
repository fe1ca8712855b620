# Divider path against the pulse timing

The model takes one delay from the fall of p1 to div (p1fall_to_div_ps). In the transistors that delay grows when the pulse comes later after the fall: by 1.9 / 2.8 / 3.3 ps at slow / tt / fast between the unstepped and stepped first cycles of a 30 ps reference step, with the pulse +34 / +22 / +15 ps after the fall against +64 / +52 / +45 ps. These figures come from the convergence study's transistor runs at trtol 1 with 5 ps steps less scratch copies of their decks without the step (schematic). On the schematic this difference set the model's largest per-cycle step difference at every corner. The model agreement row now reads 19.72 % at fast against its 20 % (loop bench, clean-clone CI of 76e310c, extracted ring), where the split has not been read again. The row is open.

## What sets the figure

The c(theta) kick runs point to the cause. A pulse that comes after the half-swing fall of p1 still moves p1's tail: at slow, read at 20 % of vring, the met fall moves 3.7 / 0.3 / -0.5 ps for theta +20 / +40 / +60 ps, against -0.2 / 0.0 / 0.0 ps at half swing. The divider's converter need not trip at half swing, so a pulse that moves the tail can still move div, while the model's met fall is read at half swing (`injection.met_ps`) and cannot carry it.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | div's own edge read in the kick runs, with divclk saved | scratch reruns of the kick runs | at slow divclk never reaches half of vdd, and at tt its rise comes 2.5 ns after the fall, because the level converters have not settled in the 12 ns run | no |
| 2 | I1 of the converter twice as wide (1.68/0.15 and 5.2/0.15 um) | scratch kick runs and buf bench deck at tt, schematic | pull-in by a pulse 25 ps after the fall 2.41 against 3.21 ps, but delay_ps 263 against 314 and cin_ff 13.25 against 10.17 | no |
| 3 | I1's trip point raised, PMOS 3.6/0.15 um in place of 2.6/0.15 um | the same runs | pull-in 3.08 against 3.21 ps, duty_pct 52.16 against 50.25 | no |

The attempt is recorded in the pending row itself (commit b4d7fbe). It shows that the kick runs as they stand cannot give the divider's edge.

## Not counted

The model's met fall taken from its own measured advance in place of c(theta) (doc/failures/model-met-fall.md, commit 3231019) lowered step_error_pct at slow from 19.1 to 10.8 % on CI's block control and from 6.8 to 6.4 % on the 2.5 ps set, and named this difference as what is left. It acts on the ring's fall, not on the divider's delay. The reading at 20 % of vring is a reading of the existing kick runs, not a change.

## Where the converter answers

Scratch copies of the buf bench deck (tt, schematic, signoff's header and init, the drawn converter) with the converter's nodes written out show where the converter answers a fall of p1. a passes the middle of its swing when p1 is near half of vring, but I1 is small for the gate of I2 that it drives, so b takes about 200 ps to swing from 10 to 90 %. b crosses half of vdd about 125 ps after p1's half-swing crossing, when p1 is down to 2.2 % of vring on a fall (86.6 % on a rise). Over that time the drive of I1 follows a, and a follows p1's tail, so a pulse that steepens the tail after the half-swing crossing still moves div. The "trip point" in the table below is p1's level, as a share of vring, when b crosses half of vdd.

## Kick runs of the divider path

To measure the figure on one converter at a time, a scratch deck runs the schematic ring on band 1 at a fixed vring of 1.033 V (the buf bench's tuned supply at tt) with slitx_buf and slitx_div at N = 10 as in the buf bench, and drives the ring's inj input through a kit buf_4 from a 100 ps pulse. It finds the fall of p1 through half of vring nearest 40 ns (30 ns for attempts 2 and 3) in a run without a pulse, then places one pulse at a given time after that fall and reads the same fall and the next rise of divclk. The timing of a pulse is its inj gate's crossing of half of vdd. The half-swing fall moved by at most 0.16 ps in every run, so the figures below are the change in the delay from that fall to divclk. The runs use a 1 ps step, trap and signoff's init, and were not converged by halving the step.

| Converter (tt, schematic) | Pulse after the fall (ps) | Delay change (ps) | Trip point, fall / rise (% of vring) |
|---|---|---|---|
| As drawn | +25.1 / +55.0 / +74.9 | -3.21 / -0.80 / -0.14 | 2.2 / 86.6 |
| Attempt 2, I1 twice as wide | +25.3 / +65.2 | -2.41 / +0.02 | 6.5 / 79.2 |
| Attempt 3, I1's PMOS 3.6 um | +25.1 / +65.0 | -3.08 / -0.26 | 3.4 / 86.4 |

Between a pulse 25 and 65 ps after the fall the delay of the drawn converter moves by about 2.7 ps (the +65 ps figure read between +55 and +75 ps), close to the 2.8 ps of the convergence study at tt. The kick deck therefore shows the row's effect without the whole core.

## Attempt 2: a faster first stage

Doubling I1 with its ratio kept lets b swing sooner after a crosses the trip point, so less of p1's tail counts. The pull-in by an early pulse fell by a quarter, to 2.41 ps, and the spread between +25 and +65 ps to 2.4 ps. The converter's figures in the buf bench deck at tt moved far more than the row can gain:

| Figure (tt) | As drawn | I1 twice as wide |
|---|---|---|
| delay_ps | 314.2 | 263.0 |
| duty_pct | 50.25 | 49.53 |
| duty_divclk_pct | 52.53 | 51.86 |
| cin_ff | 10.17 | 13.25 |
| power_uw | 1246 | 1273 |

The larger I1 loads each ring node with 3 fF more, which would move the ring's bands and the loop's lock points, and the change was not kept. slow and fast were not run.

## Attempt 3: a higher trip point

A wider PMOS in I1 (3.6 in place of 2.6 um) raises I1's trip point, so that a falling p1 should be caught higher on its swing. The feedback around I1 takes most of it back, because b's duty moves until a's mean matches again. The trip point on a fall moved from 2.2 to 3.4 % of vring and the pull-in by an early pulse only from 3.21 to 3.08 ps, while duty_pct went from 50.25 to 52.16 % (duty_divclk_pct 54.39 %), delay_ps from 314.2 to 293.4, cin_ff from 10.17 to 10.97 and power_uw from 1246 to 1252. The change was not kept. slow and fast were not run.

## What is left

A converter whose output swings within a few tens of picoseconds of a's crossing would leave p1's tail out of the divider's delay, but I1 then has to drive I2's gate much harder, and both ways of doing so tried here load the ring or move the duty by more than the row gains. The other route is in the model: read the met fall's advance where the divider's converter answers, in kick runs whose converter nodes are preset from the loop bench's free-running start so that divclk answers within the run. That needs the 21 kick runs of the 1000 MHz row at each corner with a few nanoseconds more settling (about 10 CPU minutes on the stock ngspice) and the loop bench at every corner (about 45 CPU minutes each), and was not run.

The best figure is the drawn converter's, a delay that grows by 1.9 / 2.8 / 3.3 ps at slow / tt / fast between the unstepped and stepped first cycles (convergence study, schematic); attempt 2 lowered the kick deck's figure at tt by about a quarter at a cost the loop cannot take. The row is still open.

Attempts recorded: 3 of 3.
