# PFD on-time

## Cause

The first cut formed the reset AND from the buffered outputs up and dn and delayed it with a sky130_fd_sc_hd__clkdlybuf4s15_1. At zero skew the up and dn pulses were 535 ps wide at tt (schematic, scratch run), because the reset loop then contained the output drivers, about 110 ps of delay cell and the flop's reset-to-output delay. Scaled by the delay spread of the kit cells, the slow corner would have been near 0.75 ns, far over the 0.5 ns on-time that the pump's balance offset allows.

## Fix

The reset NAND and the arbiter latch now take the flop outputs (upq, dnq) ahead of the drivers, and the delay after the NAND is a buf_1 followed by two inv_2. The delay from the later flop output to RESET_B is set to just over 150 ps at the fast corner. Larger drivers on the tap or on RESET_B were tried and made the loop slower, because their input capacitance loads the stage before.

Note that the kit cells' delay varies by about 1.77 to 1 between the slow and the fast corner, so a reset delay of at least 150 ps at fast and an on-time under 0.5 ns at slow leave a window of only a few picoseconds. See the cell's results for where the design sits in it.

## Second fix

The cell as described above still gave 505 to 507 ps at slow. The on-time is the reset delay plus the flops' reset-to-output delay, and the latter depends on the load on upq and dnq. The arbiter latch was therefore moved off upq and dnq onto refd and div, which leaves each flop output with one gate input less. The reset-to-output delay fell from 218.9 to 211.4 ps at slow, and the on-time to 491.4 / 493.9 ps (up / dn), with the reset delay at 156.6 ps at fast (pfd bench, schematic). The attempts, including larger flops and a larger reset NAND, which both made the on-time longer, are recorded in doc/attempts/pfd_on_time_slow.md.
