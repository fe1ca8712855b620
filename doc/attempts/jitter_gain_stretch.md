# Jitter gain of injection (stretch row)

The stretch row asks that the integrated jitter from 10 kHz to 50 MHz at 1.0 GHz be at least 3 dB lower with injection than in PLL-only mode. It gates nothing. The model bench's noise budget (model/noise.py, doc/model.rst) estimates both from .noise and the ring's impulse sensitivity. In the clean-clone CI of 76e310c (model bench at tt, extracted ring, stock ngspice) it gave 3.03 ps with injection and 3.89 ps PLL-only, a gain of 2.15 dB. On the schematic the same budget gave 2.88 and 3.76 ps, 2.33 dB. These are estimates, not simulated random jitter.

## What sets the figure

The sources on the control path dominate both totals. On the schematic at tt (the last budget split by source):

| Source | Injection on (ps rms) | PLL-only (ps rms) | Ratio (dB) |
|---|---|---|---|
| R1 | 2.169 | 2.843 | 2.35 |
| Pump | 1.239 | 1.684 | 2.67 |
| Regulator (vring) | 1.043 | 1.300 | 1.91 |
| Ring | 0.920 | 1.208 | 2.37 |
| Reference (assumed floor) | 0.247 | 0.184 | -2.56 |
| All others | 0.20 together | | |

R1, the pump, the regulator and the ring reach the output as a walk of the ring, which injection and the PLL correct together through 1 / (1 + G + I). Injection removes a share k of the ring's error each reference cycle, so its correction crosses unity near k fref / 2 pi. With k = 0.218 at tt (inj_k of the model bench in the same CI) that is about 3.5 MHz, below the PLL's own bandwidth of 5.45 MHz at N = 10, so injection widens the correction by less than a factor of two and the in-band sources fall by 2 to 2.7 dB. This is an estimate from the recorded figures, and how large k would have to be for 3 dB has not been computed. The extracted ring lowered the gain from 2.33 to 2.15 dB without any change aimed at it.

## Attempts

No change aimed at the gain is recorded. The edge sources outside the ring added in commit 0f13760 completed the budget (`noise_budget_sources`) and moved the totals by 0.01 ps.

## Next attempt

Run the budget on the CI's parameter set with the c(theta) rows scaled, to find the k that gives 3 dB (model/noise.py at tt, about 3.5 CPU minutes a run on the stock ngspice, five or six runs). A k that large means a stronger injection device or a wider pulse, which changes the ring's load, the duty and the spur, so the circuit trial would then cost a model bench and a loop bench at every corner, about 200 CPU minutes on the stock ngspice.

Attempts recorded: 0 of 3.
