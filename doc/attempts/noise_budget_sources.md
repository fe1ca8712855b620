# Sources of the noise budget

The noise budget (model/noise.py, doc/model.rst) estimates the output's integrated jitter at 1.0 GHz from .noise of the ring, regulator, R1 and pump, the ring's impulse sensitivity, an assumed reference floor and the edge sources outside the ring. In the clean-clone CI of 76e310c (model bench at tt, extracted ring, stock ngspice) it gave 3.03 ps with injection and 3.89 ps PLL-only. The sources outside the ring add 0.21 ps rms in quadrature there (0.20 ps to 2.88 ps on the schematic). The row stays open for three parts that the budget does not count from a measurement.

| Part | How the budget takes it |
|---|---|
| Supply (vdd) noise | not counted; vdd is taken as clean |
| Injection device while on | its noise charge over the pulse, through the ring's free-running impulse sensitivity |
| Reference | an assumed flat floor of -150 dBc/Hz at 100 MHz, because the reference source is not part of the macro |

Every figure here is an estimate, not simulated random jitter.

## What sets the figure

R1, the pump, the regulator and the ring make up nearly all of the total (2.29, 1.30, 1.11 and 0.97 ps with injection on the extracted ring in the CI above, 2.17, 1.24, 1.04 and 0.92 ps on the schematic). The edge sources, the injection device among them (0.038 ps on the extracted ring), move the total by 0.01 ps. The three parts still open are therefore unlikely to move the jitter row (limit 8 ps) but could move the jitter gain (`jitter_gain_stretch`), because the reference floor passes with injection at a larger share than PLL-only (0.247 against 0.184 ps).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The injection path, injection device, replica path with vrep, PFD, divider with the converter, and output buffer counted as edge sources, each through its own transfer | `signoff sim` of the model bench at tt, schematic, fast ngspice | 0.20 ps rms together; totals 2.88 / 3.76 ps, 2.33 dB | yes (commit 0f13760) |
| 2 | The injection device's noise taken through the ring's sensitivity with the pulse on, in place of the free-running one | Scratch pairs of ±2 fC kick runs at the pulse's centre, with the pulse at theta 0 ps (the working point) and without it, by the block bench's own injection runs on the extracted ring of the CI of 76e310c at tt (1.3 CPU minutes); the budget recombined from that CI's noise runs with the device's noise scaled by the ratio | sensitivity 0.397 ps/fC with the pulse on against 0.503 ps/fC without it, a ratio of 0.79; the injection device 0.030 ps against 0.038 ps, totals 3.03 / 3.89 ps and 2.15 dB unchanged | no |
| 3 | vdd noise counted through the ring's regulator for a range of assumed white vdd floors | Scratch .ac of the budget's regulator deck at the lock point (same load, vdd driven in place of vctrl) on the CI's tt header and netlist, a few CPU seconds; the budget recombined from that CI's noise runs with the floor added to vring's noise | vdd to vring -50.6 dB up to 100 kHz, -38.8 dB at 10 MHz and -29.2 dB at 50 MHz; a floor of 30 / 100 / 300 nV/rtHz gives 0.11 / 0.37 / 1.10 ps alone with injection, totals 3.04 / 3.06 / 3.23 ps and gains 2.15 / 2.12 / 1.93 dB | no |

In attempt 2 the free ring's sensitivity at the pulse's centre (0.50 ps/fC) lies below the one the budget reads at node 1's falling mid-swing (0.80 ps/fC, from the same CI's kick runs), because the centre comes later in the fall. With the measured 0.40 ps/fC in place of 0.80 ps/fC the device gives 0.019 ps. Either way the budget already counts this part high. The change was not made in model/noise.py because four more transients would raise the budget's cost by about a third for a part that moves the total by less than 0.001 ps.

Attempt 3 counts vdd only where it reaches the ring through vring. The level converters, buffer, divider, PFD and pump run from vdd directly, and vdd also reaches the pulse through vrep, and none of these paths were measured. It was not added to the budget because the specification gives no vdd noise, so the figure would rest on an assumed floor like the reference.

The checks made with attempt 1 (halving the chains' step moved no source by more than 1.5 %, and a 24 ns run in place of 32 ns gave the converter 14 % more edge jitter) are recorded in doc/model.rst. They test the new sources and are not counted as further attempts.

## Not counted

The move to the extracted ring changed the totals to 3.03 and 3.89 ps without a change to the budget. The CI's model bench log gives the split on it by source, where the edge sources add 0.21 ps rms together against 0.20 ps on the schematic.

## Next attempt

The part still open is a vdd floor to count against. Once the macro's supply noise is stated, the paths that attempt 3 left out can be measured with the budget's held-node edge decks, with vdd driven in place of each node's own noise, at about the cost of the edge sources (0.8 CPU minutes).

Attempts recorded: 3 of 3.
