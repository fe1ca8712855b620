# Band search fails on the extracted ring at slow

With the ring's layout extracted, the loop bench at slow stopped in its model run with "no lock at N = 10": the sequencer ended the band search in cal_fail 3.99 us after enable (signoff sim, extracted ring, fast ngspice).

## Cause

The extraction adds about 55 fF to each ring node, half of it the top plates' coupling to their own bottom plates and the rest the met3 tracks, the met1 verticals and the bottom plates' capacitance to the substrate. Band 0, which carries no bank capacitance, lost the most: at slow and vmid (0.904 V) it ran at 715 MHz against about 1.0 GHz on the bare schematic. The search counts 32 reference cycles of div and allowed an end band to miss its target by 8 counts, so band 0 needed 750 MHz. The other end also lies away from vmid: band 7 at fast runs at 535 MHz at vmid. The ring therefore cannot meet both ends of the range near vmid at every corner, and the lock points move along vctrl, where the control window reaches them (band 0 gives 1.0 GHz at 1.02 V at slow).

Scaling the stage devices does not help. Twice the width brought band 0 at slow and vmid only to 950 MHz and would have raised band 7 at fast by about 60 %.

## Fix

The band search accepts an end band that misses by up to 12 of its 32 counts (rtl/slitx_ctrl.sv, BAND_END_MISS), and acquisition pulls vctrl to the lock point. Two logic bench cases hold the new limit: band 0 at 70 % of 1.0 GHz at vmid locks on band 0, and at 55 % it ends in cal_fail. The layout was also made narrower (two plate columns to a slice in place of three, 43.5 um of track in place of 64.8 um), which cut the node load by 2 fF.
