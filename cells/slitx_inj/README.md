# slitx_inj

slitx_inj turns each rising edge of the reference into a short pulse on `pulse`, which drives the gate of the ring's injection device, and gives the PFD its reference edge `refd` through a replica of everything that lies between the pulse and the divider's output.

## Injection path

`ref` is inverted once and fed to a chain of five inverters. The second of them (A2) is weak on purpose and drives node `d2`, which carries three binary-weighted trim banks (x4, x2, x1). Each bank is a gate capacitor (nfet_01v8, 1.39/1.0 um per unit) behind an NMOS switch (0.96/0.15 um per unit) gated by its trim bit. A set bit delays the falling edge of `d2`, so code 0 is the shortest delay and code 7 the longest. Three restoring inverters follow `d2`, so the pulse gate sees the same edge shape at every code.

Note that an NMOS switch passes a high level only up to about vdd minus its threshold, so a bank's plate swings over less than the full rail and the step follows that level as well as the drive of A2. The trip point of the first restoring inverter (A3, 1.26 um NMOS and PMOS) sets how much of that swing counts. A higher trip point makes the step shrink at the slow corner and a lower one makes it grow, and A3 is sized so that the step is nearly the same at every corner. A newly set bank needs about one reference period to charge its plate, so a code should be held for at least two reference periods before its delay is used.

The pulse gate is a NAND3 of the delayed edge, a copy of it inverted and delayed by three more inverters, and `en`. The driver inverter after it gives a pulse that rises on each rising reference edge plus the trimmed delay. The width is set by the three-inverter chain. When `en` is low, `pulse` is held low, while `refd` keeps running for PLL-only operation.

## Replica path

The replica path contains, in order:

1. A second delay line and pulse gate identical to the injection path, with the trim fixed at code 0 and the enable tied high. Code 0 rather than the middle code is used because, in the whole core at tt, the injection lands the ring edge that the divider retimes about 85 ps ahead of the replica's edge. With the replica at code 4 the skew stayed between -169 and -73 ps over all eight trim codes, and with code 0 it crosses zero near code 4 (scratch alignment runs with the kit's plain tt library, schematic). Under the corner models of the loop bench it crosses zero only at slow, so the replica offset is still open (see the failure note on the replica offset).
2. A dummy injection device (nfet_01v8 1.5/0.15, drain and source at vss) and a 2.2 x 2.2 um MIM capacitor in place of the pulse route.
3. A stretcher. A single NMOS gated by the replica pulse sets `qb` low, and a PMOS gated by `ref` clears it while `ref` is low. The stretched signal therefore keeps the pulse's leading edge and lasts until the falling edge of `ref`, about half a reference period.
4. A copy of one ring stage on `vring` (lvt devices, 14/0.15 and 28/0.35 um), loaded like node 1 with a next-stage gate, an injection drain and 4.5 fF of route. Its output falls with node 1's swing and slope.
5. A copy of one slitx_buf level converter and its two divclk inverters, with MOFF held off and the divider's clock tap as the load.
6. A copy of the slitx_div output flop with D tied high. It is clocked by the converter copy and cleared while `ref` is low, so `refd` rises once per reference period and falls half a period later.

The loop places the divider's retimed ring edge onto `refd`. Because `refd` has the same gates as the path from `pulse` to `div`, that edge lands on the injection pulse at every N and corner, and the trim only has to cover mismatch and the injection's own null offset.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| vring | supply | ring supply from slitx_ldo, feeds the ring-stage copy only |
| ref | in | 100 MHz reference, 1.8 V |
| en | in | high enables `pulse` |
| trim2, trim1, trim0 | in | delay code, 0 is the shortest |
| pulse | out | injection pulse to slitx_ring `inj` |
| refd | out | reference edge to slitx_pfd |

## Results

The figures come from the bench `inj` (bench/inj.sp) on the schematic netlist with nominal devices, run with `signoff sim signoff/slitx.toml inj --corner CORNER`. The bench drives `ref` through a kit buf_4 from a 100 ps edge source, holds `vring` at 0.95 V, loads `pulse` with a copy of the ring's injection device and `refd` with a kit dfrtp_1 clock pin. Each code is held for two reference periods and measured on the second edge. Widths and delays are taken at half of vdd.

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| lsb_ps, mean step over codes 0 to 7 | 20 to 25 | 22.38 | 21.36 | 22.42 |
| lsb_min_ps | 20 or more | 21.25 | 19.70 | 20.79 |
| lsb_max_ps | 25 or less | 23.75 | 25.52 | 24.10 |
| width_ps | 80 to 150 | 113.0 | 134.0 | 100.9 |
| delay_code0_ps, ref to pulse | | 337.3 | 457.1 | 256.9 |
| refd_delay_ps, ref to refd, 4th edge (replica at code 4) | | 890.2 | 1169.1 | 695.0 |
| en_low_pulse_mv, peak of pulse with en low | | 3.7 | 3.6 | 3.8 |
| en_low_refd_delay_ps, 20th edge | | 908.3 | 1187.9 | 709.5 |

At the slow corner the smallest and largest steps miss the target by 0.3 ps and 0.5 ps. The failure note on the trim step over corners records how the bank and A3 were sized. The refd delay grows by about 18 ps between the 4th and the 20th edge because the converter copy's coupling node is still settling (its time constant is about 100 ns), so compare `refd` with `div` only after the same settling time. Mismatch has not been simulated.

## What the cell needs from its neighbours

The route from `pulse` to the ring is assumed to be 50 um (cw_pulse, 7.5 fF) and the route from `refd` 200 um, the same as `div` (cw_refd, 30 fF). `refd` should carry the same kit flop clock pins as `div` (the PFD's and one for the logic's counter), as in the bench. The flop copy is cleared while `ref` is low, so the clear falls half a period after `refd` has risen and rises again while the converter copy's clock is low. The replica stays matched only while its copies equal the cells they copy. You must redraw the ring-stage copy, the converter copy and the flop copy whenever slitx_ring, slitx_buf or slitx_div change their sizes. Node 1's band capacitors are not copied, so the replica edge is faster than node 1's at the slow bands, and the trim absorbs the difference.

