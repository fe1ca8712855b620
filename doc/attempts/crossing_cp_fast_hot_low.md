# Pump charge offset at fast and hot at low supply

The charge offset of slitx_cp under slitx_pfd drive must stay within 10 ps at the crossing fast_hot_low (ff, 1.71 V, 105 C, res and cap low), as at the corners. The cp bench reads it at icp 10 and vctrl 0.95 V. You can run the crossing with:

```
signoff sim signoff/slitx.toml cp --corner fast --at temp=105 --at vdd=1.71
```

## Analysis

This row shares its cause with the row at slow and cold, whose record (doc/attempts/crossing_cp_slow_cold.md) gives the offsets at every corner and crossing. With the present PFD the offset is -15.0 ps here, at 15.71 uA, against +6.9 ps at ss_rclow. The crossings span 21.9 ps, more than the 20 ps window, so no change that shifts every crossing by the same amount can meet this row without losing ss_rclow. The PFD's shorter on-time moved this crossing from -14.4 to -15.0 ps.

## Attempts

The attempts are those of the slow and cold row, run at this crossing too:

| Attempt | Change | fast_hot_low | ss_rclow | Run |
|---|---|---|---|---|
| 1 (earlier) | Up-side pull-up length 0.5, 0.6, 0.62 and 1 um | | | failure note "Pump offset under PFD drive", corners only |
| As drawn, present PFD | Pull-up length 0.62 um | -15.00 | +6.91 | cp bench |
| 2 | Pull-up length 0.65 um | -9.87 | +14.02 | cp bench, scratch configuration with the same cells |
| 3 | Weak driver lengths halved and Cps, Cns removed | -11.47 | not run | cp bench, scratch configuration with the same cells |

Attempt 2 meets this crossing by 0.1 ps and loses ss_rclow by 4.0 ps.

Attempt 3 comes closest without a trim, at -11.5 ps, and meets slow_cold with -9.3 ps, but in the scratch deck of the pump's record it moved the slow corner at 0.95 V to -12.3 ps.

## Result

The row stays unmet. The best figure that keeps every other crossing and corner within 10 ps is that of the present cell, -15.0 ps at fast_hot_low (cp bench, schematic, with the PFD of the present cell).
