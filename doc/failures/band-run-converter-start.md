# Band runs read a ring whose converter inputs were still settling

The band runs of the block measurements read a ring that was still drifting by about 0.005 % a nanosecond, so moving their reading window by 1 ns moved a band figure by up to 0.017 %, over three times the band tolerance of 0.005 % of Step-control convergence of the loop bench.

## Cause

Each band run presets the regulator from the seed band's run and starts the ring from p1 = 0, p2 = vctrl and p3 = 0. The buffer's three level converters take the ring nodes through coupling capacitors, and each converter input (xbuf.a1 to a3) starts at its inverter's trip point with its capacitor charged to the ring node's start level. Once the ring swings, each input jumps by most of the step from the node's start level to its mean, about 0.3 V, and then returns to its trip point through the feedback resistor with a time constant of 30 ns at tt and fast and 45 ns at slow. The inputs load the ring, so while they settle the ring's period moves.

In scratch runs of the band run deck at 2.5 ps (extracted ring, corner headers and cells of the clean-clone CI of fb15424) band 3 at 0.95 V at tt read 539.79 MHz over 2 to 12 ns and 539.18 MHz after 100 ns, while vring, the regulator's gate and its lag node stayed within 0.02 mV and 0.1 mV of their settled values. The off bank plates settle within about 20 ns. The converter inputs were the slow part.

The regulator's preset adds a smaller, faster drift. It comes from the seed band, band 7, whose ring current lies up to 0.6 % below that of the faster bands at the same vctrl, so the regulator takes about 15 ns to pick up the difference.

## Fix

The seed band's run now also gives a preset of the converter inputs, and every other band run starts from it. Each input starts at the trip point (the seed's operating point of xbuf.a1) less 0.87 of the step that its ring node makes from its start level to its mean, which is 0.49 of vring. The two shares were read from scratch runs at tt and slow. The runs that feed edge timing also read from 20 ns in place of 6 ns, after the regulator has picked up the band's own current. The c(theta), path and free-running injection runs keep the regulator preset alone, and the ring strength bench passes only the regulator's nodes on.

With the preset the period change over the 16-cycle window fell from +0.010 to +0.056 % to -0.001 to +0.002 % at tt, and a 1 ns later window moves a band figure by 0.0007 % at most (attempt 1 in the record Band runs read a drifting ring). The osc bench starts its bands from band 7's run in the same way (the record CPU of the osc bench).
