# slitx_pfd

slitx_pfd is the tristate phase-frequency detector of the Slitx loop, with the lead arbiter that the trim search reads. It is built from kit standard cells and four pass-gate transistors.

## Design

Two sky130_fd_sc_hd__dfrtp_1 flops have D tied high and are clocked by refd and div. Their outputs (upq, dnq) set up and dn. When both are set, a NAND2 goes low and, after a buf_1 and two inv_2, clears both flops through RESET_B. The delay from the later flop output to RESET_B is at least 150 ps at every corner, so both pulses always reach full swing and there is no dead zone.

up and dn are driven by an inv_1 and an inv_2. Their complements upb and dnb pass through a pass gate and an inv_2, so that at tt each pair crosses within a few picoseconds and the pump can steer its currents differentially. The pass gate is sized to match the delay of the inv_1.

The arbiter is an SR latch of two cross-coupled nand2_4 gates. Each takes its request (refd or div) on the A pin, so the two halves are identical. The first input to rise pulls its own latch output low and holds the other high. A dfrtp_1 captures arb_dn on the rising edge of a buffered tap of the reset delay, which comes after both flops have set. lead is high when refd came first. A second flop on arb_up is a dummy that makes the loads on the two halves equal.

The latch sees refd and div ahead of the state flops, so the clock paths of the flops, whose small devices dominate the threshold's spread under mismatch, are not part of the decision. The nand2_4 size lowers the latch's own offset. Taking the latch off upq and dnq also shortens the on-time, because the flops' outputs carry one gate less.

The reset NAND takes upq and dnq rather than up and dn, so the different gate loads that the pump puts on up and dn do not move the reset. A second reset NAND with swapped inputs is a dummy that loads upq and dnq alike.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| refd | input | reference edge from the replica path, rising edge active |
| div | input | divider output, rising edge active |
| up | output | high while refd leads |
| upb | output | complement of up |
| dn | output | high while div leads |
| dnb | output | complement of dn |
| lead | output | 1 when refd rose first in the last comparison |

## Loads

Each of up, upb, dn and dnb carries a 15 fF wire load (100 um to the pump) in the schematic and is meant to drive one pump input of a few femtofarads. lead carries 30 fF (200 um to the logic) and a single logic input. refd and div each load their driver with one dfrtp_1 clock pin and one nand2_4 input.

## Results

The figures below come from the schematic with its wire loads, run with `signoff sim signoff/slitx.toml pfd --corner CORNER`. The pump's input devices are copied into the bench, and refd and div are driven by buf_4 cells from 100 ps edges with 30 fF of wire each.

| Figure | tt | slow | fast | Requirement |
|---|---|---|---|---|
| lead_threshold_ps | -0.13 | -0.13 | -0.13 | within 10 ps of zero |
| ton_min_ps | 350.0 | 491.4 | 257.4 | under 500 at slow |
| ton_max_ps | 351.4 | 493.9 | 257.6 | |
| reset_delay_ps | 204.4 | 278.8 | 156.6 | at least 150 |
| complement_skew_ps | 1.9 | 10.2 | 16.5 | |
| deadzone_gain | 1.08 | 1.04 | 1.11 | above 0 near zero skew |

The skew is the delay of div behind refd at the source, so a positive skew means that refd leads. lead_threshold_ps is found from a 2 ps sweep from -40 to +40 ps, followed by three bisection steps, and is the centre of the last 0.25 ps interval. The bench stops with an error instead of printing it when lead is not a clean logic level, switches more than once, or is high when div leads by 40 ps. reset_delay_ps is measured from the later flop output to the fall of RESET_B. complement_skew_ps is the largest crossing error between up and upb or dn and dnb, over both edges. deadzone_gain is the difference between the up and dn widths at a skew of 10 ps, divided by 10 ps.

## Limits and cautions

The kit cells' delays spread by about 1.8 to 1 between the slow and the fast corner (the reset delay is 279 ps at slow and 157 ps at fast). The on-time is the reset delay plus the flops' reset-to-output delay (212 ps at slow and 109 ps at fast), which spreads by about 1.9 to 1. A reset delay of at least 150 ps at fast and an on-time under 0.5 ns at slow therefore leave a window of only a few picoseconds. The cell keeps the reset delay with 6.6 ps to spare at fast and the on-time with 6.1 ps to spare at slow. Any load added to upq or dnq lengthens the reset-to-output delay and must be checked against both. The attempts on the on-time are recorded in doc/attempts/pfd_on_time_slow.md.

The pulse widths at a 10 ps skew show no dead zone. deadzone_gain is above 1 because the reset comes a few picoseconds sooner after the later flop when the other flop has set earlier (at tt, dn narrows by 4 ps while up widens by 7 ps).

The crossing error between up and upb (and dn and dnb) changes sign over the corners, because the pass gate and the inv_1 that it matches do not track. It reaches 16.5 ps at fast and 10.2 ps at slow. The pump must tolerate this overlap and gap.

The transient uses a 5 ps maximum step. Edge times from separate runs of the same circuit were seen to differ by up to 1.5 ps, so read every figure to about that accuracy. It is well inside the 10 ps limit on the threshold.

lead has no reset. Its value is undefined after power-up until the first reference cycle in which both flops have set.

The latch clears only while refd or div is low, and it must see both low before a comparison. This holds near lock, because refd is low for half a reference period and div for one divclk cycle before their rising edges. Far from lock lead carries no meaning, and the sequencer reads it only during the trim.

Near a tie the latch takes longer to resolve. It has until the capture clock, which comes late in the reset delay.

The bench runs without mismatch. Under device mismatch the threshold spreads far more than over the corners. With 16 mismatch samples at tt (`signoff sim --samples 16`, schematic, the bench circuit with a 9-step bisection from -40 to +40 ps in a scratch deck), the thresholds lie between -4.3 and +5.9 ps with a standard deviation of 2.4 ps. The pfd bench with the same 16 samples (`signoff sim signoff/slitx.toml pfd --corner tt --samples 16`) gave -4.375 to +5.875 ps. With the latch on upq and dnq, as first drawn, the same runs gave -14.8 to +39.5 ps and 8 of the 16 samples outside 10 ps. The attempts are recorded in doc/attempts/pfd_threshold_mismatch.md. No row of the sign-off runs the threshold under mismatch yet.

The cell has no layout yet.
