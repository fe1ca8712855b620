# Pump charge offset at slow and cold

The charge offset of slitx_cp under slitx_pfd drive must stay within 10 ps at the crossing slow_cold (ss, 1.71 V, -40 C, res and cap high), as at the corners. The cp bench reads it at icp 10 and vctrl 0.95 V. You can run the crossing with:

```
signoff sim signoff/slitx.toml cp --corner slow --at temp=-40
```

The sister row at fast_hot_low is recorded in doc/attempts/crossing_cp_fast_hot_low.md, and the two share their analysis and attempts.

## Analysis

The offset can be read as a timing difference of the steering drivers plus a fixed charge over the pump current, offset = dt + Q0 / Icp, where the drivers' weak device lengths set dt so that the two cancel at tt. The crossings move dt and Icp in different directions. With the present PFD the cp bench gives these offsets (schematic):

| Crossing or corner | Icp | Offset |
|---|---|---|
| tt | 14.96 uA | +2.54 ps |
| slow | 12.12 uA | -1.46 ps |
| fast | 18.66 uA | +2.03 ps |
| slow_cold | 13.02 uA | -13.12 ps |
| fast_hot_low | 15.71 uA | -15.00 ps |
| ss_rclow (bench/crossings.toml) | 16.13 uA | +6.91 ps |

The crossings span 21.9 ps, from +6.9 ps at ss_rclow to -15.0 ps at fast_hot_low, which is more than the 20 ps window. A change that shifts every offset by the same amount therefore cannot meet both ends. The PFD's shorter on-time (doc/attempts/pfd_on_time_slow.md) moved slow_cold from -10.0 to -13.1 ps and fast_hot_low from -14.4 to -15.0 ps, and ss_rclow from +7.7 to +6.9 ps. The record of the pump's balance across vctrl and icp (doc/attempts/pump_balance_offset.md) traces the spread to the replica's error, the weak turn-off edges and the summing-node capacitors.

## Attempts

| Attempt | Change | slow_cold | fast_hot_low | ss_rclow | Run |
|---|---|---|---|---|---|
| 1 (earlier) | Up-side pull-up length 0.5, 0.6, 0.62 and 1 um | | | | failure note "Pump offset under PFD drive", tt, slow and fast only: -18 / +3.3 / +83 ps at tt for 0.5 / 0.62 / 1 um |
| As drawn, present PFD | Pull-up length 0.62 um | -13.12 | -15.00 | +6.91 | cp bench |
| 2 | Pull-up length 0.65 um | -4.86 | -9.87 | +14.02 | cp bench, scratch configuration with the same cells |
| 3 | Weak driver lengths halved and Cps, Cns removed | -9.31 | -11.47 | not run | cp bench, scratch configuration with the same cells |

Attempt 1 set the present length at the corners only. Attempt 2 shifts the crossings by +5.1 to +8.3 ps, so slow_cold and fast_hot_low are met, but ss_rclow moves to +14.0 ps, outside the window. The length is a trim of dt and cannot shrink the spread.

Attempt 3 takes out the two sources that the pump's record found to move the offset, rather than trimming it. It meets slow_cold with -9.3 ps but leaves fast_hot_low at -11.5 ps. In the scratch deck of the pump's record it also moved the slow corner at 0.95 V to -12.3 ps, so ss_rclow was not run.

## Result

The row stays unmet. The best figure that keeps every other crossing and corner within 10 ps is that of the present cell, -13.1 ps at slow_cold (cp bench, schematic, with the PFD of the present cell).
