# slitx_ring

slitx_ring is the three-stage ring oscillator of Slitx. Each stage is a CMOS inverter on the regulated supply vring, and the stages run p1 to p2 to p3 and back to p1. You set the frequency coarsely with the band code and finely with vring, which the LDO makes equal to the loop's control voltage.

Every node carries the same bank of three MIM capacitors (1, 2 and 4 units) behind NMOS switches at the capacitor's ground side. A band bit at 1.8 V connects its capacitors on all three nodes at once. Band 0 has no capacitor connected and is the fastest, and each step of the code adds about 0.32 ns to the period at vmid and tt.

An NMOS from p1 to vss, gated by inj, pulls the falling edge of p1 earlier while the injection pulse is high. Nodes p2 and p3 carry an identical NMOS with its gate at vss, so the three nodes see the same load.

## Ports

| Port | Direction | Function |
|---|---|---|
| vring | supply | ring supply from slitx_ldo, 0.6 to 1.3 V |
| vss | supply | ground |
| inj | input | injection pulse, 1.8 V, 80 to 150 ps wide |
| band2 band1 band0 | input | band code, 1.8 V levels, 0 fastest |
| p1 | output | node 1, the injected node |
| p2 p3 | output | nodes 2 and 3 |

## Devices

| Device | Size | Note |
|---|---|---|
| MN1 to MN3 | nfet_01v8_lvt, 14/0.15 um, 2 fingers | minimum length, because 0.3 um held band 0 under 1.2 GHz |
| MP1 to MP3 | pfet_01v8_lvt, 28/0.35 um, 4 fingers | the standard PMOS is nearly off at 0.95 V |
| MINJ, MDUM2, MDUM3 | nfet_01v8, 1.5/0.15 um | injection device and its dummies |
| CBn_0, CBn_1, CBn_2 | cap_mim_m3_1, 5.5 x 5.5 um, MF 1, 2, 4 | bank of node n |
| MSn_0, MSn_1, MSn_2 | nfet_01v8, 4, 8 and 16 um at 0.15 um | bank switches, 4 um fingers |

The schematic also carries wire loads of 4.5 fF on p1, p2 and p3 and 3 fF on inj.

The schematic is edited in xschem; netlist it again with `make build/xschem/slitx_ring.spice`.

## Loads

Each node must carry the same load. In the Slitx core every node drives one level converter of slitx_buf, and slitx_buf must keep the three converter loads identical. An uneven load skews the duty cycle and the spacing of the three phases.

The inj net must be held at vss whenever injection is off.

## Frequency

The figures below come from the osc bench on the schematics of slitx_bias, slitx_ldo, slitx_ring and slitx_buf (`signoff sim signoff/slitx.toml osc --corner CORNER`). The bench drives vctrl and reads the frequency from divclk, checked against p1.

| Band at vctrl = 0.95 V | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 1482 | 1165 | 1991 |
| 1 | 1014 | 775 | 1408 |
| 2 | 762 | 573 | 1078 |
| 3 | 613 | 456 | 877 |
| 4 | 510 | 377 | 735 |
| 5 | 438 | 322 | 635 |
| 6 | 383 | 281 | 558 |
| 7 | 341 | 249 | 498 |

| Figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency, band 7 at 0.6 V (MHz) | 32.0 | 30.9 | 44.2 |
| highest frequency, band 0 at 1.3 V (MHz) | 2832 | 2204 | 3738 |
| smallest band overlap (%) | 1135 | 835 | 1186 |

Note that an extracted ring runs at 0.45 to 0.8 of its schematic. The band overlap leaves ample room for that loss, but at the slow corner a loss of 0.45 would bring band 0 at 1.3 V down to about 990 MHz.

The ring draws about 0.52 mA from vring at vmid in every band, because the frequency falls in proportion to the switched capacitance. At 1.3 V it draws about 1.5 mA, and at 0.6 V about 30 uA. These currents come from scratch runs of the ring alone with 15 fF on each node.

## Injection strength

MINJ was sized so that one pulse removes a fraction k of 0.2 to 0.35 of the timing error between the pulse and the free-running edge of p1. The estimate comes from scratch runs on the schematic outside the project's benches, with slitx_buf as the load, band 1 and vring at 0.95 V. One pulse was applied at several timings around the falling edge of p1, and the shift of the edge ten cycles later was read against an unperturbed run. k is the slope of that shift against the pulse timing, over 25 ps either side of alignment.

| Corner | Pulse width (ps) | k |
|---|---|---|
| tt | 80 | 0.25 |
| tt | 100 | 0.29 |
| tt | 150 | 0.35 |
| slow | 80 | 0.21 |
| slow | 100 | 0.26 |
| fast | 100 | 0.30 |
| fast | 150 | 0.33 |

A second scratch run at tt locked the ring to a train of 100 ps pulses every ten ring periods, with the ring 2.7 ps a period slower than the train. The timing error decayed by a factor of about 0.71 each reference cycle near alignment, which gives the same k of 0.29. The ring period was read between pulses in that run, because it drifts during start-up (see below).

No project bench prints k yet, so these figures are not checked in CI.

## Start-up drift

When a bank switch is off, its capacitor plate floats and settles slowly through the off switch. Until it has settled, the ring period drifts. In a free-running scratch run of band 0 at tt (15 fF on each node), the period fell from 691.8 ps at 10 ns to 691.3 ps at 40 ns and 690.3 ps at 290 ns, and it was still falling. Band 7, with every switch on, showed no drift in a run with injection. At vmid the osc bench reads its last 12 cycles, which end about 50 ns after start, so its figures can read 0.1% or more below the settled frequency. Note this when you measure small frequency or phase errors early in a run.
