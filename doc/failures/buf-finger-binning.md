# Output driver rejected by the model

The last output inverter was first drawn as nfet_01v8 W=5.04 nf=3 at L=0.15. ngspice stopped with "u0 at current temperature is not positive" in nshort_model.16.

## Cause

The kit chose the bin for the total width (nshort_model.16, 5 to 7 um). The fingers are 1.68 um wide, and with that width the bin's width terms push u0 below zero. This was read from the error and the bin limits, not traced further in the model.

## Fix

Wide devices are drawn as parallel devices of a width that has its own bin, for example three nfet_01v8 of W=1.68 side by side in slitx_buf's schematic (MNA1NA, MNA1NB and so on), each a symbol of its own.
