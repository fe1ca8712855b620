# Settling of the level converters

The level converters of slitx_buf and the converter copy in slitx_inj take the ring's swing at vring up to vdd through a coupling node and an inverter with a feedback resistor. After a start their coupling nodes settle over about 40 ns, and until then the delay from the fall of p1 to div moves by tens of picoseconds. The loop bench therefore extrapolates the divider's delay and each node's final mean from a 120 ns free-running start, presets the nodes from it, and takes the delay of an injected fall from an injection-locked start beside it. The model takes the block measurements' p1fall_to_div_ps, which is that of a free-running fall. The row is open because the model's figure is not the injected fall's.

In the clean-clone CI of 76e310c (loop bench, extracted ring, stock ngspice) the delays were as follows.

| Corner | Free-running fall, settled (ps) | Injected fall (ps) | Parameter set (ps) |
|---|---|---|---|
| tt | 406.3 | 398.0 | 406.6 |
| slow | 501.7 | 503.2 | 502.1 |
| fast | 322.2 | 322.6 | 322.5 |

So the block measurements agree with the macro's free-running delay within 0.4 ps at every corner, and the injected fall differs from it by -8.3 ps at tt but only +1.5 and +0.4 ps at slow and fast. The row's figure of 7 to 8 ps holds at tt only on the extracted ring.

## What sets the figure

The coupling node settles through the feedback resistor, so a start from any preset that is not the node's own periodic mean takes tens of nanoseconds to reach it. A fall that the pulse pulls in has a different shape at the converter's input than a free-running one, so the two delays differ by what the pulse does to p1's tail (`divider_path_theta`).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | Converter nodes preset from their extrapolated final means, read from a 120 ns free-running start over three 20 ns windows | lock runs of the loop bench at tt, schematic, fast ngspice, before and after | p1 fall to div fell from 421 to 398 ps over 150 ns before; moves 1 to 2 ps over the lock run after | yes (commit 94a6365) |
| 2 | The divider delay of an injected fall read from an injection-locked start and used by the settling run and the placement | the same runs | 7.5 ps sooner than a free-running fall at tt on the schematic | yes (commit 94a6365) |
| 3 | A converter that settles faster, with its feedback resistor cut from four legs to two (about 0.6 MOhm) | scratch copies of the buf bench deck at tt, schematic, before and after | drift time constant 22.6 to 13.4 ns, but the extra divclk edges at slow and cold remain | no |

Both are recorded in doc/failures/loop-handoff-start.md. Before attempt 1 the pending list recorded p1 fall to div moving from 544 to 433 ps at tt, 682 to 552 ps at slow and 395 to 340 ps at fast over the free-running starts of the loop bench after a start from the operating point, and the block measurements' delay 15 to 26 ps short of the settled macro's.

## Not counted

The flop run of the block measurements was lengthened from 30 to 40 ns after the wider converter left divclk still until 19.2 ns at slow (doc/failures/flop-run-converter-start.md). The record gives no figure after the change, so it is not counted. The first free-running start was cut from 30 to 9 ns for CI's time (doc/failures/ci-wall-time.md), which does not touch the settled delay. The model still takes the free-running figure, and no change has given it the injected one.

## Attempt 3: a shorter feedback resistor

The coupling node settles through the feedback resistor while I1's output sits at a rail, so the resistor sets the time constant of the start. Each converter of slitx_buf was given a resistor of two 300 um legs in place of four, in a netlist copy (the schematic was not changed). Both netlists were run in scratch copies of the buf bench deck with signoff's tt header and init, with divclk, p1 and the converter's nodes written out, and the delay from each fall of p1 through half of vring to the next rise of divclk was read cycle by cycle. The deck starts p1 at its average, so every figure below comes from the same start.

| Figure (tt, schematic) | Four legs (as drawn) | Two legs |
|---|---|---|
| Delay after settling, 50 to 63 ns (ps) | 316.5 | 318.3 |
| Delay error 5 ns after the start (ps) | -8.3 | -8.9 |
| Time constant of the error (ns) | 22.6 | 13.4 |
| Time to settle within 1 ps, from those two figures (ns) | about 53 | about 34 |
| delay_ps of the bench | 314.2 | 316.9 |
| duty_pct | 50.25 | 49.73 |
| duty_divclk_pct | 52.53 | 52.04 |
| cin_ff | 10.17 | 10.12 |
| power_uw | 1246 | 1246 |
| power_off_uw | 10.86 | 17.89 |

The start settles 40 % sooner, and the figures at speed move by less than 1 % apart from the power with en low, where the disabled converters now draw twice the current through the resistor into MOFF. The change was not adopted, for two reasons. The loop bench would still have to extrapolate, because 34 ns is still a large share of its 120 ns free-running start and of the lock run. The shorter resistor also pulls the coupling node back to the trip point twice as fast during a slow ring's flat parts, so it works against the slow and cold row (`crossing_osc_slow_cold`). A scratch run of the osc bench's deck for band 1 at 0.6 V at slow and cold (ss, 1.71 V, -40 C, extracted ring of the clean-clone CI of fb15424) gave divclk at 9.75 MHz against 4.63 MHz on p1 with two legs, the same fault as with four. slow and fast were not run.

## What is left

The model still takes the free-running figure. Giving it the injected fall's delay would need an injection-locked start in the block measurements at each corner, as the loop bench makes beside its long free-running start (2.6 to 3.1 minutes of one core in the CI of 76e310c on the stock ngspice), and a model bench and a loop bench at every corner to judge it, about 200 CPU minutes on the stock ngspice. A converter that holds its level at speed and settles in a few nanoseconds would need a different first stage, and the converters tried for the slow and cold row (record "Oscillator bench at slow and cold") each moved the delay or the duty by far more than the settling error.

The best figure is a time constant of 13.4 ns with two legs, against 22.6 ns as drawn, on the schematic at tt. The row is still open.

Attempts recorded: 3 of 3.
