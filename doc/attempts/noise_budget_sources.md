# Sources of the noise budget

The noise budget (model/noise.py, doc/model.rst) estimates the output's integrated jitter at 1.0 GHz from .noise of the ring, regulator, R1 and pump, the ring's impulse sensitivity, an assumed reference floor and the edge sources outside the ring. In the clean-clone CI of 76e310c (model bench at tt, extracted ring, stock ngspice) it gave 3.03 ps with injection and 3.89 ps PLL-only. The sources outside the ring were last split on the schematic, where they added 0.20 ps rms in quadrature to 2.88 ps. The row stays open for three parts that the budget does not count from a measurement.

| Part | How the budget takes it |
|---|---|
| Supply (vdd) noise | not counted; vdd is taken as clean |
| Injection device while on | its noise charge over the pulse, through the ring's free-running impulse sensitivity |
| Reference | an assumed flat floor of -150 dBc/Hz at 100 MHz, because the reference source is not part of the macro |

Every figure here is an estimate, not simulated random jitter.

## What sets the figure

R1, the pump, the regulator and the ring make up nearly all of the total (2.17, 1.24, 1.04 and 0.92 ps with injection on the schematic). The edge sources, the injection device among them (0.039 ps), move the total by 0.01 ps. The three parts still open are therefore unlikely to move the jitter row (limit 8 ps) but could move the jitter gain (`jitter_gain_stretch`), because the reference floor passes with injection at a larger share than PLL-only (0.247 against 0.184 ps).

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The injection path, injection device, replica path with vrep, PFD, divider with the converter, and output buffer counted as edge sources, each through its own transfer | `signoff sim` of the model bench at tt, schematic, fast ngspice | 0.20 ps rms together; totals 2.88 / 3.76 ps, 2.33 dB | yes (commit 0f13760) |

The checks made with attempt 1 (halving the chains' step moved no source by more than 1.5 %, and a 24 ns run in place of 32 ns gave the converter 14 % more edge jitter) are recorded in doc/model.rst. They test the new sources and are not counted as further attempts.

## Not counted

The move to the extracted ring changed the totals to 3.03 and 3.89 ps without a change to the budget, and the sources were not split again on it.

## Next attempt

The injection device's part is the one the budget can measure without an assumption: read the impulse sensitivity with the pulse on, from the same pair of charge-kick transients run during the pulse, in place of the free-running one. That costs about as much as the budget's ring part, a few CPU minutes at tt on the stock ngspice (the whole budget takes 3.54). Supply noise needs a figure for vdd's noise that the specification does not give, so it would stay an assumption like the reference.

Attempts recorded: 1 of 3.
