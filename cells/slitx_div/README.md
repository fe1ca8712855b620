# slitx_div

slitx_div is the feedback divider of Slitx. It counts rising edges of divclk and gives one rising edge of div every N divclk cycles, for N = 5 to 10 and divclk from 0.3 to 2.0 GHz, the fastest band at vmid at the fast corner. Every flop is a positive-edge true single-phase clock (TSPC) flop with an active-low clear.

The counter is a Johnson counter of five flops whose length m is selected by n[3:0]. For even N the inverted last stage is fed back, which divides by 2m. For odd N the NOR of the last two stages is fed back, so the counter skips one state and divides by 2m - 1. The taps are chosen by pass gates with static selects, and the feedback gate is a kit a21o cell.

div comes from a separate output flop clocked by divclk itself. Its rising edge is divclk's rising edge plus that flop's clock-to-output delay, whatever N is. div is high except for one divclk cycle in N, because a TSPC flop that holds a 0 with D low dips its output on every clock edge. The counter runs from count_clock, a two-inverter buffer of divclk, so it never loads divclk with more than the output flop and one inverter.

The schematic and symbol are edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| divclk | in | clock from the level converter of slitx_buf |
| n3 n2 n1 n0 | in | divide ratio N, 1.8 V logic, static while running |
| rstb | in | active-low reset |
| div | out | to the PFD and the logic's frequency counter |

## Divide ratio

| N | n[3:0] | Counter length | Feedback |
|---|---|---|---|
| 5 | 0101 | 3 | NOR of stages 2 and 3 |
| 6 | 0110 | 3 | stage 3 inverted |
| 7 | 0111 | 4 | NOR of stages 3 and 4 |
| 8 | 1000 | 4 | stage 4 inverted |
| 9 | 1001 | 5 | NOR of stages 4 and 5 |
| 10 | 1010 | 5 | stage 5 inverted |

A code outside 5 to 10 gives a ratio of 5, 6, 8, 9 or 10. The logic must not rely on it.

## Reset

While rstb is low, div is low and the counter is held in state 11000. The clear needs no clock. When rstb rises, two release flops clocked on the falling edge of divclk raise the internal clear (run) in the low half of a divclk cycle. div then rises on the next rising divclk edge, and every later div period is exactly N cycles. At 1.8 GHz at the slow corner run comes too late for that edge, so the first div period after release is N - 1.

The Johnson counter does not correct an illegal state by itself. After n[3:0] changes you must pulse rstb low for at least two divclk cycles, to avoid a counter that divides by the wrong ratio.

## Output flop and its replica

The output flop is the group marked OUTPUT FLOP in the schematic (13 devices, the out_* nets). The replica path in slitx_inj contains an exact copy of it so that refd is delayed like div. Wire the copy as follows:

- Copy every device of the group with the same W, L and fingers. Load refd like div, with 30 fF of wire (cw_div) and the clock pins of two kit dfrtp_1 flops (the PFD and one dummy for the logic's counter).
- Tie D (the gates of the stage-1 data devices) to vdd.
- Clock the copy from the replica's level converter, and load that clock node with one more inverter of 3.0/1.5 um driving an inverter of 10/5 um, as the tap inverter and counter buffer load divclk here.
- Drive the copy's clear (the gates of its reset_n and reset_p devices) from the replica's own active-low reset. The clear must fall only after the copy's output has risen, and it must rise again while the copy's clock is low. If the clear rises while the clock is high, the copy switches at once, off the clock edge. The clear's setup time to the next rising clock edge has not been characterised.

## Neighbours

The output flop's inverter drives 30 fF of wire to the PFD and the logic plus two kit flop clock pins. divclk sees the output flop's clock devices and the 3.0/1.5 um tap inverter. The div bench drives divclk from a kit buf_4, which gave a 52 ps edge (20 to 80%) at the slow corner with this load in a scratch run. The divider has not been run with a slower divclk edge.

## Results

The figures come from the div bench on the schematic (kit cells and transistors, wire loads as capacitors), run with `signoff sim signoff/slitx.toml div --corner CORNER`.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| n5_ratio to n10_ratio | divclk cycles per div cycle at 1 GHz, N = 5 to 10 | 5 to 10 exactly | 5 to 10 exactly | 5 to 10 exactly |
| ok_1g8 | N = 5 and 10 divide right at 1.8 GHz | 1 | 1 | 1 |
| ok_0g3 | N = 5 and 10 divide right at 0.3 GHz | 1 | 1 | 1 |
| ok_2g0, n5_ratio_2g0 to n10_ratio_2g0 | N = 5 to 10 divide right at 2.0 GHz | 1 | 1 | 1 |
| tcq_ps | divclk rising to div rising at 1 GHz, both at half supply | 115.1 | 146.3 | 91.5 |
| tcq_spread_ps | largest minus smallest of that delay over N = 5 to 10 | below 0.01 | below 0.01 | below 0.01 |
| reset_div_v | highest div while rstb is held low, V | 0.001 | 0.001 | 0.001 |
| reset_restart_ratio | mean of the first two div periods after release, N = 7 | 7.00 | 7.00 | 7.00 |
| reset_first_cycles | divclk cycles from rstb release to the first div edge | 1.91 | 1.97 | 1.87 |

A ratio is right when it lies within 0.01 of N. The runs at 1.8 and 0.3 GHz use a time step of a sixtieth of a divclk period, so their ratios are printed with an error of about 0.001.

Scratch runs with the same netlist and the same corner headers, outside the bench, gave the following.

- At 1 GHz, N = 10 and the typical corner, the divider with its kit buffer and the two load flops draws 0.44 mW from vdd.
- With a 1 ps time step the delay was 116.66 ps at both N = 6 and N = 8 (typical corner, 50 ps source edges).

## Limits of this work

The divider has been simulated as a schematic only, with an ideal supply and no mismatch. The corner crossings are in doc/crossings.rst, where the divider divides right at slow and cold and at fast and hot at low supply, 2.0 GHz included. While a counter flop holds a 0, its output dips at each clock edge, by more than 0.5 V on q4 at 2.0 GHz at the slow corner, where q4 is not in the loop. The division was right in every run, but no margin figure for these dips is printed.
