# Pump balance window

## Cause

With both sides pulsed for 0.5 ns, the up side delivered the charge of a 458 ps window and the down side that of a 505 ps window at tt (schematic, bench/cp.sp), which gave 48 ps of offset. The switch size made no difference (1 to 4 um tried). Mup conducts only while upb is below about 0.4 V, and Mdn only while its gate is above about 1.4 V, so each window is the width of one pulse polarity near the far rail. The kit drivers rise faster than they fall, so the high pulse on up and dn is about 70 ps wider than the low pulse on upb and dnb. The PFD's own drivers have the same property.

## Fix

Mdn and Mdnb are now driven through local inverters from dnb and dn, so both sides take their window from a low pulse (upb and dnb). The inverters have a weak PMOS and a strong NMOS, which sets the down window equal to the up window at tt. The charge offset is -1.1 ps at tt.

The fix does not hold over the corners. The charge offset is +22 ps at slow and -25 ps at fast, because the local inverter and the kit drivers change their rise and fall delays differently.

An all-NMOS steering stage (lvt switches driven by up and dn, so both sides switch at the same threshold) was also tried. It cannot be used at 1.8 V: the up switch needs its source at vctrl and its gate at vdd, which left the PMOS cascodes no headroom, and the up current fell to 6 uA at slow with vctrl at 0.95 V.

The open item is a steering stage whose windows do not depend on the edge rates, for example with both main switches driven from one polarity of the PFD outputs through matched local drivers. It must be tuned with slitx_pfd driving the pump.

The steering drivers were later rebuilt and tuned with slitx_pfd in place, as described in the note "Pump offset under PFD drive".
