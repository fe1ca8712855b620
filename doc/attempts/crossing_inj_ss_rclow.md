# Trim step at ss with low passives

The row crossing_inj_ss_rclow asks for the injector's trim steps within 20 to 25 ps at ss, 1.71 V and 105 C with the kit's resistors and capacitors at their low corner. The limit is the injector's budget in the Blocks table of the Slitx architecture. You run it with `signoff sim bench/crossings.toml inj --corner ss_rclow`, as the crossings run does.

The cell as drawn gives a mean step of 21.3 ps, with steps of 25.5, 23.4, 21.3, 20.2, 19.7, 19.6 and 19.7 ps from code 0-1 to 6-7, and a width of 134.0 ps (scratch run of the inj deck with signoff's corner header and start-up lines, schematic).

## Analysis

The delay line holds no kit resistor or capacitor, so these figures repeat the slow corner's to 0.1 ps. Only the replica path, which holds the MIM capacitors and the converter copy's resistors, moves (refd_delay_ps 1048.6 ps against 1072.9 ps at slow). The analysis of the step is therefore that of the trim step at the slow corner, and the row is met exactly when inj_lsb_slow is met.

## Attempts

The three attempts are those of the trim step at the slow corner, and their slow figures hold here. With the width chain changes of the record for slow and cold, this crossing again repeated the slow corner (width 113.7 ps with e3's NMOS at 1.68 um).

| Attempt | Change | Mean step (smallest to largest) at slow, ps |
|---|---|---|
| 1 | A3 and bank sizing, kept set (cell as drawn) | 21.3 (19.6 to 25.5) |
| 2 | A3 PMOS/NMOS 1.0/1.68 um | 29.8 (28.0 to 33.1) |
| 2 | A3 PMOS/NMOS 0.84/2.52 um | 39.6 (37.2 to 42.2) |
| 3 | A2 starved from `vrep`, A3 as drawn | 88.4 (56.6 to 115.1) |

## Result

The row stays unmet with the cell as drawn, 21.3 ps mean (19.6 to 25.5 ps), as at the slow corner.
