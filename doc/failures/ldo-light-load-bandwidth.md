# LDO crossover too low at light load

## Cause

With the output pole dominant, the crossover frequency follows the transconductance of the pass device. At a 0.2 mA ring current the pass device runs in weak inversion, and its gm at the slow corner gave only 18 to 32 MHz of crossover when the stage 1 tail was 200 uA and no bleeder was fitted. Raising the crossover with a higher stage 1 gain pushed the 3 mA crossover towards the pgate pole, and the phase margin at the fast corner fell below 50 degrees.

## Fix

A 400 uA bleeder (M10, mirrored from ibldo) keeps at least 0.6 mA in the pass device, which narrows the spread of its gm between light and heavy load. The tail was doubled to 400 uA and the lag resistor cut to about 700 Ohm, so the pgate pole moved up while the gain at crossover stayed the same.
