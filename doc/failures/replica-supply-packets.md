# Replica charge packets on the ring supply

The first closed loops missed the reference spur row at every corner (-31.7, -33.1 and -32.9 dBc at tt, slow and fast in the loop bench), and the ring period moved by about 20 ps peak to peak within each reference cycle.

## Cause

The replica path's copy of one ring stage took its supply from `vring`. Once per reference cycle it charges a node like node 1 (about 0.5 pC), and at 100 MHz slitx_ldo has little loop gain left, so the packet shows up on vring as a 100 MHz ripple that frequency-modulates the ring.

A 200 ns whole-core run at tt measured it (schematic netlists, scratch deck from bench/core.py with signoff's tt header and start-up lines, N = 10, band 1, trim 5, vctrl preset to 0.9456 V, injection on, pump held). Over the ten reference periods from 99 to 199 ns, vring carried 6.42 mV peak to peak and 1.72 mV at 100 MHz (amplitude of the Fourier component). With the measured oscillator gain of 2.92 GHz/V that is a frequency deviation of 5.0 MHz, which as narrowband FM gives about -32 dBc, close to the loop bench figure at tt.

## Fix

The ring-stage copy now runs on `vrep`, the output of a second slitx_ldo (xrepldo in slitx_core) that follows vctrl. It is biased from the bias cell's `ibbuf` output, which had no user before, and it is enabled by `en_ldo` together with the ring regulator. The cell's own 400 uA bleeder keeps its pass device out of deep weak inversion, so no extra load or decoupling was needed at the copy's light load.

The same 200 ns run with the change, and a pair of such runs at each other corner, gave the figures below over the same window. The tt pair ran before the ring schematic's latest change and the slow and fast pairs after it. The slow pair ran at band 0, trim 6, 0.91 V and the fast pair at band 2, trim 3, 0.935 V, where the ring ran 15 and 10 MHz from 1.0 GHz and was not held by the injection, so their skews walk.

| Figure | tt, copy on vring | tt, copy on vrep | slow, vring | slow, vrep | fast, vring | fast, vrep |
|---|---|---|---|---|---|---|
| vring peak to peak | 6.42 mV | 0.91 mV | 5.28 mV | 1.25 mV | 7.68 mV | 1.59 mV |
| vring at 100 MHz | 1.72 mV | 0.46 mV | 1.56 mV | 0.24 mV | 1.46 mV | 0.67 mV |
| vctrl at 100 MHz | 0.66 mV | 0.63 mV | 0.57 mV | 0.52 mV | 0.57 mV | 0.73 mV |
| vrep peak to peak | | 5.57 mV | | 4.69 mV | | 7.19 mV |
| vrep mean less vring mean | | +3.3 mV | | +4.1 mV | | +2.6 mV |
| supply current | 2.65 mA | 3.56 mA | 2.28 mA | 3.03 mA | 3.04 mA | 4.16 mA |

At tt the divider-to-refd skew of the last cycle moved from -326.5 to -333.7 ps, about a third of one trim step.

The injection runs of the block measurements show the same change. With the injector's `en` low, so that no pulse reaches the ring, one reference edge moved the later ring edges by -4.32 ps through the supply with the copy on vring (a `signoff sim` run of the model bench at tt, 1000 MHz row), and by +0.14 ps with the copy on vrep (a `signoff sim` run of the loop bench at tt with this change, by which time the ring schematic had also been changed, and the 1.0 GHz point lay at 0.9549 V against 0.9449 V). The reference-to-refd delay of the path run stayed at 839.7 ps against 839.8 ps.

Most of the 100 MHz ripple left on vring follows vctrl, which carries the same ripple in both runs of a pair (at tt the difference vring less vctrl is 0.28 mV at 100 MHz). At 2.92 GHz/V the 0.46 mV left at tt corresponds to about -43.5 dBc as narrowband FM, so the supply is no longer the main source of the spur. At fast the vctrl component grew from 0.57 to 0.73 mV with the follower in place, and the vring component fell by less than at the other corners. A likely path is the follower's own packet on vrep reaching vctrl through its input pair, but this has not been checked. The second regulator adds 0.91 mA at tt (1.64 mW at 1.8 V), 0.74 mA at slow and 1.13 mA at fast.

The same `signoff sim` run of the loop bench at tt gave spur_dbc -41.1 dBc, power_mw 6.44 mW, lock_ps 0.75 ps and drift_ps 7.4 ps in its transistor run, with step_error_pct 24.2 %. That run also carried the other changes made to the ring and to the loop bench's scripts at the same time, so the spur figure is not the follower's effect alone. The slow and fast corners of the loop bench have not been run with the follower.

## Follower checks

The regulator's output sits a few mV above vctrl, and the offset falls as the load grows. Because vrep carries only the copy while vring carries the ring, vrep runs slightly above vring. Scratch copies of the ldo bench (schematic netlists, signoff's corner headers) loaded one regulator with band 0's ring current at each vctrl and the other with 0.02 or 0.05 mA for the copy.

| Corner | vrep less vring, 0.6 to 1.3 V | crossover of the follower | phase margin |
|---|---|---|---|
| tt | -0.2 to +6.5 mV | 46 to 63 MHz | 61 to 65 degrees |
| slow | -0.2 to +8.1 mV | 29 to 38 MHz | 58 to 63 degrees |
| fast | -0.1 to +5.7 mV | 73 to 107 MHz | 63 to 67 degrees |

Near the 1.0 GHz lock points the difference is 3 to 4 mV, which at 2.92 GHz/V changes the copy's delay by about 1 %. The largest figures come at 1.3 V with band 0 (above 2 GHz), where no lock point lies.

The start was checked at the slow corner in a scratch run of the regulator-up step: bias and both regulators enabled together, the pump's preset charging the filter at N = 10, the reference running through the injector with `en` low, and a kit resistor standing in for the ring's load. With vctrl starting at 0.25 V and at vmid, vrep was within 4.1 mV of vring and 11.9 to 12.4 mV above vctrl from 0.5 us after enable to the end of the 1.4 us step. The 12 mV is the regulator's own offset at light load (10.8 to 12.4 mV at slow in the scratch copies of the ldo bench above), and the ring regulator sits 8 to 9 mV above vctrl in the same run.

## Still open

The spur against the drift per cycle at two trim codes has not been measured with the follower in place. The second regulator's input pair also adds gate capacitance to vctrl, 0.36 pF at tt from its operating point, next to the filter's C2 of 0.66 pF. Of that, 0.31 pF is gate to source, which the pair's tail follows below the follower's crossover. An AC measurement of each regulator's input later read about 0.17 pF at every corner, and the model with C2 raised by both inputs kept the bandwidth and peaking rows (see the note "Regulator load on vctrl").

## Load and input of the replica supply

Two faults of the follower were found later in scratch runs, and both are fixed in slitx_core.

The first is the offset above. The replica regulator carried only the copy, so it sat 3 to 4 mV above vring near the lock points. A diode-connected nfet_01v8_lvt (xrepload, 11/0.5 um) now draws the ring's current from vrep, and vrep lies within 0.9 mV of vring from 0.6 to 1.3 V at every corner (scratch copies of the ldo bench, schematic).

The second is the path by which vctrl's 100 MHz component grew at fast. The copy's packet on vrep reached vctrl through the replica regulator's input pair, whose tail follows vrep. With the copy moved to a still source for the diagnosis, vctrl's component at the fast lock point fell from 0.401 to 0.037 mV (200 ns whole-core scratch runs on the extracted ring of the clean-clone CI of fb15424). An RC of about 90 kOhm and 0.1 pF (xrepin, xrepinc) now feeds the regulator's input, so the coupled current goes to vss. With both changes, the 200 ns runs at that CI's lock points gave:

| Figure at 100 MHz | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| vctrl | 0.299 mV | 0.041 mV | 0.401 mV | 0.043 mV |
| vring | 0.240 mV | 0.076 mV | 0.349 mV | 0.059 mV |
| vrep | 1.895 mV | 1.671 mV | 2.094 mV | 1.582 mV |
| vrep mean less vring mean | +3.15 mV | -0.12 mV | +3.17 mV | -0.07 mV |
| supply current | 3.637 mA | 4.144 mA | 4.469 mA | 5.294 mA |

The attempt records "Offset of the replica supply" and "Replica packets on vctrl" give every run and the changes that were tried and not kept.
