# PFD on-time at the slow corner

The pump's balance budget allows the PFD an on-time under 0.5 ns at zero skew, while the reset delay of slitx_pfd must stay at least 150 ps at every corner so that there is no dead zone. Both figures come from the pfd bench (`signoff sim signoff/slitx.toml pfd --corner CORNER`), as ton_max_ps and reset_delay_ps. As first drawn, the cell gave 507.3 ps at slow.

## Analysis

At zero skew the up pulse lasts from the rise of upq to its fall after the reset, so the on-time is the reset delay plus the flops' reset-to-output delay, and the output drivers add almost nothing. A scratch deck that runs the bench circuit at zero skew alone (same drive and loads, read through `signoff sim` with a scratch configuration) split the first cut as follows:

| Part | slow | fast | Ratio |
|---|---|---|---|
| Reset delay (upq rising to RESET_B falling) | 285.4 ps | 159.9 ps | 1.78 |
| Reset-to-output (RESET_B falling to upq falling) | 218.9 ps | 113.0 ps | 1.94 |
| On-time of up | 505.1 ps | 264.9 ps | 1.91 |

With the reset-to-output delay as it was, the reset delay at slow had to lie between 267 and 281 ps to meet both figures, which is a window of about 8 ps at fast. Trimming the reset chain alone can land in it, but any load added to upq or dnq later would move it out again. The better lever is the reset-to-output delay, which depends on the load on upq and dnq. Each flop output drove an inv_1, the pass gate into an inv_2, two reset NAND inputs and one latch NAND input.

## Attempts

Every figure is from the schematic. The screening runs used the zero-skew scratch deck at slow and fast, and the adopted change was then run with the pfd bench at all three corners.

| Attempt | Change | On-time at slow (up / dn) | Reset delay at fast | Reset-to-output at slow |
|---|---|---|---|---|
| As drawn | | 505.1 / 507.3 ps | 159.9 ps | 218.9 ps |
| 1 | State flops xfu and xfd as dfrtp_2 | 518.8 / 520.8 ps | 146.2 ps | 256.4 ps |
| 2 | Reset NAND xnr and its dummy xnx as nand2_2 | 513.0 / 515.5 ps | 156.4 ps | 232.0 ps |
| 3 | Arbiter latch xla and xlb taken off upq and dnq and driven by refd and div | 491.4 / 493.9 ps | 156.6 ps | 211.4 ps |

Attempt 1 fails both figures. The larger flops load RESET_B more, so their reset-to-output delay grows by 37 ps, and the reset delay at fast falls below 150 ps. dfrtp_4 flops were also screened and gave 598.6 ps at slow with 139.2 ps at fast.

Attempt 2 speeds the reset NAND by 4.5 ps at slow, but its larger inputs load upq and dnq, which costs 13 ps of reset-to-output delay.

Other screens of the reset chain all lengthened the on-time at slow: a buf_2 for the delay buffer xdl (533.7 ps) and an inv_4 for the RESET_B driver xir (521.3 ps), because their inputs load the stage before.

Attempt 3 removes one gate input from each flop output. The reset-to-output delay falls by 7.5 ps at slow and the reset delay by 6.6 ps, because the sharper upq edge also speeds the reset NAND. The same move keeps the flops' clock paths out of the lead decision, which the threshold row needs (see the record for pfd_threshold_mismatch), and for that row the latch gates were then made nand2_4. The figures below are from the pfd bench with nand2_4 latch gates on refd and div:

| Figure | Budget | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| ton_min_ps | | 359.9 | 350.0 | 505.1 | 491.4 | 264.9 | 257.4 |
| ton_max_ps | at most 500 | 361.1 | 351.4 | 507.3 | 493.9 | 265.0 | 257.6 |
| reset_delay_ps | at least 150 | 209.2 | 204.4 | 285.4 | 278.8 | 159.9 | 156.6 |
| lead_threshold_ps | -10 to 10 | -0.63 | -0.13 | -1.13 | -0.13 | -0.38 | -0.13 |
| complement_skew_ps | | 2.4 | 1.9 | 11.2 | 10.2 | 15.8 | 16.5 |
| deadzone_gain | above 0 | 1.10 | 1.08 | 1.26 | 1.04 | 1.20 | 1.11 |

The figures before the change at tt are the cell's published results from the same bench. Those at slow and fast were run again here. The crossings were not run again with the change. The first cut gave 478.0 ps at slow_cold and a reset delay of 206.2 ps at fast_hot_low, so the slow and fast corners bound both figures.

## Result

Attempt 3 is adopted with nand2_4 latch gates. The on-time is 493.9 ps at slow, and the reset delay is 156.6 ps at fast, so the row is met with 6.1 ps and 6.6 ps to spare (pfd bench, schematic). The pulses are about 3 % shorter at every corner. The pump therefore sees slightly narrower up and dn pulses, and refd and div each carry one nand2_4 input more.
