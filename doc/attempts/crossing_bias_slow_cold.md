# Preset charge at slow and cold

At the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high) the preset must bring vctrl from 0.25 V to within 20 mV of vmid in the 1.4 us regulator-up step, as at every corner. As first drawn it took 8.98 us (bias bench, make crossings, schematic), because the preset transmission gate of standard devices was nearly off with both terminals near 0.9 V. A scratch copy of the charge section put the gate at about 25 kOhm there, against about 4 kOhm at slow.

The three attempts are those of the attempt record "Preset charge of the filter", run with `signoff sim signoff/slitx.toml bias --corner slow --at temp=-40`:

| Attempt | Change in slitx_cp | vmid_charge_us at slow_cold |
|---|---|---|
| 1 | R1 bypassed during preset (Mpsb, 10/0.15 um, c1b to vss) | 6.06 us |
| 2 | Gate of lvt devices (NMOS 16/0.15 um, PMOS 16/0.35 um), R1 in the path | 1.75 us |
| 3 | Both | 1.05 us |

Attempt 3 is adopted, and the row is met. The bias cell itself holds vmid at 0.900 V there, and its buffer sources 85 uA and sinks 96 uA, as before.
