# Trim step shrank at the upper codes

With a minimum-size inverter after the trimmed node `d2`, the step fell from 24 ps at code 0 to 17.5 ps at code 7 (tt). The inverter drove the NAND3 and the width chain directly, so the slower `d2` edge at high codes moved the point at which the gate switched.

Fix: `d2` is followed by three restoring inverters (A3 to A5) before the gate, so the gate always sees the same edge. The pulse width became independent of the code (113 ps at every code, tt), and the step spread fell to 20.6 to 23.1 ps.
