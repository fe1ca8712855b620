# Pump balance across vctrl and icp

The charge offset of slitx_cp under slitx_pfd drive must stay within 10 ps over the middle half of the control window (vctrl 0.775 to 1.125 V) and at icp 5 to 10. The cp bench (`signoff sim signoff/slitx.toml cp --corner CORNER`) reads it at icp 10 and vctrl 0.95 V only, as charge_offset_ps. With the PFD of the present cell it gives +2.54, -1.46 and +2.03 ps at tt, slow and fast.

## How it was run

The vctrl and icp cases were run with a scratch deck that holds only the cp bench's second pump: slitx_bias, slitx_pfd driven by two buf_4 cells from 100 ps edges with 30 fF of wire, slitx_cp and slitx_lpf, with vctrl held by a meter source. It integrates the meter current over three reference cycles from 32 ns and also prints the average of vdum less vctrl over them. It was run through `signoff sim` with a scratch configuration that lists the same cells. Offsets in picoseconds divide the charge per cycle by the cp bench's static current at icp 10 (14.97 uA at tt), or half of it at icp 5. Every figure is from the schematic, at tt unless stated.

## Analysis

With the present cells the scratch deck gives:

| Case | Charge per cycle | Offset | vdum less vctrl |
|---|---|---|---|
| icp 10, 0.775 V | +0.561 fC | +37.5 ps | -3.2 mV |
| icp 10, 0.95 V | +0.020 fC | +1.3 ps | -7.1 mV |
| icp 10, 1.125 V | -0.593 fC | -39.6 ps | -13.7 mV |
| icp 5, 0.95 V | -0.181 fC | -24.2 ps | -7.0 mV |

The offset falls by about 3.3 fC per volt of vctrl, and at icp 5 a charge of about -0.2 fC per cycle is left that the window difference no longer hides. Three sources can be told apart in the attempts below. They are read from the runs, not measured as a split:

- The replica amplifier holds vdum 3 to 14 mV below vctrl, more at high vctrl, where its output PMOS has the least headroom. When a steering pair changes path, the summing node, held by its 1 pF capacitor, meets a drain that is a few millivolts away, so the switch current steps for the length of the pulse. Where attempt 1 moved vdum, the charge followed it by 0.03 to 0.05 fC/mV.
- The weak turn-off edges of the steering drivers cross each switch's threshold at a time that depends on the summing node's voltage, which follows vctrl. Halving the weak lengths (attempt 2) removed most of the slope below 0.95 V.
- The summing-node capacitors themselves add a fixed down charge. Removing them (a screen, below) moved three of the four cases positive by 12 to 21 ps and left 0.775 V within 1 ps.

A trim of one driver length shifts the balance as a whole (see the crossing records). It cannot close a spread of 77 ps over the window, so the row needs each source made smaller, not cancelled against the others.

## Earlier attempts

The failure note "Pump offset under PFD drive" records three tried changes with figures at tt, icp 10 and 0.95 V unless stated (schematic, scratch testbench with the earlier PFD):

| Change | Offset |
|---|---|
| Steering switches driven straight from the PFD, Mdn and Mdnb at 0.5, 1 and 2 um | -13, -27 and -39 ps |
| 1 pF on nsum alone, on psum alone, on both, switches driven straight | +66, -55 and +38 ps |
| Mdn and Mdnb doubled to 2 um with the overlapping drivers | -18 ps at 1.125 V (from -41 ps), but +18 ps at 0.95 V |

## New attempts

| Attempt | Change | 0.775 V | 0.95 V | 1.125 V | icp 5 |
|---|---|---|---|---|---|
| As drawn | | +37.5 | +1.3 | -39.6 | -24.2 |
| 1a | Replica pair 16/1 um lvt, loads 8/1 um (from 8/0.5 and 4/0.5) | +39.1 | +4.3 | -65.1 | -18.9 |
| 1b | Replica pair 32/2 um lvt, loads 16/2 um | +40.5 | +5.4 | -117.6 | -16.8 |
| Screen | Cps and Cns removed | +38.2 | +13.7 | -21.3 | -3.5 |
| 2 | Weak driver devices halved in length (up-side PMOS 0.31 um, down-side NMOS 0.5 um) | +7.9 | -6.6 | -36.9 | -26.7 |
| 3 | Attempt 2 with Cps and Cns removed | +8.2 | -2.1 | -27.1 | -16.3 |

All figures are offsets in picoseconds at tt.

In attempt 1 the longer replica devices cut vdum's error at 0.95 V from -7.1 to -5.6 and -4.9 mV, but raised it at 1.125 V to -21.6 and -38.8 mV, because the wider output PMOS needs more headroom than vdd less vctrl leaves there. The high end then grew worse by 25 and 78 ps. A replica that tracks at 1.125 V needs a different output stage, for example a folded one, which was not tried.

Attempt 2 moves the low end from +37.5 to +7.9 ps and leaves the high end and icp 5 nearly as they were.

Attempt 3 gives the narrowest spread at tt, from +8.2 to -27.1 ps with -16.3 ps at icp 5, but it still misses at 1.125 V and at icp 5. It was run at slow as well, against the present cell:

| Cell at slow | 0.775 V | 0.95 V | 1.125 V | icp 5 |
|---|---|---|---|---|
| As drawn | +36.4 | -1.4 | -53.1 | -41.4 |
| Attempt 3 | +3.8 | -12.3 | -51.3 | -34.4 |

At slow it leaves the high end and icp 5 about where they were and moves the middle of the window out of the budget, which the present cell meets. With the cp bench it gives -9.3 ps at slow_cold and -11.5 ps at fast_hot_low (doc/attempts/crossing_cp_slow_cold.md). Every attempt leaves the current sources untouched, so iup_ua, idn_ua and match_pct stay as they were.

## Result

The row stays unmet. No attempt met every case at tt, so none was adopted, and the cell keeps its drivers, capacitors and replica. The present cell gives, in the scratch deck:

| Corner | 0.775 V | 0.95 V | 1.125 V | icp 5 |
|---|---|---|---|---|
| tt | +37.5 | +1.3 | -39.6 | -24.2 |
| slow | +36.4 | -1.4 | -53.1 | -41.4 |
| fast | +18.1 | 0.0 | -36.1 | -15.8 |

The worst figure is -53.1 ps at slow and 1.125 V. At 0.95 V and icp 10 the scratch deck reads 1.2 ps below the cp bench at tt, because it holds only the second pump. A fix would need a replica that tracks vctrl within about a millivolt up to 1.125 V and turn-off edges whose timing does not follow the summing nodes, for example drivers with equal strength in both directions and the overlap set by a delay, and the balance would then be set again at every corner and crossing.
