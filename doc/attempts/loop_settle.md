# Settling run: drift against its final value

The two-run form of the loop bench asks that the settling run end with its drift within 2 % of its extrapolated final value. The bench reads the drift in three 0.35 us windows at the end of the 2.0 us run and prints the change between the last two as settle_pct. In the clean-clone CI of 76e310c (loop bench, extracted ring, stock ngspice) it read 4.11 / 1.20 / 0.92 % at tt / slow / fast, so the row is unmet at tt. The loop bench prints the figure and goes on to the lock run.

## What sets the figure

The mean voltage across R1 still decays with a time constant of about 1.3 us (0.122, 0.063 and 0.041 mV in the 100 ns before 0.6, 1.4 and 2.0 us at tt, doc/failures/ci-wall-time.md), so C1 is still charging when the windows are read. Each 0.35 us window therefore sees the remaining error fall only by a quarter (e^(-0.35/1.3) = 0.76).

The figure is also close to the run's cycle noise. At tt 2 % of a 12.8 ps drift is 0.26 ps, while the windows wander by about 0.1 ps from cycle noise. In the CI run at tt the three windows read +12.646, +12.728 and +13.173 ps, so the last window's step of 0.45 ps alone is larger than 2 % of the drift. The same run's waveforms read up to 1.75 us, where the bench takes the state for its free-running start, gave 0.34 %. Over earlier runs on the schematic the tt figure lay anywhere from 0.2 to 8.0 %.

## Attempts

| # | Change | Run | settle_pct (tt / slow / fast) | Kept |
|---|---|---|---|---|
| 1 | Truncation tolerance 1 with a 1 ns limit in place of the default control with a fixed 10 to 100 ps limit, tanh-shaped divider edges, pump enabled half a period after the first reference edge | 0.3 us scratch runs at tt (typed tt parameter set) | not read; refd within 3 ps and theta within 2 ps of a 10 ps run, where the old control with 50 and 100 ps put refd up to 15 ps either way from cycle to cycle | yes |
| 2 | Run length 2.4 us cut to 2.0 us, to shorten the loop bench's serial chain | `signoff sim` of the loop bench, schematic | 1.42 / 2.73 / 4.98 % at 2.4 us; 0.44 / 0.15 / 4.14 % at 2.0 us | yes (2.0 us) |
| 3 | Step limit 0.5 and 0.25 ns in place of 1 ns | `make convergence` at each corner, schematic, fast ngspice | 8.38 / 0.10 / 1.52 % at 1 ns, 15.84 / 0.15 / 11.89 % at 0.5 ns, 12.13 / 12.93 / 0.04 % at 0.25 ns | no |

Attempt 1 is recorded in doc/failures/loop-settle-time-step.md. It mended the cycle-to-cycle wander of the pump's charge that had made the drift unreadable, and it did not read the settle figure itself.

Attempt 2 was made for CI's wall time (commit 64ccaa6). The 2.4 us figures come from the pending list of commit 18cbef8 and the 2.0 us figures from that of 64ccaa6, and the two runs lie on different trees. The pending row of 64ccaa6 notes that the figure moved between 0.2 and 4 % with the run's length while vctrl held within 0.01 mV from 1.2 us on. C1 at 2.0 us lay within 0.01 mV of its value at 2.4 us at every corner (doc/failures/ci-wall-time.md).

Attempt 3 is the settling run section of doc/convergence.rst (commit b4d2955). It shows that the figure swings from 0.04 to 16 % with the limit alone, because small differences in the steps grow along the loop's slow mode.

## Not counted

Reading the same waveforms cut at 1.4 us (20 % at tt, 14 % at slow) and at 1.4 to 1.8 us (0.43 to 20 % at tt) is a reading of one run, not a change. The whole-transistor loop of doc/loop_long.rst (1.5 us, 3.8 / 0.47 / 2.2 %) is a different run. With the dnx path in slitx_cp the tt figure read 1.50 % against 0.44 % (commit 6a4d57f), which is a circuit change made for the trim.

## Next step

No run longer than 2.4 us has been made, and no reading that averages the cycle noise over more than 0.35 us. A 3.0 us settling run would add about 2.5 to 3.2 minutes of one core to each corner's serial chain on the stock ngspice, by the settling run's 5.0 to 6.4 minutes for 2.0 us in the CI of 76e310c.

Attempts recorded: 3 of 3.

## Later result

In the clean-clone CI of 60bbe0b, after the settling run's met-fall rule and the replica supply's load and input RC, settle_pct read 0.48 / 0.49 / 10.06 % at tt / slow / fast, over 2 % at fast, where a scratch run of the met-fall rule alone had read 0.48 % at 1.75 us and 2.55 % at 2.0 us. The lock and step runs that start from that state met every row at fast (lock_ps 0.08 ps, offset walk -0.08 ps, step_error_pct 16.6 %). These changes were made for other rows and are not counted as attempts here.
