# Trim step moved with the corner

The trim step is the charge that the switched banks take from `d2` between its start and the trip point of A3, divided by the pull-down current of A2. With a plain gate capacitor the step scales with the inverter delay, which is about 1.8 times longer at the slow corner than at tt, so no single size gives 20 to 25 ps at every corner.

Because the banks sit behind NMOS switches, a plate charges only to about vdd minus the switch threshold. The charge that a bank gives up before `d2` reaches the trip point of A3 therefore falls at the slow corner (lower vdd) and rises at the fast corner, and the trip point of A3 sets how strongly this offsets the slower drive. A3 and the bank were sized over five sets of schematic runs of the bench `inj` (signoff sim, each code held for two reference periods):

| A3 NMOS/PMOS (um) | Bank unit W (um) | lsb_ps tt | lsb_ps slow | lsb_ps fast |
|---|---|---|---|---|
| 0.84/1.68 | 2.0 | 21.5 (20.6 to 23.1) | 17.1 (13.9 to 22.0) | 25.5 (21.6 to 28.7) |
| 1.68/0.84 | 1.4 | 30.7 (29.5 to 31.9) | 34.1 (32.0 to 38.2) | 27.7 (26.1 to 28.9) |
| 1.68/0.84 | 1.03 | 22.8 (21.9 to 24.2) | 26.0 (24.3 to 29.9) | 20.3 (19.3 to 21.2) |
| 1.26/1.26 | 1.3 | 21.0 (20.0 to 22.4) | not run | 20.9 (19.5 to 22.5) |
| 1.26/1.26 | 1.39 | 22.4 (21.3 to 23.8) | 21.4 (19.7 to 25.5) | 22.4 (20.8 to 24.1) |

The brackets give the smallest and largest step over codes 0 to 7. The final cell uses the last row. At the slow corner its smallest and largest steps still miss 20 to 25 ps by 0.3 and 0.5 ps, and that stays open.

The compensation relies on the switch threshold tracking A2's drive. Mismatch between the switches and A2 has not been simulated.
