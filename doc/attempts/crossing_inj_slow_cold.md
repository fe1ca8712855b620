# Trim step and pulse width at slow and cold

The row crossing_inj_slow_cold asks for the injector's trim steps within 20 to 25 ps and its pulse width within 80 to 150 ps at ss, 1.71 V and -40 C, with the slow corner's passives. The limits are the injector's budgets in the Blocks table of the Slitx architecture. You run it with `signoff sim signoff/slitx.toml inj --corner slow --at temp=-40`, as the crossings run does.

The cell as drawn gives a mean step of 35.1 ps, steps of 30.3 to 38.9 ps (38.1, 38.9, 37.4, 35.4, 33.5, 31.9 and 30.3 ps from code 0-1 to 6-7) and a width of 166.5 ps (scratch run of the inj deck with signoff's corner header and start-up lines, schematic).

## Analysis

The step is analysed in the attempt record for the trim step at the slow corner. At -40 C and 1.71 V, A3's PMOS loses drive, so `d2` must fall to 0.53 V instead of 0.72 V (code 7) before A3 switches, while the banks' plates start only 0.1 V lower (0.93 V). The window that the banks discharge therefore grows, and A3's crossing lags `d2`'s half swing by 286 ps at code 7 against 169 ps at slow. The cell's sizing balances process against temperature at the slow and fast corners, and at slow and cold both lengthen the step.

The width comes from three inverters (e1 to e3) and the NAND3, so it follows a gate delay. It spreads from 98.1 to 166.5 ps over the crossings and corners, 1.70 to 1 against the 1.875 to 1 of its budget, so a faster chain can fit the width alone.

## Attempts

The three step attempts are those of the trim step at the slow corner. Their figures at this crossing are:

| Attempt | Change | Mean step (smallest to largest), ps | width_ps |
|---|---|---|---|
| 1 | A3 and bank sizing, kept set (cell as drawn) | 35.1 (30.3 to 38.9) | 166.5 |
| 2 | A3 PMOS/NMOS 0.84/2.52 um, lowest trip point of the sweep | 41.1 (37.2 to 44.3) | 166.5 |
| 2 | A3 PMOS/NMOS 2.52/0.84 um, highest trip point | 28.0 (24.0 to 31.6) | 166.5 |
| 3 | A2 starved from `vrep`, A3 as drawn | 136.2 (123.7 to 167.4) | 166.5 |

With the lowest trip point the step moves by only 4 % between slow and slow_cold, but it is then 1.43 times the fast corner's, so no bank size brings every corner into 20 to 25 ps.

### Width chain

The width was also tried on its own with the trim as drawn, by speeding the falling edge of e3, which ends the pulse (scratch runs, schematic).

| Change to the width chain | tt | slow | fast | slow_cold | fast_hot_low | ff_rchigh |
|---|---|---|---|---|---|---|
| None (as drawn) | 113.0 | 134.0 | 100.9 | 166.5 | 98.1 | 100.9 |
| e3 NMOS 0.84 to 1.68 um, also in the replica line | 100.4 | 113.7 | 93.6 | 155.4 | 85.3 | 93.6 |
| e3 NMOS 1.68 um, e2 PMOS 1.68 to 1.85 um | not run | not run | not run | 150.3 | 82.1 | not run |
| e3 NMOS 1.68 um, e2 PMOS 1.68 to 2.0 um | 94.0 | 106.0 | 87.8 | 146.6 | 79.8 | 87.8 |
| e3 NMOS 1.68 um, e2 PMOS 1.68 to 2.52 um | 88.3 | 99.2 | 82.5 | 137.8 | 75.0 | 82.5 |

The chain's own spread is 1.82 to 1.84 to 1 over these runs, so the width fits 80 to 150 ps with about 1 ps to spare at each end (an e2 PMOS near 1.9 um, not run). With the replica line's e3 changed as well, the slow corner's refd figures broke (refd_delay_ps read 164.4 ps), so the replica's stretcher must be checked before its pulse is shortened. The other changes left the replica line as drawn. No width change was kept, because the row also asks for the step.

### Reference edge at this crossing

The bench reads refd_delay_ps on the 4th edges of `ref` and `refd` and en_low_refd_delay_ps on the 20th. At slow and cold the replica's level converter copy misses the first reference edge while its coupling node settles, so the 4th `refd` edge belongs to the 5th `ref` edge (refd_delay_ps reads 11048 ps), and there is no 20th `refd` edge in the run, so `signoff sim` reports that the measure found nothing. From the second edge on, `refd` rises 1.01 to 1.04 ns after `ref`. The figure is a miss of the bench's edge count, not of the cell.

## Result

The row stays unmet. The best step is that of the cell as drawn, 35.1 ps mean (30.3 to 38.9 ps), with a width of 166.5 ps. A width chain change alone could meet the width, with about 1 ps of margin.
