# Trim step at fast, hot and low supply

The row crossing_inj_fast_hot_low asks for the injector's trim steps within 20 to 25 ps at ff, 1.71 V and 105 C, with the fast corner's passives. The limit is the injector's budget in the Blocks table of the Slitx architecture. You run it with `signoff sim signoff/slitx.toml inj --corner fast --at temp=105 --at vdd=1.71`, as the crossings run does.

The cell as drawn gives a mean step of 16.34 ps, with steps of 15.2, 14.5, 14.8, 15.6, 16.8, 18.0 and 19.5 ps from code 0-1 to 6-7, and a width of 98.1 ps (scratch run of the inj deck with signoff's corner header and start-up lines, schematic). The width is within its budget.

## Analysis

The step is analysed in the attempt record for the trim step at the slow corner. Here the devices are fast and hot, and the supply is low. A2 pulls `d2` down in 59.4 ps at code 0 (99.4 ps at slow), the banks' plates sit at 1.12 V, and A3 switches when `d2` reaches 0.75 V at code 7, so the window is short and the current large. At the fast corner the cold temperature and the higher supply lengthen the step again, and the sizing of A3 and the banks was made there. At this crossing nothing offsets the fast devices.

## Attempts

The three attempts are those of the trim step at the slow corner. Their figures at this crossing are:

| Attempt | Change | Mean step (smallest to largest), ps |
|---|---|---|
| 1 | A3 and bank sizing, kept set (cell as drawn) | 16.3 (14.5 to 19.5) |
| 2 | A3 PMOS/NMOS 1.0/1.68 um | 24.3 (19.6 to 30.1) |
| 2 | A3 PMOS/NMOS 0.84/1.68 um | 26.6 (22.0 to 32.0) |
| 2 | A3 PMOS/NMOS 0.84/2.52 um | 31.4 (25.3 to 36.4) |
| 3 | A2 starved from `vrep`, A3 as drawn | 76.0 (39.1 to 92.7) |

A lower trip point of A3 lengthens the step here, but the steps then grow steeply with the code (1.44 to 1 with the lowest trip point) and the slow and cold step grows as well. With A3 at 1.0/1.68 um this crossing's mean falls inside 20 to 25 ps, while slow_cold reads 37.9 ps and slow 29.8 ps.

## Result

The row stays unmet. The best figure that keeps the other corners as they are is the cell as drawn, 16.34 ps mean (14.5 to 19.5 ps). Whether the short step matters to the loop depends on reach: with 16.34 ps the eight codes span 114 ps, against up to about 90 ps between the N = 5 and N = 10 lock points at the CI corners. The model has not been run at this crossing.
