# Divider output dips on every clock edge

## Cause

The first cut of slitx_div fed the output flop from q0 of the counter, so div was high for about half of each division and low for the rest. While a TSPC flop holds a 0 with D low, its precharged second stage is still high when the clock rises, and the third-stage pull-down conducts until that node discharges. With the 2 um stack that the output flop needs for a short clock-to-output delay, the inverted output fell to 0.63 V and div rose to 0.19 V on every divclk edge (schematic, tt, 1 GHz, N = 7). The kit flop in the PFD did not clock on it at tt, but the dip grows with a faster process and a colder die.

## Fix

The output flop now takes div_data, the NAND of q0 and the complement of q1, which is low only in the counter state 10..0. div is therefore low for exactly one divclk cycle in N, and the output flop never holds a 0 with D low. Its replica copy has D tied high, so it never meets the case either. The counter flops still dip while they hold a 0, but they only drive the next flop and the taps.
