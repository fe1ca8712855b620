# slitx_inj

slitx_inj turns each rising edge of the reference into a short pulse on `pulse`, which drives the gate of the ring's injection device, and gives the PFD its reference edge `refd` through a replica of everything that lies between the pulse and the divider's output.

## Injection path

`ref` is inverted once (`refb`) and reaches the injection line through a skewed inverter pair, the offset pair. The line is a chain of five inverters. The second of them (A2) is weak on purpose and drives node `d2`, which carries three binary-weighted trim banks (x4, x2, x1). Each bank is a gate capacitor (nfet_01v8, 1.39/1.0 um per unit) behind an NMOS switch (0.96/0.15 um per unit) gated by its trim bit. A set bit delays the falling edge of `d2`, so code 0 is the shortest delay and code 7 the longest. Three restoring inverters follow `d2`, so the pulse gate sees the same edge shape at every code.

Note that an NMOS switch passes a high level only up to about vdd minus its threshold, so a bank's plate swings over less than the full rail and the step follows that level as well as the drive of A2. The trip point of the first restoring inverter (A3, 1.26 um NMOS and PMOS) sets how much of that swing counts. A higher trip point makes the step shrink at the slow corner and a lower one makes it grow, and A3 is sized so that the step is nearly the same at every corner. A newly set bank needs about one reference period to charge its plate, so a code should be held for at least two reference periods before its delay is used.

The offset pair (M103 to M106) delays the injection line against the replica line, which takes `refb` directly. It moves the pulse of every code 37 ps later against `refd` at tt, 48 ps at slow and 30 ps at fast, so that the codes span the pump-held lock points at N = 5 and N = 10 at every corner (see the failure note on the trim's reach at slow). Only the rising reference edge makes a pulse, so the first inverter has a strong pull-up and the second a strong pull-down, which keeps the added delay near the low end of what the corners allow. The pair sits ahead of the trimmed node, so the trim step is unchanged.

The pulse gate is a NAND3 of the delayed edge, a copy of it inverted and delayed by three more inverters, and `en`. The driver inverter after it gives a pulse that rises on each rising reference edge plus the trimmed delay. The width is set by the three-inverter chain. When `en` is low, `pulse` is held low, while `refd` keeps running for PLL-only operation.

## Replica path

The replica path contains, in order:

1. A second delay line and pulse gate identical to the injection line, with the trim fixed at code 0 and the enable tied high, and without the offset pair. With the replica at code 4 and no offset, the first alignment runs of the whole core at tt gave a skew of -169 to -73 ps over the eight codes, so the replica was moved to code 0 (see the failure note on the replica offset). The offset pair then places the codes on the lock points.
2. A dummy injection device (nfet_01v8 1.5/0.15, drain and source at vss) and a 2.2 x 2.2 um MIM capacitor in place of the pulse route.
3. A stretcher. A single NMOS gated by the replica pulse sets `qb` low, and a PMOS gated by `ref` clears it while `ref` is low. The stretched signal therefore keeps the pulse's leading edge and lasts until the falling edge of `ref`, about half a reference period.
4. A copy of one ring stage on `vrep` (lvt devices, 14/0.15 and 28/0.35 um), loaded like node 1 with a next-stage gate, an injection drain and 29.9 fF of wiring (cw_vn). That is the capacitance of p1 in the drawn ring's extraction, leaving out the coupling to node 1's own MIM plates, and a unit test (tests/test_layout.py) holds cw_vn within 3 % of it. Its output falls with node 1's swing and slope.
5. A copy of one slitx_buf level converter and its two divclk inverters, with MOFF held off and the divider's clock tap as the load. Its I2 and I3 are as wide as slitx_buf's (1.68/0.15 and 5.04/0.15 um, 1.68/0.15 and 5.0/0.15 um), so that its delay follows node 1's converter.
6. A copy of the slitx_div output flop with D tied high. It is clocked by the converter copy and cleared while `ref` is low, so `refd` rises once per reference period and falls half a period later.

The loop places the divider's retimed ring edge onto `refd`. Because `refd` has the same gates as the path from `pulse` to `div`, that edge lands on the injection pulse at every N and corner. The trim then covers where the injection locks the ring against its pulse, which lies two to four codes later at N = 5 than at N = 10, and mismatch.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| vrep | supply | supply of the replica's ring-stage copy, from its own follower of vctrl in slitx_core |
| ref | in | 100 MHz reference, 1.8 V |
| en | in | high enables `pulse` |
| trim2, trim1, trim0 | in | delay code, 0 is the shortest |
| pulse | out | injection pulse to slitx_ring `inj` |
| refd | out | reference edge to slitx_pfd |

## Results

The figures come from the bench `inj` (bench/inj.sp) on the schematic netlist with nominal devices, run with `signoff sim signoff/slitx.toml inj --corner CORNER`. The bench drives `ref` through a kit buf_4 from a 100 ps edge source, holds `vrep` at 0.95 V, loads `pulse` with a copy of the ring's injection device and `refd` with two kit dfrtp_1 clock pins. Each code is held for two reference periods and measured on the second edge. Widths and delays are taken at half of vdd.

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| lsb_ps, mean step over codes 0 to 7 | 20 to 25 | 22.36 | 21.34 | 22.42 |
| lsb_min_ps | 20 or more | 21.23 | 19.60 | 20.78 |
| lsb_max_ps | 25 or less | 23.74 | 25.51 | 24.10 |
| width_ps | 80 to 150 | 113.0 | 134.0 | 100.9 |
| delay_code0_ps, ref to pulse | | 378.5 | 510.5 | 289.6 |
| refd_delay_ps, ref to refd, 4th edge | | 801.2 | 1067.0 | 615.4 |
| en_low_pulse_mv, peak of pulse with en low | | 3.7 | 3.6 | 3.8 |
| en_low_refd_delay_ps, 20th edge | | 829.9 | 1095.7 | 639.2 |

At the slow corner the smallest and largest steps miss the target by 0.4 ps and 0.5 ps. The failure note on the trim step over corners records how the bank and A3 were sized. The refd delay grows by 24 to 29 ps between the 4th and the 20th edge because the converter copy's coupling node is still settling (its time constant is about 100 ns), so compare `refd` with `div` only after the same settling time. Mismatch has not been simulated.

### Trim against the lock points

The model bench (`signoff sim signoff/slitx.toml model --corner CORNER`, schematic) measures the paths with settled converters and runs the real-number model with the sequencer. The pulse timing of a code, theta, is ref_to_pulse at that code minus ref_to_refd plus p1fall_to_div, with div on refd. The table gives the range that the codes reach and the code that the pump-held trim keeps at each N. It was run with the converter copy and slitx_buf at their earlier, narrower I2 and I3, and the model bench has not been run again since they were widened.

| Figure | tt | slow | fast |
|---|---|---|---|
| theta at code 0 (ps) | -28.2 | -59.0 | -10.2 |
| theta at code 7 (ps) | +125.2 | +87.5 | +144.1 |
| trim code kept at N = 5 | 5 | 6 | 3 |
| trim code kept at N = 10 | 1 | 2 | 1 |
| lock_time_n5_us | 14.52 | 14.52 | 13.98 |
| lock_time_n10_us | 14.52 | 14.52 | 14.52 |
| drift after settling at N = 10 (ps a reference cycle) | 12.81 | 13.29 | 9.26 |

The code kept at N = 10 is one or two codes from code 0 at every corner and the one kept at N = 5 is one to four codes from code 7, so each end of the range keeps at least one code of margin. The block measurements' p1fall_to_div is 15 to 26 ps short of the whole core's settled delay, which would move the kept codes down by about one.

## What the cell needs from its neighbours

The route from `pulse` to the ring is assumed to be 50 um (cw_pulse, 7.5 fF) and the route from `refd` 200 um, the same as `div` (cw_refd, 30 fF). `refd` should carry the same kit flop clock pins as `div` (the PFD's and one for the logic's counter), as in the bench. The flop copy is cleared while `ref` is low, so the clear falls half a period after `refd` has risen and rises again while the converter copy's clock is low. The replica stays matched only while its copies equal the cells they copy. You must redraw the ring-stage copy, the converter copy and the flop copy whenever slitx_ring, slitx_buf or slitx_div change their sizes. Node 1's band capacitors are not copied, so the replica edge is faster than node 1's at the slow bands, and the trim absorbs the difference.

