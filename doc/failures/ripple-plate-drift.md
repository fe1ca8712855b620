# Ring drift from floating bank plates in the ripple bench

## Cause

The first ripple run at the slow corner (band 0, vctrl 0.904 V, schematic) started every node from the operating point, so the plates of the switched-off bank capacitors began at 0 V. Their switches are off and a plate moves only by leakage, so the plates were still charging through the whole run and the ring sped up by about 0.85 % between 0.2 and 1.2 us (mean 1008.6 MHz against 1000.1 MHz read at 40 to 56 ns). The bench printed fdev_pct = 0.348, over the 0.25 % limit, although the ripple on vring was only 0.39 mVpp, which at the ring's gain moves it by about 0.06 %. The duty bench met the same drift. Its ring ran up through the reference frequency while injection was pulling it in, and it did not lock.

## Fix

Both benches now start each floating plate at the voltage of its ring node, which leaves the capacitor uncharged as it is on average in steady oscillation. In a scratch run of the ripple circuit without ripple (slow corner, band 0, vctrl 0.904 V) the ring then ran at 1025.74 MHz at 80 ns and 1025.75 MHz at 150, 220 and 280 ns. The ring now ties each off plate to its own node through a PMOS (see the note on floating bank plates in slitx_ring), so its operating point puts the plates at these start values anyway, and a band change no longer leaves a plate floating.
