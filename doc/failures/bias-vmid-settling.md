# vmid settling through R1

## Cause

The vmid buffer charges C1 through the pump's preset switch and R1. At N = 10 and tt, R1 C1 is about 0.58 us, so vctrl needs at least 3.6 R1 C1, or 2.0 us, to come within 20 mV of vmid from 0.25 V, whatever the buffer can drive. With the five-transistor buffer, the schematic takes 2.3 us at tt, 3.2 us at slow and 1.5 us at fast (bench/bias.sp). The first cut had a 100 uA tail and gave 69 uA at slow with vmid 0.2 V low, short of 75 uA.

## Fix

The tail is now 120 uA, and the buffer gives 81 uA (source) and 86 uA (sink) at slow.

The R1 C1 limit was then taken out of the preset path. While preset is high, an NMOS in slitx_cp (Mpsb, 10/0.15 um) ties c1b to vss, so C1 charges straight from vmid with R1 bypassed, and the preset transmission gate is now of lvt devices (NMOS 16/0.15 um, PMOS 16/0.35 um), which stay on near mid-rail at slow and cold. The bias bench gives 0.82 / 1.16 / 0.59 us at tt / slow / fast, inside the 1.4 us regulator-up step (70 cycles of clk_sys). The attempt record "Preset charge of the filter" gives the runs and what each part of the change gained.
