# Band runs read a drifting ring

The band runs of the block measurements start the ring on its regulator at one band and control voltage, wait at least 6 ns, and read its frequency over up to 16 cycles. The lock band's two points around each lock point must hold the band tolerance of 0.005 % on halving the step (doc/convergence.rst). The ring in these runs is still drifting by about 0.005 % a nanosecond, so the figure cannot hold that tolerance whatever the step, and the row is open.

## What sets the figure

In a scratch run of the tt deck of band 1 at 0.95 V (schematic), the frequency over 8 cycles falls from 986.42 MHz at 2.6 ns to 985.66 MHz at 16.8 ns. The bench prints a period change of 0.04 % over its 16-cycle window at every control, and the clean-clone CI of 76e310c prints the same kind of change on the extracted ring (band 3 at 0.95 V, tt: +0.046 %). A reading placed a few nanoseconds later gives 985.80 MHz. Moving the window by 1 ns therefore moves the figure by the whole tolerance, while the steps between controls agree within 0.01 MHz. At 2.0 to 2.4 GHz the points still move 0.0054 to 0.0063 % from 2.5 to 1.25 ps. The cause of the drift is not isolated in the records: vring moves by only 0.017 mV over the same window in that CI run.

## Attempts

No change to the band runs' start or window is recorded. The scratch run above and the later reading are readings of one deck, not a change.

A related drift was mended elsewhere. In the ripple and duty benches the off bank plates started at 0 V and sped the ring up by 0.85 % over a microsecond, which the plate ties in slitx_ring and a start at the node voltage removed (doc/failures/ripple-plate-drift.md). The duty bench later preset its ring regulator at its settled gate voltage, which let it read its free run from 26 ns in place of 70 ns (doc/ci_cost.rst). Neither was tried on the band runs.

## Next attempt

Write out the regulator's inner nodes and the ring's supply current in one band run at tt, to find what still moves, and preset it as the duty bench presets its regulator. Then run the band part of `make convergence` again at the three corners. One band run costs seconds, and the band part of the study costs about 3.5 to 6 times the old control's 23 to 36 s a corner with the fast ngspice, so the trial costs well under an hour of CPU.

Attempts recorded: 0 of 3.
