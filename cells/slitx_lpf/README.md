# slitx_lpf

slitx_lpf is the loop filter. It is a series RC (R1, C1) from vctrl to vss with a shunt ripple capacitor C2, and R1 is set by the divider code n[3:0] so that R1 = 57.5 kOhm / N. The pump current grows with N, so R1 in proportion to 1/N keeps the loop gain the same at every N.

## Design

C1 is 56 cap_mim_m3_1 units of 30 x 30 um (50,400 um2) from vctrl to its lower plate c1b, which is a port so that slitx_cp can move the trim's extra down charge across C1 with R1 bypassed. C2 is one 17 x 17 um unit from vctrl to vss, about C1/150.

R1 is four legs from c1b to vss in parallel. Each leg is a string of identical res_high_po units (W = 1.41 um, L = 29.75 um, about 7.17 kOhm) in series with an NMOS switch at the vss end, because the cell has no vdd. The legs hold 8, 4, 2 and 1 units for n0, n1, n2 and n3, and their switches are 1, 2, 4 and 8 parallel devices of W = 2 um. The switch resistance therefore scales with the leg, so every leg, switch included, is an exact binary multiple of the n3 leg, and R1 stays in proportion to 1/N. The switch sources sit at vss and their drains within about 90 mV of it, so each switch is fully on with its gate at 1.8 V.

The schematic and symbol are edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | filter node, driven by slitx_cp, read by slitx_ldo |
| c1b | inout | C1's lower plate and the top of R1, driven by slitx_cp's dnx path |
| vss | inout | ground |
| n3, n2, n1, n0 | in | divider code N, 1.8 V levels from slitx_ctrl |

Code 0 leaves R1 open. The controller must never apply it while the pump runs.

## Results

The testbench bench/lpf.sp holds vctrl at 0.95 V with an AC source and reads the admittance at 1 and 10 MHz. Because 1/Re(Y) = R1 + 1/(w^2 C1^2 R1), the two frequencies give R1 and C1 exactly, and C2 follows from Im(Y). Figures are from the schematic, run with `signoff sim signoff/slitx.toml lpf --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| r1_n5_kohm | 11.51 | 13.60 | 9.62 |
| r1_n6_kohm | 9.58 | 11.31 | 8.01 |
| r1_n7_kohm | 8.22 | 9.71 | 6.87 |
| r1_n8_kohm | 7.19 | 8.49 | 6.01 |
| r1_n9_kohm | 6.39 | 7.56 | 5.34 |
| r1_n10_kohm | 5.75 | 6.79 | 4.81 |
| c1_pf | 100.6 | 109.7 | 89.7 |
| c2_pf | 0.66 | 0.75 | 0.58 |

R1 moves by about +18% and -16% with the resistor corner. The pump current is made from a voltage across res_high_po in slitx_bias, so it moves the other way and Icp x R1 holds (see slitx_cp).

The figures include the 15 fF wire load cw_vctrl and the parasitics of the kit's MIM and resistor models. They do not include layout.
