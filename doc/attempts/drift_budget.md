# Drift budget of the reference spur

After the trim the loop settles with the ring detuned by a drift per reference cycle, which the injection pulse takes out again every cycle. The reference spur is then the sawtooth of the ring's phase, about 20 log10(f x drift), plus the ripple that the replica path and the pump leave on vring and vctrl. The spur-against-drift curve (`make spur-drift`, doc/spur_drift.rst, schematic, transistor runs at two trim codes) sets the drift budget for -37 dBc, the specification's -35 dBc less 2 dB, at 6.65 / 11.0 / 12.8 ps a cycle at fast / tt / slow.

In the clean-clone CI of 76e310c (loop bench, extracted ring, stock ngspice) the lock runs drift 11.36 / 9.18 / 7.43 ps a cycle at tt / slow / fast and read -37.5 / -40.7 / -36.7 dBc. The fast corner lies over its schematic budget and inside the 2 dB margin. The model's own drift at N = 10 in the same run's loop benches is 12.24 / 6.51 / 10.07 ps. The budget has not been measured on the extracted ring or on the converged step control, so the row is open.

## What sets the figure

At tt and slow the sawtooth explains the spur within 2.2 dB. At fast the spur lies 4.6 to 6.5 dB above the sawtooth, and the line through the two points has a floor of -46.8 dBc, the ripple part, which is what makes fast the binding corner. The drift itself is set by where the trim's kept code falls against the lock point, within about half a trim step, and one step more drift at N = 10 would put the estimate at -33.9 / -34.0 / -32.4 dBc at tt / slow / fast, over the limit at every corner (estimates through the curve, doc/spur_drift.rst).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The replica's ring-stage copy moved from vring to vrep, the output of a second regulator that follows vctrl | 200 ns whole-core scratch runs at each corner, and `signoff sim` of the loop bench at tt | vring's 100 MHz component 1.72 / 1.56 / 1.46 mV to 0.46 / 0.24 / 0.67 mV at tt / slow / fast; spur at tt from -31.7 to -41.1 dBc, with other changes in the same run | yes (commit 93657e6) |
| 2 | The trim's extra down charge moved across C1 (dnx into C1's lower plate) and the model given the measured charge (28.6 / 23.0 / 35.7 fC) | `signoff sim` of the model bench | the kept code at slow N = 10 from 2 to 3, and the model's drift there from 13.3 to 6.6 ps | yes (commits a25945a, 3207a89) |
| 3 | C2 in slitx_lpf from 17 x 17 to 21 x 21 um (0.59 to about 0.89 pF at fast), to lower the ripple part at fast | lock run at fast from a scratch settling run, against the same chain with the present C2 | drift 8.78 to 9.43 ps, spur -36.14 to -36.53 dBc, excess over the sawtooth 4.99 to 3.98 dB | no |

Attempt 1 is recorded in doc/failures/replica-supply-packets.md. It was aimed at the spur's ripple part, and the record says that the tt spur figure is not the follower's effect alone. At fast vctrl's 100 MHz component grew from 0.57 to 0.73 mV with the follower (`replica_vctrl_coupling`), which is where the ripple part is now largest.

Attempt 2 is recorded in doc/failures/dnx-phase-kick.md and in the pending list of commit 3207a89. It was made to remove the phase kick of the trim's charge, and the drift at slow fell as a result.

## Not counted

Two changes made for other rows raised the drift. The offset pair in slitx_inj, which let the trim reach the slow corner, moved the model's drift at N = 10 from 9.52 / 5.47 / 8.13 to 12.81 / 13.29 / 9.26 ps (doc/failures/trim-reach-slow.md). The third duty attempt's converter sizes moved the tt spur from -37.9 to -35.9 dBc with 14.4 ps of drift (doc/attempts/duty.md). The two spur-drift runs at each corner measure the curve and change nothing.

## Measuring on the extracted ring

The budget can be measured again on the extracted ring and the converged control with `make spur-drift CORNER=fast`. It took 5.6 to 9.0 CPU minutes a corner with the fast ngspice and 25 CPU minutes at tt with the stock one before the converged control, which costs 2 to 3 times that, so about 15 to 25 CPU minutes a corner with the fast ngspice.

## Third attempt

The binding corner is fast, where the ripple part of the spur is largest, and most of that ripple reaches the ring through vctrl. C2 holds vctrl between the pump's pulses, so a larger C2 was tried. Both runs are scratch runs from the block measurements of the clean-clone CI of fb15424 at fast (extracted ring, stock ngspice, signoff's initialisation): the settling run with the met fall's own advance (doc/attempts/settle_met_fall.md, attempt 2), then the lock run from its state. The C2 run took the cell netlist with C2 at 21 x 21 um and the parameter set's C2 raised to 0.894 pF, so that the model's presets and the settling run's filter saw it too.

| Figure at fast | C2 17 x 17 um | C2 21 x 21 um |
|---|---|---|
| settling run's θ, drift | -13.9 ps, 13.21 ps | -13.8 ps, 13.18 ps |
| lock run's drift | 8.78 ps | 9.43 ps |
| spur_dbc | -36.14 dBc | -36.53 dBc |
| sawtooth, 20 log10(f δ) | -41.13 dBc | -40.51 dBc |
| excess over the sawtooth | 4.99 dB | 3.98 dB |
| lock_ps, offset_walk_ps | 0.03, +0.03 ps | 0.22, +0.23 ps |

Taken as amplitudes, the part that does not grow with the drift falls from 0.0068 to 0.0055, by 1.9 dB. At the present run's drift of 8.78 ps that gives about -36.9 dBc, still inside the 2 dB margin under -35 dBc. The change therefore does not meet the row, and it was not kept. Its cost elsewhere was not measured: the model bench's bandwidth and peaking move with C2 (a 0.34 pF rise moved them by +0.08 to +0.38 MHz and +0.011 to +0.022 dB in doc/vctrl_load.rst), and C2's area grows by 152 um2.

The spur-against-drift curve was not measured again on the extracted ring (`make spur-drift`). It could not show the row met at fast, because the lock run there already reads -36.5 dBc at its own drift in the clean-clone CI of fb15424 (-36.1 dBc with the settling run's met-fall fix), over the -37 dBc that sets the budget, so the extracted ring's budget at fast lies below the drift it locks at.

## Result

The best figure is the clean-clone CI of fb15424 at fast: -36.5 dBc at 7.95 ps of drift (loop bench, extracted ring), inside the specification's -35 dBc but not its 2 dB margin, so the row stays open. At tt the lock run drifts 12.3 ps against the schematic budget of 11.0 ps and reads -36.9 dBc.

Attempts recorded: 3 of 3.
