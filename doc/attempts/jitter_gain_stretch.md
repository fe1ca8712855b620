# Jitter gain of injection (stretch row)

The stretch row asks that the integrated jitter from 10 kHz to 50 MHz at 1.0 GHz be at least 3 dB lower with injection than in PLL-only mode. It gates nothing. The model bench's noise budget (model/noise.py, doc/model.rst) estimates both from .noise and the ring's impulse sensitivity. In the clean-clone CI of 76e310c (model bench at tt, extracted ring, stock ngspice) it gave 3.03 ps with injection and 3.89 ps PLL-only, a gain of 2.15 dB. On the schematic the same budget gave 2.88 and 3.76 ps, 2.33 dB. These are estimates, not simulated random jitter.

## What sets the figure

The sources on the control path dominate both totals. Split by source in the CI above (the model bench's log):

| Source | Injection on (ps rms) | PLL-only (ps rms) | Ratio (dB) |
|---|---|---|---|
| R1 | 2.288 | 2.937 | 2.17 |
| Pump | 1.302 | 1.732 | 2.48 |
| Regulator (vring) | 1.111 | 1.356 | 1.73 |
| Ring | 0.969 | 1.242 | 2.16 |
| Reference (assumed floor) | 0.250 | 0.190 | -2.38 |
| Edge sources outside the ring | 0.21 together | 0.25 together | |

R1, the pump, the regulator and the ring reach the output as a walk of the ring, which injection and the PLL correct together through 1 / (1 + G + I). Injection removes a share k of the ring's error each reference cycle, so its correction crosses unity near k fref / 2 pi. The budget reads k as the slope of c(theta) where the correction reaches the working drift of 9 ps, which gave k = 0.171 in the CI above, a crossing near 2.7 MHz. That lies below the PLL's own bandwidth (5.13 MHz in the budget's loop, 5.45 MHz in the model's step response at N = 10), so injection widens the correction by less than a factor of two. Note that the model bench's inj_k (0.218 in the same CI) is read at another point of the curve and is not the budget's k.

The budget's source spectra do not depend on k or on the loop values, so they can be recombined without new simulation. Recombined from the raw files of the CI's noise runs with model/noise.py's own functions (same parameter set, same figures to the last digit), the gain reaches 3 dB at k = 0.271 with the loop unchanged.

The working drift of 9 ps lies below what the same CI's runs settle to at tt: 12.26 ps in the model bench and 11.36 ps in the loop bench's transistor lock run. Read at either, the CI's c(theta) gives k = 0.208 and a gain of 2.49 dB (recombined as above), and attempt 1's c(theta) gives k = 0.270 and 2.99 dB. The budget still reads k at 9 ps. These readings change no design and are not counted as attempts.

That k is out of reach of the present injector at the working drift. On the CI's 1000 MHz row the steepest slope of c(theta) is 0.22 (between -40 and -20 ps), and the working point lies on the late tail, where the correction falls by a factor of about 1.6 to 1.7 every 20 ps. A stronger injector lifts the whole curve, so the working drift is met later on the tail, where the slope at a given correction hardly changes (attempt 1). A larger working drift would move the working point up the curve, but the drift also sets the reference spur, which the spur against drift record budgets at 6.65 ps per reference cycle at fast. The other handle is the loop: a lower PLL-only bandwidth leaves more of the in-band walk to injection (attempts 2 and 3).

## Attempts

Every figure below is a model estimate at tt on the CI's tt parameter set and model header, with the extracted ring's cell netlist of that CI. The recombinations cost under a second each. The ngspice runs took signoff's initialisation through the benches' own run helper, one thread each and at most two at once.

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | Injection device (X33 of slitx_ring) widened from 1.5 to 3.0 um, junction areas scaled, in a scratch copy of the extracted netlist | Scratch c(theta) of the 1000 MHz row at -40 to 80 ps by the block bench's own free_run and injection_sweep (2.0 CPU minutes), then the whole budget on the same netlist with that k and the pulse's load and held injector widened alike (3.65 CPU minutes), the pump taken from the CI's deck at code 10 | c(theta) 14.74 / 9.35 / 5.47 ps at 0 / 20 / 40 ps against 9.07 / 5.65 / 3.24 ps, k 0.194 against 0.171, free-running ring 997.7 MHz against 999.8 MHz at the same control; 2.93 / 3.85 ps, 2.36 dB | no |
| 2 | Pump code 6 at N = 10 through the ICP override, a PLL-only bandwidth setting the bandwidth row still allows | Budget recombined from the CI's noise runs with the pump's .noise deck run again at code 6 and its static currents measured (8.975 / 8.989 uA); the model's PLL-only step response at N = 10 (model/run.py's own core runs) on the CI's tt, slow and fast parameter sets | 3.27 / 4.70 ps, 3.16 dB; bandwidth 3.11 / 2.28 / 2.96 MHz and peaking 0.67 / 0.69 / 0.89 dB at tt / slow / fast, against 2 to 8 MHz and 1.5 dB | no |
| 3 | Both: the widened injection device of attempt 1 and pump code 7 at N = 10 | The whole budget on attempt 1's netlist with k 0.194 and the pump at code 7 (3.65 CPU minutes, same run as attempt 1's budget); the model's step response at code 7 as in attempt 2 | 3.07 / 4.37 ps, 3.08 dB; bandwidth 3.65 / 2.67 / 3.44 MHz and peaking 0.59 / 0.61 / 0.79 dB at tt / slow / fast | no |

Attempt 1 was not kept because its gain of 0.2 dB does not pay for a redrawn ring, whose larger injection device lowers the ring's frequency and changes the injection rows, the spur and the duty. Attempts 2 and 3 meet 3 dB mainly by making PLL-only worse (4.37 to 4.70 ps against 3.89 ps), while injection-on gets no better than now (3.07 and 3.27 ps against 3.03 ps). They were not kept because a lower pump code at N = 10 changes the lock time, settling, the trim and the model agreement at every corner, and none of these were run again. In attempts 1 and 3 the budget kept the CI's lock control, where the widened ring runs at 997 MHz, and the model's step response used the CI's band table, not the widened ring's.

## Next attempt

Two handles are left that these attempts did not try. A steeper tail of c(theta) (a faster pulse edge or a narrower pulse) would raise k at the same drift, which needs a scratch c(theta) run like attempt 1's for each pulse shape (about 2 CPU minutes each). The ring's flicker corner with longer devices would lower the ring's share in both modes, but the ring source is only the fourth largest, so the gain would move little.

Attempts recorded: 3 of 3.
