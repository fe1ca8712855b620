# LDO rejection low at the top of the window

## Cause

With a 200 um pass device, the slow corner left only 0.41 V across it at vring = 1.3 V and 3 mA, so it ran close to the linear region and its gm/gds fell. The rejection at 1 MHz was 26.8 dB there (scratch copy of the ldo testbench with vctrl at 1.3 V and a 10 uA ibldo), although it held 38 dB and more inside the middle half of the window.

A first attempt widened the pass device to 260 um and raised the tail to 600 uA. The larger tail current lowered the mirror drain by the extra Vsg of M7, the feedback transistor M5 fell into the linear region at 1.3 V in, and the rejection at 0.2 mA dropped to 25 dB.

## Fix

The pass device is 260 um wide, the mirror devices are twice as wide (so their Vsg stays low at 300 uA), the tail is 600 uA and R1 is about 500 Ohm, so the pgate pole keeps up with the larger gate capacitance. C2 grew to 25 pF to hold the phase margin at the fast corner. The rejection at 1.3 V and 3 mA is now about 34 dB at the slow corner.
