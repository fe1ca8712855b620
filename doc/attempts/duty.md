# Buffered duty under mismatch

The row asks for 50 ± 4 % duty in every buffered output cycle at 1.0 GHz, injection on, no trim, under mismatch at every corner. The duty bench (bench/duty.py) runs the bias, regulator, ring, injector and buffer, and CI runs it as the bench `duty` of signoff/slitx.toml with 16 mismatch samples at tt, slow and fast. You can run one corner with `make duty CORNER=slow`.

## How the bench runs

A sample makes two runs, both from the nominal lock point of its corner, which is held in POINTS in bench/duty.py:

1. A free run with injection off at the nominal band and vctrl reads the ring's frequency on divclk after 70 ns, and where the pulse of the third reference edge falls against p1.
2. vctrl is stepped once along the nominal slope to put the ring 1 MHz slow of 1.0 GHz, and the reference delay is moved along its own nominal slope. The locked run then enables injection before the third reference edge, waits five reference periods and reads every output cycle of the next four.

A sample fails if ten ring cycles differ from a reference period by more than 5 ps in that window, because the ring is then not locked. Seeds are signoff's fixed seeds 1 to 16, and the row holds the worst cycle of every sample.

The earlier bench searched band and vctrl in every sample, which cost 2.7 to 6.6 CPU minutes a sample. A search at the nominal point alone is not enough. Mismatch moves the free-running ring by -1.3 to +0.9 % at the nominal vctrl (986.4 to 1007.6 MHz over the 16 samples at every corner and both sizings, against 999 MHz nominal), and the pulses hold only about 1 MHz. Without the step, at tt, the sample of seed 2 (11.6 MHz slow) did not lock, with a lock error of 200 ps, and the sample of seed 1 (4.5 MHz fast) locked with its pulse peaking 471 ps after p1's falling edge and read 54.04 % duty, against 52.69 % with the step. In the loop, vctrl takes that offset out, so the step stands in for the loop. The sample's own devices still set the ring, the converters and the pull of every pulse. The step's size (up to 4.3 mV) and its delay move (about -116 ps/mV, from the phase that the ring gains by the time the pulses start) come from the nominal slopes, because a sample's slope differs from the nominal one far less than its offset. With the step, every sample of the runs below locked within 0.41 to 3.80 ps (the largest at slow), and its last pulse peaked 62 to 98 ps after p1's falling edge, against 77 and 68 ps in nominal runs at tt and slow.

The lock points must be measured again after any change to the ring, regulator, injector or buffer:

```
make duty-point CORNER=tt
```

It runs the band and vctrl search of the earlier bench on nominal devices, then free runs at the point and 2 mV either side, and prints band, vctrl_v, gain_mhz_per_v and delay_ps_per_mv for POINTS.

| Corner | Band | vctrl | Frequency slope | Delay slope |
|---|---|---|---|---|
| tt | 1 | 0.9544 V | 2864 MHz/V | -116.2 ps/mV |
| slow | 0 | 0.9142 V | 2955 MHz/V | -115.9 ps/mV |
| fast | 2 | 0.9307 V | 3008 MHz/V | -123.6 ps/mV |

These points were measured with the sizes of attempt 3, with which the ring runs 0.6 to 2.4 MHz faster at a fixed vctrl (from the points' vctrl and slopes). With the sizes of attempt 1 the points were 0.9549, 0.9150 and 0.9309 V, and the slopes lay within 1.4 % of these.

One step is enough. Scratch reruns of the free run at the stepped vctrl, for the four samples furthest from nominal with the sizes of attempt 1 (seeds 2 and 5 at tt, 14 at slow and 5 at fast, 986.5 to 1006.7 MHz at the nominal vctrl), read 998.97 to 999.07 MHz against the 999 MHz target, closer than the 0.3 MHz tolerance of the earlier search.

### CPU time

A sample takes these CPU minutes with the stock ngspice that CI runs (`FARM_NGSPICE=0`, two samples a corner, `signoff sim signoff/slitx.toml duty --samples 2`, beside other work on the machine):

| Corner | Stock build, per sample | Fast build, 16 samples |
|---|---|---|
| tt | 1.12, 1.14 | 0.24 to 0.33 (4.33 in all) |
| slow | 1.04, 1.15 | 0.21 to 0.38 (3.93 in all) |
| fast | 1.13, 1.25 | 0.24 to 0.33 (4.44 in all) |

With the sizes of attempt 3 (and attempt 1's lock points) the same stock runs took 0.93 and 0.93 (tt), 0.84 and 0.88 (slow) and 0.97 and 0.98 (fast) CPU minutes a sample. The 48 samples therefore cost about 45 to 55 CPU minutes in CI. The bench runs at the lowest priority beside the loop benches, and its time-out is 15 minutes a sample. Its effect on CI's wall time has not been measured, because no CI run was made with it.

## Attempts

Every figure below is from the schematic. The first three attempts were run on the earlier bench (`signoff sim bench/duty.toml duty --corner X --samples N`, with its own search in each sample), and the buf bench runs are `signoff sim signoff/slitx.toml buf --corner X` with nominal devices.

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

The converter copy in slitx_inj was then redrawn with the same I2 and I3 sizes, so that the replica's delay followed the converter's. The model bench at tt, slow and fast and the loop bench at slow still met their rows with it (`signoff sim`, schematic). The clean-clone CI with attempt 3 in place then gave lock_ps = 7.47 ps at fast, over the 5 ps limit, and step_error_pct of 31 to 56 %. The loop at fast had not been run with the wider converter before that CI, and there was no time left to find why its lock figure grew, so attempt 3 was not adopted then. The buffer and the converter copy went back to the sizes of attempt 1 until the loop ran on a converged control (below).

## Runs on the CI bench

These runs are `signoff sim signoff/slitx.toml duty --corner X` with 16 samples (fast ngspice, schematic), and `signoff sim signoff/slitx.toml buf --corner tt,slow,fast` with nominal devices, both on the present ring.

| Sizes | Buf bench duty (tt / slow / fast) | Worst duty over 16 samples (tt / slow / fast) | Samples outside 46 to 54 % |
|---|---|---|---|
| Attempt 1, as drawn | 51.64 / 52.79 / 50.30 % | 53.699 / 55.543 / 47.447 % | 0 / 4 / 0 |
| Attempt 3 | 50.03 / 50.79 / 49.05 % | 48.057 / 52.338 / 47.465 % | 0 / 0 / 0 |

With the sizes of attempt 1 the worst cycles spread from 47.67 to 53.70 % at tt, 47.10 to 55.54 % at slow and 47.45 to 52.04 % at fast. At slow, samples 1, 6, 9 and 16 read 54.32, 54.81, 55.54 and 54.13 %, so the row is unmet there. The spread is wider than on the earlier bench (52.74 % worst at tt and 54.20 % at slow), which was run before the ring's plate ties and on fewer samples at slow and fast.

With the sizes of attempt 3 in both cells, the worst cycles spread from 48.06 to 51.30 % at tt, 48.49 to 52.34 % at slow and 47.47 to 50.25 % at fast, so the row is met at every corner with at least 1.4 % to either limit. These ranges agree within 0.05 % with the earlier bench's runs of attempt 3 (48.06 to 51.31 %, 48.48 to 52.34 % and 47.42 to 50.24 %), which searched band and vctrl in every sample, so the step in place of the search does not move the figure. A first run of the same samples, made with attempt 1's lock points still in POINTS (0.2 to 0.8 mV away), gave worst cycles within 0.02 % of these, so the start point does not move it either. With attempt 3 the buf bench's delay from p1 falling to divclk rising is 291.4, 357.5 and 233.7 ps at tt, slow and fast (+0.5, -15.7 and +5.0 ps), and the cell's power rises by 179, 168 and 186 uW.

## Attempt 3 adopted

The 7.47 ps lock figure at fast came from a transistor run on an unconverged step control that
started off the transistors' own lock point. On the converged control, with the lock run started
from a settled converter and replica (doc/failures/loop-handoff-start.md), the loop bench kept its
rows with the sizes of attempt 3 at every corner (`signoff sim` of the loop bench, schematic, tt and
slow on the fast ngspice, fast on the stock ngspice):

| Sizes | lock_ps (tt / slow / fast) | spur_dbc | power_mw | step_error_pct |
|---|---|---|---|---|
| Attempt 1 | 0.51 / 0.48 / 0.20 ps | -37.9 / -43.0 / -36.7 dBc | 6.43 / 5.20 / 8.25 mW | 21.5 / 14.3 / 21.7 % |
| Attempt 3 | 0.40 / 0.51 / 0.37 ps | -35.9 / -41.9 / -36.0 dBc | 6.62 / 5.37 / 8.45 mW | 18.1 / 15.3 / 20.1 % |

The sizes of attempt 3 are therefore in both cells, and the duty row is met at every corner. The
spur at tt keeps 0.9 dB to its limit, because the wider converter copy moves the replica's delay
and the trim then leaves 14.4 ps of drift a cycle (`drift_budget` in `signoff/pending`). The model
agreement row misses at fast with either sizing.
