# Preset charge at the other crossings

At the fast_hot_low (ff, 1.71 V, 105 C, res and cap low), ss_rclow and ff_rchigh crossings the preset took 1.60, 2.14 and 2.29 us (bias bench, make crossings, schematic) against the 1.4 us regulator-up step. These crossings miss for the reasons at the slow corner: C1 charged through R1, and the buffer slews first. The ff_rchigh crossing has the high passives (R1 C1 of about 0.71 us at N = 10) and -40 C.

The attempts are those of the attempt record "Preset charge of the filter". Attempt 3 (lvt transmission gate and R1 bypassed during preset) was run at each crossing:

| Crossing | Command | Before | Attempt 3 |
|---|---|---|---|
| fast_hot_low | `signoff sim signoff/slitx.toml bias --corner fast --at temp=105 --at vdd=1.71` | 1.60 us | 0.71 us |
| ss_rclow | `signoff sim bench/crossings.toml bias --corner ss_rclow` | 2.14 us | 0.75 us |
| ff_rchigh | `signoff sim bench/crossings.toml bias --corner ff_rchigh` | 2.29 us | 0.96 us |

Attempts 1 and 2 were not run at these crossings, because each missed at a corner already. Attempt 3 is adopted, and the row is met. The other bias figures at these crossings read the same as in the crossings run (ibcp_ua, vmid_v and vmid_source_ua checked), because slitx_bias was not changed.
