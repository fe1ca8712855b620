# vmid settling through R1

## Cause

The vmid buffer charges C1 through the pump's preset switch and R1. At N = 10 and tt, R1 C1 is about 0.58 us, so vctrl needs at least 3.6 R1 C1, or 2.0 us, to come within 20 mV of vmid from 0.25 V, whatever the buffer can drive. With the five-transistor buffer, the schematic takes 2.3 us at tt, 3.2 us at slow and 1.5 us at fast (bench/bias.sp). The first cut had a 100 uA tail and gave 69 uA at slow with vmid 0.2 V low, short of 75 uA.

## Fix

The tail is now 120 uA, and the buffer gives 81 uA (source) and 86 uA (sink) at slow. The R1 C1 limit remains. The step that holds vctrl at vmid is 1.3 us long, so the band search will begin with vctrl up to about 0.1 V low unless the controller sets the code to 15 during the preset (R1 = 3.8 kOhm) or the first search window starts later.
