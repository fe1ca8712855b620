# Buffered duty under mismatch

The row asks for 50 ± 4 % duty in every buffered output cycle at 1.0 GHz, injection on, no trim, under mismatch at every corner. The duty bench (bench/duty.py) runs the regulator, ring, injector and buffer with one mismatch sample a run. It takes 2.7 to 6.6 CPU minutes a sample, so it runs as `make duty` outside CI and the row is not measured there.

Every figure below is from the schematic. The duty bench runs are `signoff sim bench/duty.toml duty --corner X --samples N`, and the buf bench runs are `signoff sim signoff/slitx.toml buf --corner X` with nominal devices.

| Attempt | What changed | Buf bench duty (tt / slow / fast) | Duty bench samples (tt / slow / fast) | Worst duty (tt / slow / fast) |
|---|---|---|---|---|
| 1 | First duty bench, ring and buffer as first drawn | 51.7 / 52.8 / 50.4 % | 16 / 15 / 6 | 52.74 / 54.20 / 51.13 % |
| 2 | Output driver pull-down MO2N from 3 x 1.68/0.15 to 3 x 2.2/0.15 um | 50.2 / 50.6 / 49.3 % | not run / 16 / not run | not run / 44.90 % / not run |
| 3 | In all three converters I2 from 0.42/0.15 and 1.26/0.15 to 1.68/0.15 and 5.04/0.15 um and I3 from 0.84/0.15 and 2.5/0.15 to 1.68/0.15 and 5.0/0.15 um, and MO2N to 3 x 2.5/0.15 um | 50.0 / 50.8 / 49.1 % | 16 / 16 / 16 | 48.06 / 52.34 / 47.42 % |

Attempt 1 was run before the ring's plate ties slowed the ring by 3 to 5 %. Its slow run was stopped after 15 of 16 samples. Attempts 2 and 3 were run on the present ring.

## Attempt 2

The output driver's wider pull-down moves the duty at out down by 1.0 to 2.2 % and leaves divclk as it was, because divclk is taken ahead of the mux. It met its aim with nominal devices, but under mismatch at the slow corner the 16 samples spread from 44.90 to 53.34 % (standard deviation of the sample means 1.95 %), and sample 13 fell below 46 %. The ring node p1 kept 50.2 to 51.5 % duty in every sample, so the spread arises in the buffer.

Scratch reruns of the final deck of samples 13 and 9, with the buffer's inner nodes written out, placed the spread in the converter, ahead of divclk. In sample 13 the second inverter I2 lengthened its output's high phase by 4.7 % of the period, because node b has 100 to 140 ps edges and I2 was drawn at the minimum size. In sample 9 the offset of the first inverter put its output 1.85 % above sample 13's, and I3 added 1.35 %. The failure note on the buffered duty at the slow corner gives the duty at every node of both samples.

## Attempt 3

I2 and I3 were widened in all three converters, which lowers their offset with area, and MO2N was widened further to 3 x 2.5/0.15 to center the buffer's nominal duty again. In scratch reruns of the final deck of sample 13 of attempt 2, I2 at twice the minimum width moved the duty from 45.0 to 49.1 %, and the sizes of attempt 3 with MO2N still at 2.2 um to 49.5 %. The same reruns left sample 9 at 52.9 to 53.4 %, because its error comes mostly from I1, which was not changed to keep the ring load. The change raises the converter's delay by 0.5 ps at tt and 5 ps at fast and lowers it by 15.7 ps at slow, and it adds about 160 uW to the buffer at tt.

Over 16 samples at each corner the worst cycle lay between 48.06 and 51.31 % at tt, 48.48 and 52.34 % at slow and 47.42 and 50.24 % at fast, so the row is met at every corner with at least 1.4 % to either limit. The standard deviation of the sample means at slow fell from 1.95 to 0.99 %. What is left comes mostly from the offset of I1, which sets the duty at node b through the feedback resistor. The runs took 3.6 to 6.6 CPU minutes a sample (71.7, 85.5 and 81.5 CPU minutes in all at tt, slow and fast).

The converter copy in slitx_inj was then redrawn with the same I2 and I3 sizes, so that the replica's delay followed the converter's. The model bench at tt, slow and fast and the loop bench at slow still met their rows with it (`signoff sim`, schematic). The clean-clone CI with attempt 3 in place then gave lock_ps = 7.47 ps at fast, over the 5 ps limit, and step_error_pct of 31 to 56 %. The loop at fast had not been run with the wider converter before that CI, and there was no time left to find why its lock figure grew, so attempt 3 is not adopted. The buffer and the converter copy are back at the sizes of attempt 1, and the row stays unmet at slow with its best adoptable figure of 54.20 %.

## What is left

Attempt 3 shows that the row can be met by lowering the offset of the converter's second and third inverters. What has to be found is why the fast corner's transistor run locks 7.47 ps peak to peak with the wider converter, whether from the converter's delay against the replica's or from the transistor run's start.
