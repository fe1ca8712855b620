# Preset charge at slow and cold

## Case

The bias bench at the slow_cold crossing (ss, 1.71 V, -40 C, res and cap high) takes 8.98 us to bring vctrl from 0.25 V to within 20 mV of vmid through the pump's preset switch and R1 at N = 10. The slow corner takes 3.2 us, and the other crossings take 1.6 to 2.3 us, which is the R1 C1 limit already recorded in the note on vmid settling. The regulator-up step of the sequence is 1.4 us (70 cycles of clk_sys). The bias cell itself starts and holds vmid at 0.900 V there, and its buffer sources 85 uA and sinks 96 uA.

## Cause

A scratch copy of the slow_cold bias deck, with vctrl and vmid read at fixed times, shows that vctrl reaches 0.71 V in 0.2 us and then closes on vmid with a time constant of 4 to 5 us, far longer than R1 C1 (about 0.7 us there). At 2 to 3 us about 90 mV lies across the path while C1 takes under 3 uA, so the path is about 30 kOhm, most of it in the preset transmission gate (NMOS 4/0.15 um, PMOS 8/0.15 um, standard threshold). With its gates at 1.71 V and 0 V and both terminals near 0.85 V, neither device is properly on at ss and -40 C. vmid itself had settled within 1 mV of its final value by 6 us.

## Fix

The preset transmission gate in slitx_cp is now of lvt devices (NMOS 16/0.15 um, PMOS 16/0.35 um), and an NMOS (Mpsb) ties c1b to vss while preset is high, so R1 is out of the charge path. The bias bench gives 1.05 us at this crossing, and 0.71, 0.75 and 0.96 us at fast_hot_low, ss_rclow and ff_rchigh. The lvt gate alone gave 1.75 us here, and the bypass alone 6.06 us (attempt record "Preset charge of the filter").
