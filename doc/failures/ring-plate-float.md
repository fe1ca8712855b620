# Ring period drift from floating bank plates

## Cause

slitx_ring switches each bank capacitor at its lower plate, with an NMOS to vss. While a switch was off, nothing held that plate. It followed its ring node through the capacitor and dipped to about 0 V once a cycle, where the off switch conducted backwards and its drain junction leaked. These small currents were all that set the plate's DC level, so the plate settled over microseconds after the start and after every band change, and the ring period drifted while it did. The benches that needed a steady ring started the plates at their node voltage, which hid the drift but left it in the cell.

The ring drift run (`make ring-drift`, schematic, vctrl 0.95 V, band bits as in the osc bench) shows it on the ring before the fix. The table gives the change of the mean period from the 30 to 60 ns window to the 270 to 300 ns window.

| Corner | Band | Period at 30 to 60 ns (ps) | Change to 270 to 300 ns (%) |
|---|---|---|---|
| tt | 1 | 985.3 | -0.102 |
| slow | 1 | 1295.5 | -0.128 |
| slow | 6 | 3568.5 | -0.008 |

Band 6 has only its smallest capacitor off, so it drifts least.

## Fix

Every plate now has a PMOS tie (pfet_01v8_lvt, MTn_0 to MTn_2) from the plate to its own ring node, gated by the same band bit as its switch. When the bit is low, the tie holds the capacitor's DC voltage at zero, and the plate swings with its node (0.04 to 1.0 V in band 1 at tt with vring at 0.96 V). The switch then sees Vgs = 0 and a drain that never goes below ground, so it stays off and its junction stays reverse biased over the whole swing. When the bit is high, the tie's gate is at 1.8 V, above any voltage on its source or drain, so the tie is off and the switch holds the plate at vss as before.

Because both ends of a tie move together, no signal current flows through it, and it can be made strong enough to settle the plate quickly. Its gate capacitance does load the node while it is on, so its width follows the plate capacitance (0.42, 0.84 and 1.68 um at the minimum length of 0.35 um) and no further. A tie to vring was not used, because the plate would then swing up to 1.5 times vring, which forward biases the PMOS drain into its n-well.

The ties cost speed. In the osc bench at tt the band 1 frequency at vctrl 0.95 V fell from 1014 to 986 MHz and band 0 from 1482 to 1414 MHz, and the range and overlap rows keep wide margins at every corner (the ring's README lists the figures).

After the fix the same runs give:

| Corner | Band | Period at 30 to 60 ns (ps) | Change to 270 to 300 ns (%) | Largest spread of the 30 ns windows (%) |
|---|---|---|---|---|
| tt | 1 | 1014.907 | +0.00006 | 0.00012 |
| slow | 1 | 1335.040 | +0.00012 | 0.00028 |
| slow | 6 | 3584.045 | +0.00043 | 0.00061 |

## Start-up of the regulator and converters

The first runs of the ring drift deck started the regulator and the level converters from the operating point as well. The period then still rose by about 0.03 % between 30 and 110 ns at tt with the plates already flat, because vring settled by 0.13 mV after 30 ns and the converters' coupling capacitors charged with their 100 ns time constant (pending row converter_settling). The deck now presets the regulator's nodes and each converter input from a 200 ns seed run, so that only the ring starts from its operating point.
