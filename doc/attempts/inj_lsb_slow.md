# Trim step at the slow corner

The row inj_lsb_slow asks for every step between adjacent trim codes of slitx_inj, and their mean, to lie within 20 to 25 ps at the slow corner (ss, 1.71 V, 105 C). The limit is the injector's budget in the Blocks table of the Slitx architecture. The figures are lsb_ps, lsb_min_ps and lsb_max_ps of the inj bench, which you run with `signoff sim signoff/slitx.toml inj --corner slow`.

The cell as drawn gives these figures (schematic, nominal devices). The means and widths at tt, slow and fast are from `signoff sim`. The single steps and the crossings are scratch runs of the same deck with signoff's corner header and start-up lines, which repeat `signoff sim` to 0.1 ps at tt, slow, fast and fast_hot_low. At slow_cold `signoff sim` stops on the bench's refd measure, as the record for slow and cold describes.

| Corner | lsb_ps | Steps, code 0-1 to 6-7 (ps) | width_ps |
|---|---|---|---|
| tt | 22.36 | 23.7 22.9 21.6 21.3 21.6 22.3 23.1 | 113.0 |
| slow | 21.34 | 25.5 23.4 21.3 20.2 19.7 19.6 19.7 | 134.0 |
| fast | 22.42 | 20.8 21.1 21.3 22.4 23.4 23.9 24.1 | 100.9 |
| slow_cold (ss, 1.71 V, -40 C) | 35.1 | 38.1 38.9 37.4 35.4 33.5 31.9 30.3 | 166.5 |
| fast_hot_low (ff, 1.71 V, 105 C) | 16.34 | 15.2 14.5 14.8 15.6 16.8 18.0 19.5 | 98.1 |
| ss_rclow (ss, 1.71 V, 105 C, passives low) | 21.3 | as at slow | 134.0 |

## Analysis

The step is set at node `d2`. A2 pulls `d2` down, and once `d2` falls below the plate level of a switched bank (vdd minus the NMOS switch's threshold), the bank's gate capacitance loads it until A3 switches. The step is roughly the bank's charge between the plate level and the level at which A3 switches, divided by A2's current, plus the extra delay that A3's slower output edge adds in A4, A5 and the pulse gate. Probes of the same deck gave:

| Corner | Plate level (V) | `d2` at A3's crossing, code 0 / 7 (V) | A3 crossing after `d2` half swing, code 0 / 7 (ps) | A2 fall, code 0 (ps) |
|---|---|---|---|---|
| slow | 1.035 | 0.27 / 0.72 | 72 / 169 | 99.4 |
| slow_cold | 0.93 | 0.11 / 0.53 | 84 / 286 | 83.5 |
| fast_hot_low | 1.12 | 0.23 / 0.75 | 45 / 120 | 59.4 |

At slow, A3's crossing moves 100 ps between codes 0 and 7 and the pulse moves 149 ps, so a third of the step is added after A3. This is also why the steps are not equal within a corner.

The plate level falls by about 0.1 V from slow to slow_cold, which should shorten the step, and A2 is faster at cold as well. The step still grows by 65 %, and the probes place the growth in A3 (1.26/0.15 um PMOS and NMOS). At cold `d2` has to fall to 0.53 V instead of 0.72 V (code 7) before A3's output crosses half swing, most likely because A3's PMOS loses more drive than its NMOS at -40 C and 1.71 V. At the slow and fast corners temperature and process move the step in opposite directions, and the sizing of A3 and the banks was made on those two corners. At slow_cold and fast_hot_low the two add.

A plain inverter delay spreads by 1.70 to 1 over the six runs above (width_ps, 98.1 to 166.5 ps), while the row allows 1.25 to 1 for every step at every corner. The code-to-code spread at slow alone is 1.30 to 1 (19.6 to 25.5 ps). A passive sizing therefore has to hold the step about 36 % flatter than a gate delay against both process and temperature and also make the codes more equal.

### What a temperature-compensated step would cost

- A discharge current from a reference, into a MIM load. The step then follows the capacitor corner and the reference. The pump's current, which follows res_high_po, runs 12.1 to 18.7 uA from slow to fast, a 1.55 to 1 spread, so a current mirrored from the same bias misses 1.25 to 1 as well unless the sequencer calibrates the step. It also needs a bias port and line into the injector, a mirror in the replica line and a few uA of static current.
- A replica bias from `vrep`. A line supplied or starved from the ring's own supply follows the ring's stage delay, which the loop holds at a fixed share of the output period. That is what the lock point actually scales with, but the step would be about twice as long at 500 MHz as at 1.0 GHz, the inj bench (which holds `vrep` at 0.95 V at every corner) could no longer show the figure, and the ripple on `vrep` would move the pulse. Attempt 3 tries its simplest form.
- A PTAT current would have to cancel the trip-point shift of A3 as well as A2's current. Neither figure is linear in temperature here, and no PTAT source exists in the design.

### What the loop needs from the step

The trim does not use the absolute step. It needs reach and resolution.

- Reach: the eight codes must span the pump-held lock points at N = 5 and N = 10. The model bench keeps codes 5 and 1 at tt, 6 and 3 at slow and 3 and 1 at fast, so the two lock points lie up to four codes (about 90 ps) apart, and code 0 lands 10 to 59 ps ahead of zero. A 16.34 ps step (fast_hot_low) gives 114 ps of range against 157 ps at the fast corner.
- Resolution: the search keeps the first code past the onset, so the kept code can lie up to one step past the lock point, and the drift that the loop carries after the trim grows with that error. A 35.1 ps step (slow_cold) makes it 1.6 times as large as at slow. With one trim step more drift at N = 10 the spur estimate already reads -33.9, -34.0 and -32.4 dBc at tt, slow and fast (Spur against drift), so a longer step is the more serious miss.

The 20 to 25 ps budget is therefore a fair proxy at both ends. The model and the loop have not been run at the crossings, so whether the kept codes and the spur hold there is not known.

## Attempts

Attempt 1 is the earlier sizing recorded in the failure note on the trim step over corners. Attempts 2 and 3 are scratch runs of the inj deck with signoff's corner header and start-up lines on an edited copy of the schematic netlist. Every figure is from the schematic.

### Attempt 1: A3 and bank sizing

Five sets of A3 and bank sizes were run at tt, slow and fast (`signoff sim`). The kept set (A3 1.26/1.26 um, bank unit 1.39/1.0 um) is the cell as drawn.

| A3 NMOS/PMOS (um) | Bank unit W (um) | lsb_ps tt | lsb_ps slow | lsb_ps fast |
|---|---|---|---|---|
| 0.84/1.68 | 2.0 | 21.5 (20.6 to 23.1) | 17.1 (13.9 to 22.0) | 25.5 (21.6 to 28.7) |
| 1.68/0.84 | 1.4 | 30.7 (29.5 to 31.9) | 34.1 (32.0 to 38.2) | 27.7 (26.1 to 28.9) |
| 1.68/0.84 | 1.03 | 22.8 (21.9 to 24.2) | 26.0 (24.3 to 29.9) | 20.3 (19.3 to 21.2) |
| 1.26/1.26 | 1.3 | 21.0 (20.0 to 22.4) | not run | 20.9 (19.5 to 22.5) |
| 1.26/1.26 | 1.39 | 22.4 (21.3 to 23.8) | 21.4 (19.7 to 25.5) | 22.4 (20.8 to 24.1) |

The best set misses at slow by 0.4 ps on the smallest step and 0.5 ps on the largest. It was not run at the crossings when it was chosen.

### Attempt 2: A3's trip point against temperature

A3's trip point was swept with the bank left at 1.39/1.0 um, to find a size at which the step holds against temperature. Only the injection line's A3 (M7, M8) was changed. The replica line's copy was left as drawn, which moves the codes against `refd` but not the step. The figures are the mean step with the smallest and largest step in brackets.

| A3 PMOS/NMOS (um) | slow | slow_cold | fast | fast_hot_low | Largest over smallest step |
|---|---|---|---|---|---|
| 2.52/0.84 | 9.4 (7.5 to 11.5) | 28.0 (24.0 to 31.6) | 13.7 (11.9 to 15.3) | 5.5 (4.9 to 6.2) | 6.4 |
| 1.26/1.26, as drawn | 21.3 (19.6 to 25.5) | 35.1 (30.3 to 38.9) | 22.4 (20.8 to 24.1) | 16.3 (14.5 to 19.5) | 2.68 |
| 1.0/1.68 | 29.8 (28.0 to 33.1) | 37.9 (33.3 to 41.5) | 25.9 (24.0 to 27.2) | 24.3 (19.6 to 30.1) | 2.12 |
| 0.84/1.68 | 33.8 (31.9 to 37.8) | 39.9 (35.6 to 43.3) | 27.1 (25.4 to 28.2) | 26.6 (22.0 to 32.0) | 1.97 |
| 0.84/2.52 | 39.6 (37.2 to 42.2) | 41.1 (37.2 to 44.3) | 28.8 (26.5 to 30.5) | 31.4 (25.3 to 36.4) | 1.75 |

A lower trip point takes out the temperature dependence, and slow_cold over slow falls from 2.98 to 1.04 across the sweep. The process dependence stays. At equal temperature the ss step is at least 1.23 times the ff step (slow over fast_hot_low) for every size, and at cold 1.43 to 2.04 times (slow_cold over fast, which also has the higher supply). Within a corner the codes spread by up to 1.44 to 1 (fast_hot_low, 0.84/2.52). A smaller bank scales every step by nearly the same factor, so no bank fits 20 to 25 ps with any of these sizes. The best spread, 1.75 to 1, needs 1.25 to 1.

### Attempt 3: A2 starved from vrep

A series NMOS (0.84/0.15 um) with its gate on `vrep` was placed under A2's pull-down in both the injection line and the replica line. The aim was a discharge current that follows the ring's supply rather than vdd, and that sits near the devices' temperature-neutral gate voltage. Two variants were run at the four corners with the bank at 1.39/1.0 um.

| A3 PMOS/NMOS (um) | slow | slow_cold | fast | fast_hot_low | Largest over smallest step |
|---|---|---|---|---|---|
| 1.26/1.26 | 88.4 (56.6 to 115.1) | 136.2 (123.7 to 167.4) | 105.0 (94.4 to 114.1) | 76.0 (39.1 to 92.7) | 4.3 |
| 0.84/2.52 | 144.7 (117.5 to 157.8) | 177.5 (163.1 to 207.5) | 124.5 (120.6 to 130.2) | 107.1 (85.7 to 116.4) | 2.42 |

With 0.95 V on its gate the starving device runs close to its threshold at ss and cold, so the current spreads more than A2's own did, and the codes become strongly unequal. The code-0 delay grew by 270 ps at slow (510.5 to 780.1 ps) and by 515 ps at slow_cold. The bank would have to shrink four to six times, and `vrep`'s ripple would then move the pulse through a gate near threshold. The attempt was not run at tt.

## Result

No attempt meets the row. The best figure remains the cell as drawn, 21.3 ps mean with steps of 19.6 to 25.5 ps at slow (`signoff sim`, schematic). The row stays unmet, and the cell is unchanged. A step that holds 20 to 25 ps over process and temperature needs a second compensation, for example a trip point of A3 that is set by a reference rather than by device sizes, or a calibrated step, and that is a new design of the delay line.
