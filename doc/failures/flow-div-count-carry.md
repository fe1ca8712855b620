# Divider-side count too slow for the stock flow at the slow corner

## Cause

The first runs of flow/run.sh left setup slack of -0.88 ns (the kit's half-adder map) and -0.27 ns (adders mapped by ABC) on the div clock at the slow corner. The worst paths ran from binary_div[0] or [1] to binary_div[8] in slitx_counter: a 9-bit increment with the gate enable, six gates deep after a 0.75 ns clock-to-output, against the 2.5 ns period that div takes in band 0 at vmid at the fast corner with N = 5. The flow's repair left these paths unmet in the step after the clock tree and after global routing. Figures are from the OpenSTA reports of those scratch runs on the ss_100C_1v60 Liberty.

## Fix

The count now steps its upper five bits on a carry out of the low four that is registered one div edge early (low_full), so no path spans more than a 5-bit increment. The count sequence is unchanged, and the logic bench (31 cases) and the counter, logic and reset tests pass on the new counter. Adders are mapped by ABC (ADDER_MAP_FILE left empty) because the half-adder chain was slower.
