# Met3 spacing errors between edge pins and a power strap

## Cause

With the die sized from a 40 % core utilisation (about 179 um square), the last met4 VSS strap of the platform's grid (pitch 27.14 um, offset 13.57 um) landed at the right edge of the core. Its via stack put met3 within spacing of the met3 pins that the I/O placer set on that edge, and the detailed router ended its stubborn-tile passes with 8 met3 spacing violations (band[1], lol, n[2], cfg_wdata[7] and others against VSS). An earlier run with a slightly smaller netlist had routed clean, so the error came and went with the die size.

## Fix

flow/config.mk sets the die to 210 um square and the core to 190 um, seven strap pitches, with a 10 um ring. The outer straps then sit about 13 um inside the core, and more than 20 um from the pins.
