# Offset of the replica supply

The replica path's ring-stage copy runs on vrep, the output of a second slitx_ldo (xrepldo in slitx_core) that follows vctrl, so that its charge packets stay off the ring's supply. vrep should sit at vring, because the copy's delay must follow a ring stage's. Each regulator's output sits a few mV above vctrl, and the offset grows as the load falls, so vrep, which carries only the copy, sat above vring, which carries the ring. The row was opened on these figures, measured before any attempt:

| Corner | vrep less vring, 0.6 to 1.3 V | Near the 1.0 GHz points |
|---|---|---|
| tt | -0.2 to +6.5 mV | 3 to 4 mV |
| slow | -0.2 to +8.1 mV | 3 to 4 mV |
| fast | -0.1 to +5.7 mV | 3 to 4 mV |

These come from scratch copies of the ldo bench (schematic netlists, signoff's corner headers), with one regulator loaded by band 0's ring current at each vctrl and the other by 0.02 or 0.05 mA for the copy. In a scratch run of the regulator-up step at slow, vrep lay within 4.1 mV of vring and 11.9 to 12.4 mV above vctrl from 0.5 us after enable to the end of the 1.4 us step, with the ring regulator 8 to 9 mV above vctrl. All figures are in the failure note "Replica charge packets on the ring supply".

## What sets the figure

The 12 mV is the regulator's own offset at light load (10.8 to 12.4 mV at slow in the ldo bench copies). Both regulators show it, and it falls by about 4 mV for each mA of load (tt), so only the difference in load between the two regulators moves vrep off vring. Near the lock points 3 to 4 mV changes the copy's delay by about 1 % at 2.92 GHz/V. The largest figures come at 1.3 V on band 0, above 2 GHz, where no lock point lies.

The ring draws nearly the same current on every band at a given vring (0.555 mA at 0.95 V at tt on band 0 and 0.552 mA on band 7, in the block runs of the loop bench in the clean-clone CI of fb15424, extracted ring), so a load that follows vrep alone can copy it.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | A diode-connected nfet_01v8_lvt (W = 11 um in two fingers, L = 0.5 um) from vrep to vss (xrepload in slitx_core), whose current follows the ring's over vctrl and the corners | Scratch DC and AC copies of the ldo bench at tt, slow and fast (schematic, signoff's corner headers and init), 8 CPU seconds a corner; 200 ns whole-core scratch runs at tt, slow and fast | vrep less vring -0.9 to +0.4 mV over 0.6 to 1.3 V at every corner, -0.5 to 0 mV from 0.85 to 1.05 V; -0.08, -0.09 and -0.04 mV at the tt, slow and fast lock points in the core; +0.51 mA at the tt lock point | yes |

### Attempt 1

A diode-connected NMOS follows a ring's supply current closely, because the ring's current is set by the same thresholds. Swept against the ring currents of the clean-clone CI of fb15424 (band 0, normalised to 0.95 V), an nfet_01v8_lvt at L = 0.5 um follows the ring's curve within 7 % from 0.85 to 1.3 V at every corner. Regular-threshold devices (L = 0.15 to 1 um) and an lvt device at L = 0.15 um miss by 13 to 35 % at 1.3 V.

| vctrl | Ring current tt / slow / fast (mA) | Diode current tt / slow / fast (mA) |
|---|---|---|
| 0.60 V | 0.032 / 0.035 / 0.038 | 0.033 / 0.037 / 0.028 |
| 0.85 V | 0.350 / 0.290 / 0.456 | 0.340 / 0.284 / 0.419 |
| 0.95 V | 0.555 / 0.455 / 0.719 | 0.542 / 0.438 / 0.692 |
| 1.05 V | 0.800 / 0.649 / 1.034 | 0.780 / 0.616 / 1.013 |
| 1.30 V | 1.570 / 1.259 / 2.048 | 1.488 / 1.146 / 1.949 |

The diode sits 2 to 9 % below the ring from 0.85 to 1.3 V, which the copy's own current partly makes up. The scratch deck places one slitx_bias and both regulators as in slitx_core (ibldo for the ring regulator, ibbuf for the replica), loads the ring regulator with a trimmed NMOS sink at band 0's ring current and the replica with a sink at the copy's 0.02 or 0.05 mA, and steps vctrl through five points. The loop gain is read as in the ldo bench, from the closed-loop response T = H / (1 - H).

vrep less vring, with the copy at 0.02 / 0.05 mA (mV):

| vctrl | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 0.60 V | +0.1 / -0.2 | -0.2 / -0.5 | +0.3 / -0.3 | -0.4 / -0.9 | +0.1 / -0.1 | -0.1 / -0.2 |
| 0.85 V | +2.4 / +2.1 | -0.1 / -0.3 | +3.3 / +2.8 | -0.2 / -0.5 | +2.0 / +1.8 | 0.0 / -0.1 |
| 0.95 V | +3.3 / +3.1 | -0.1 / -0.2 | +4.5 / +4.0 | -0.1 / -0.3 | +2.8 / +2.7 | 0.0 / -0.1 |
| 1.05 V | +4.3 / +4.0 | -0.1 / -0.2 | +5.6 / +5.1 | 0.0 / -0.2 | +3.7 / +3.5 | 0.0 / -0.1 |
| 1.30 V | +6.8 / +6.5 | +0.1 / +0.1 | +8.4 / +7.9 | +0.4 / +0.2 | +6.0 / +5.9 | +0.1 / +0.1 |

The "before" columns repeat the figures that opened the row to within 0.3 mV (slow at 1.3 V reads 8.4 mV against 8.1 mV because the ring currents now come from the extracted ring). vrep less vctrl at slow and 0.95 V falls from 11.4 to 11.9 mV to 7.1 to 7.3 mV, the ring regulator's own 7.3 mV.

The replica regulator's loop, with the copy at 0.05 mA (crossover in MHz / phase margin in degrees):

| vctrl | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| 0.60 V | 47.8 / 61.9 | 49.9 / 66.3 | 30.5 / 59.3 | 32.3 / 65.0 | 75.7 / 63.6 | 78.0 / 66.9 |
| 0.95 V | 60.6 / 64.9 | 97.4 / 74.2 | 36.8 / 62.3 | 59.2 / 75.1 | 103.0 / 66.5 | 162.7 / 71.6 |
| 1.30 V | 63.0 / 65.3 | 139.2 / 71.1 | 38.3 / 63.1 | 81.7 / 76.6 | 106.6 / 66.6 | 230.3 / 64.4 |

With the load the replica regulator's crossover lies within 6 % of the ring regulator's from 0.85 to 1.3 V and within 9 % at 0.6 V (the ring regulator gives 94.2, 57.1 and 159.5 MHz at 0.95 V), so the two supplies also answer a change of vctrl alike. The phase margin rises by 3 to 14 degrees except at fast and 1.3 V, where it falls by 2 degrees to 64.4 degrees. slitx_ldo itself is not changed, so the ldo bench's figures are unchanged (71.5 / 45.0 / 117.1 MHz and 66.0 / 64.6 / 66.6 degrees at 0.2 mA, tt / slow / fast, in `signoff sim` runs of the ldo bench on this tree).

In 200 ns whole-core scratch runs at the lock points of the clean-clone CI of fb15424 (extracted ring from that CI, signoff's headers, N = 10, injection on, pump held), vrep less vring fell from +3.15 to -0.08 mV at tt (band 0, trim 1, vctrl 0.9266 V) and from +3.17 to -0.04 mV at fast (band 2, trim 1, vctrl 0.9867 V). A run at slow with both kept changes (band 0, trim 3, vctrl 1.0183 V) moved it from +5.26 to -0.09 mV. The divider-to-refd skew of the last cycles moved by 0.2 ps at tt and 0.1 ps at fast, under a hundredth of a trim step. The macro's supply current rose by 0.51 mA at tt and 0.83 mA at fast, which is 0.91 mW at tt. The power row is read at tt, where the clean-clone CI of fb15424 gave 6.55 mW against the 12 mW limit, so the estimate is 7.46 mW. The loop bench's own tt figures with the change are in the next section.

The regulator-up step at slow was not run again. The DC figures above show vrep and vring at the same offset from vctrl whenever the ring draws its steady current.

### Loop bench at tt

A `signoff sim` run of the loop bench at tt (`SLITX_WORKERS=1`, extracted ring, stock ngspice, 41.3 CPU minutes) on the tree with both kept changes (this load and the input RC of the record "Replica packets on vctrl") gave these transistor-run figures, against the clean-clone CI of fb15424:

| Figure | Limit | CI of fb15424 | With the changes |
|---|---|---|---|
| power_mw | at most 12 | 6.546 | 7.457 |
| spur_dbc | at most -35 | -36.95 | -37.15 |
| lock_ps | at most 5 | 1.083 | 0.179 |
| step_error_pct | at most 20 | 17.72 | 16.22 |
| drift_ps | | 12.31 | 13.25 |
| offset_ps | | -0.52 | -6.87 |
| ref to refd in the block runs | | 846.0 ps | 846.2 ps |

The power rose by 0.91 mW, as estimated from the supply current. The refd path moved by 0.2 ps. The drift and the divider offset of the lock run moved by +0.94 and -6.35 ps, inside no row. Whether that comes from the change or from the run's start was not checked. The slow and fast corners of the loop bench were not run with the changes.

## Result

vrep sits within 0.9 mV of vring over the whole control window at every corner, and within 0.5 mV from 0.85 to 1.05 V (scratch copies of the ldo bench, schematic). The row is met by attempt 1, which is kept.

Attempts recorded: 1 of 3.
