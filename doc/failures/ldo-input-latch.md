# LDO follower latched high near the top of the window

## Cause

The first cut of slitx_ldo used a regular pfet_01v8 mirror as the load of the NMOS input pair and a regular pfet_01v8 pass device. At the slow corner the mirror diode needs about 1 V of Vsg at 100 uA, so its drain sat near 0.7 V. Once vctrl passed about 1.2 V, the tail node of the pair rose above the drain of the feedback transistor, the pair stopped steering current, and vring jumped to 1.6 V with vctrl at 1.29 V (3 mA load, DC sweep of vctrl).

## Fix

The mirror and the pass device are now pfet_01v8_lvt. The mirror drain sits about 0.3 V higher, and the pass gate needs only about 0.85 V at 3.4 mA with 0.41 V across it, so both input transistors stay saturated up to 1.3 V. The dropout sweep in the ldo testbench now climbs smoothly through 1.3 V at every corner.
