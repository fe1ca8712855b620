# Buffered duty outside 46 to 54 % at the slow corner under mismatch

## Cause

The duty bench runs the regulator, ring, injector and buffer at 1.0 GHz with injection on and the trim at code 4, one mismatch sample a run. In its first run at the slow corner, sample 5 reached 54.20 % in its injected cycles, over the 54 % limit. After the output driver was skewed to take out the buffer's nominal offset, the same bench at slow spread from 44.90 to 53.34 % over 16 samples, and sample 13 fell below 46 % (schematic, `signoff sim bench/duty.toml duty --corner slow --samples 16`).

The ring is not the source. Node p1 kept 50.2 to 51.5 % duty in every sample of that run. Scratch reruns of the final deck of samples 13 and 9, with the buffer's inner nodes written out, gave these duty cycles at the slow corner:

| Node | Sample 13 | Sample 9 |
|---|---|---|
| b (I1 output) | 51.31 % | 53.16 % |
| c (I2 output) | 53.34 % | 47.03 % |
| conv (I3 output) | 46.62 % | 54.32 % |
| divclk | 45.95 % | 54.51 % |
| out | 45.03 % | 52.97 % |

Each inverter should return the complement of its input's duty. In sample 13, I2 held c high for 4.65 % of the period longer than that, and in sample 9, I3 held conv high 1.35 % longer while I1's own offset put b 1.85 % above sample 13's. Node b has 20 to 80 % edges of 100 to 140 ps at slow, because I1 is biased at its trip point by the feedback resistor and its input is the ring's slow swing. A trip-point offset of I2, which was drawn at the minimum size (0.42 and 1.26 um), therefore became tens of picoseconds of duty error, and the feedback around I1 does not see it. The injected cycle adds about 0.5 % against the other cycles of the same sample.

## Fix tried

I2 was made 1.68/0.15 and 5.04/0.15, I3 1.68/0.15 and 5.0/0.15, in all three converters, and the output driver's pull-down MO2N 3 x 2.5/0.15 to keep the nominal duty at out near 50 % (49.1 to 50.8 % over the corners, buf bench). With these sizes the duty bench gave 48.48 to 52.34 % at slow, 48.06 to 51.31 % at tt and 47.42 to 50.24 % at fast, 16 samples at each corner (schematic, `signoff sim bench/duty.toml duty --corner X --samples 16`). The remaining spread comes mostly from the offset of I1, which was left at its size to keep the ring's load.

The change is in the converter, whose delay from p1 falling to divclk rising moved by +0.5 ps at tt, -15.7 ps at slow and +5.0 ps at fast (buf bench). With the converter copy in slitx_inj at the same sizes, the clean-clone CI gave lock_ps = 7.47 ps at fast, over its 5 ps limit, so the change is not adopted and the buffer is back at its first sizes. The duty row stays unmet at slow (doc/attempts/duty.md).
