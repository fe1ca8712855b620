# slitx_ring

slitx_ring is the three-stage ring oscillator of Slitx. Each stage is a CMOS inverter on the regulated supply vring, and the stages run p1 to p2 to p3 and back to p1. You set the frequency coarsely with the band code and finely with vring, which the LDO makes equal to the loop's control voltage.

Every node carries the same bank of three MIM capacitors (1, 2 and 4 units) behind NMOS switches at the capacitor's ground side. A band bit at 1.8 V connects its capacitors on all three nodes at once. Band 0 has no capacitor connected and is the fastest, and each step of the code adds about 0.32 ns to the period at vmid and tt.

While a band bit is low, a PMOS tie connects the lower plate of each of its capacitors to the plate's own ring node. The capacitor then holds no DC voltage, and the plate swings with its node (0.04 to 1.0 V in band 1 at tt with vring at 0.96 V), so the off switch keeps its drain above ground and stays off. No plate floats, and the period does not drift while plates settle. Both ends of a tie move together, so no signal current flows through it. While the bit is high, the tie's gate at 1.8 V is above any voltage on its source or drain and the tie is off.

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
| MTn_0, MTn_1, MTn_2 | pfet_01v8_lvt, 0.42, 0.84 and 1.68 um at 0.35 um | plate ties, n-well on vring |

The ties have the minimum length of the lvt PMOS, and their width follows the plate capacitance. A tie's gate capacitance loads the node while the tie is on, and that load grows with the square of the length for a given settling time. With the width in proportion to the plate, every plate settles with the same time constant, which was about 6 ns for the 2 and 4 unit plates at tt in the band change run below. A tie to vring was not used, because its plate would swing up to 1.5 times vring and forward bias the PMOS drain into its n-well.

The schematic is edited in xschem; netlist it again with `make build/xschem/slitx_ring.spice`.

## Loads

Each node must carry the same load. In the Slitx core every node drives one level converter of slitx_buf, and slitx_buf must keep the three converter loads identical. An uneven load skews the duty cycle and the spacing of the three phases.

The inj net must be held at vss whenever injection is off.

## Layout

The ring is drawn by layout/slitx_ring.tcl, a Magic script, and `make gds` writes build/gds/slitx_ring.gds. The cell is 43.5 x 56.5 um (2458 um2). The three stages sit side by side in identical 14.5 um slices. From the bottom, each slice holds its node's MIM plates (4 units of bit 2 in one column, 2 units of bit 1 and 1 unit of bit 0 in the other), the vss rail on a p-tap strip, the NMOS row (stage NMOS, injection device or dummy, three band switches), eight met3 tracks, the PMOS row (stage PMOS and three plate ties) and the vring rail on an n-tap strip. The tracks run across all three slices in the order inj, band2, p1, band1, p2, band0, p3 and a vss shield, 0.9 um apart, so every ring node has a track of the same length between two quiet lines. Each slice taps its own node and the node before it in the same places. The MIM top plates face the node through met4, and the bottom plates sit on the switch side.

![Layout of slitx_ring](../../doc/slitx_ring_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-png`).

`signoff run signoff/slitx_ring.toml` checks the layout: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematic with Netgen, extraction (capacitance only), and the ring bench on the extracted netlist. The ring bench (bench/ring.py) holds vring at 1.3 V with band 0 and loads each node with its converter of slitx_buf, as in slitx_core. It read 2115 / 1640 / 2810 MHz at tt / slow / fast against the 1000 MHz limit, and the bare schematic gave 2776 / 2153 / 3673 MHz (signoff sim with --schematic), so the extracted ring runs at 0.762 / 0.762 / 0.765 of its schematic there.

The extraction adds 54.7, 54.1 and 53.0 fF to p1, p2 and p3 (layout/extracted.py on build/extracted/slitx_ring.spice). About 24 fF of each is the coupling between the node's top plates and their own bottom plates, which only adds to a bank that is switched in. Of the rest, 11 to 14 fF goes to vss, 5 fF to vring and 6 to 9 fF to the band tracks. While a band bit is low its plate floats at the ring's frequency, so the bottom plates' 18 fF to the substrate still loads the node in band 0. The replica's ring-stage copy in slitx_inj carries the p1 wiring outside the bank (29.9 fF), and tests/test_layout.py holds that value and the balance of the three nodes within 3 % and 5 % of the extraction.

## Frequency

The osc bench drives vctrl through the regulator and reads the frequency from divclk, checked against p1 (`signoff sim signoff/slitx.toml osc --corner CORNER`, and `--schematic` for the bare schematic, which no longer carries wire loads). The table compares the extracted ring with its schematic at vctrl = 0.95 V, the vmid of tt.

| Band | tt schematic (MHz) | tt extracted (MHz) | ratio | slow schematic | slow extracted | ratio | fast schematic | fast extracted | ratio |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1467 | 1070 | 0.730 | 1143 | 840 | 0.735 | 1976 | 1440 | 0.729 |
| 1 | 1011 | 812 | 0.803 | 768 | 621 | 0.809 | 1406 | 1122 | 0.798 |
| 2 | 763 | 640 | 0.839 | 570 | 482 | 0.845 | 1080 | 900 | 0.834 |
| 3 | 614 | 539 | 0.878 | 456 | 402 | 0.882 | 879 | 768 | 0.874 |
| 4 | 512 | 457 | 0.893 | 377 | 338 | 0.897 | 738 | 656 | 0.889 |
| 5 | 440 | 401 | 0.911 | 323 | 295 | 0.914 | 639 | 580 | 0.909 |
| 6 | 385 | 355 | 0.921 | 282 | 260 | 0.923 | 561 | 515 | 0.918 |
| 7 | 343 | 321 | 0.936 | 250 | 235 | 0.937 | 501 | 469 | 0.935 |

Band 0 loses the most, because it carries no bank capacitance to dilute the wiring. On the extracted ring the osc bench gave these range figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| lowest frequency, band 7 at 0.6 V (MHz) | 29.3 | 27.9 | 40.4 |
| highest frequency, band 0 at 1.3 V (MHz) | 2128 | 1654 | 2824 |
| smallest band overlap (%) | 1433 | 1056 | 1512 |

The band search runs at vmid, which is 0.950 / 0.904 / 0.997 V at tt / slow / fast. At slow, band 0 runs 28 % under 1.0 GHz there, and at fast band 7 runs 7 % over 500 MHz, so the loop acquires lock points away from vmid (see the failure note "Band search fails on the extracted ring at slow"). The oscillator gain that the loop sees at its 1.0 GHz lock point is 3032 MHz/V on band 0 at 0.928 V (tt), 2354 MHz/V on band 0 at 1.019 V (slow) and 2700 MHz/V on band 2 at 0.987 V (fast), and at 500 MHz it is 1446 MHz/V on band 2 at 0.963 V (slow). These come from the band curves of the loop and model benches' block measurements on the extracted ring (signoff sim, fast ngspice).

The ring draws about 0.55 mA from vring at 0.95 V in every band at tt, because the frequency falls in proportion to the switched capacitance. `make ring-strength` reads the current in the ring's supply wire with the regulator and the converters of slitx_buf in place (bench/ring_strength.toml through signoff sim on the extracted ring). The schematic figures come from the same signoff sim command with `--schematic`.

| Figure | tt extracted | slow extracted | fast extracted | tt schematic | slow schematic | fast schematic |
|---|---|---|---|---|---|---|
| band 7 at 0.6 V (uA) | 30.5 | 33.0 | 37.1 | 30.3 | 33.4 | 36.1 |
| band 7 at 0.95 V (mA) | 0.552 | 0.453 | 0.713 | 0.534 | 0.443 | 0.681 |
| band 1 at 0.95 V (mA) | 0.554 | 0.454 | 0.717 | 0.535 | 0.443 | 0.684 |
| band 7 at 1.3 V (mA) | 1.594 | 1.282 | 2.053 | 1.521 | 1.238 | 1.933 |

The model bench's band curves read the same currents for every band at 0.85, 0.95 and 1.05 V on the extracted ring (0.550 to 0.555 mA at 0.95 V and tt in the clean-clone CI of 76e310c).

## Injection strength

MINJ was sized so that one pulse removes a fraction k of 0.2 to 0.35 of the timing error between the pulse and the free-running edge of p1. `make ring-strength` measures k at band 1 with vctrl at 0.95 V through the regulator. The pulse comes from slitx_inj at trim code 4, driven by the bench's clock driver, and the converters of slitx_buf load the ring, as in the model bench's injection runs. One reference edge is applied in each run, at pulse timings of -25, -12.5, 0, +12.5 and +25 ps against the free-running fall of p1. The advance of the later edges (the second to sixth falls after the one that the pulse meets) is read against a free-running run, less what a run with the pulse held off shows through the supply. k is minus the slope of a straight line fitted to the advance against the pulse timing.

| Figure | tt extracted | slow extracted | fast extracted | tt schematic | slow schematic | fast schematic |
|---|---|---|---|---|---|---|
| ring at band 1, 0.95 V (MHz) | 812.1 | 620.7 | 1123.1 | 1011.4 | 767.5 | 1406.4 |
| pulse width (ps) | 107.3 | 125.8 | 98.7 | 113.0 | 134.0 | 101.0 |
| advance at alignment (ps) | 11.06 | 12.18 | 9.46 | 10.11 | 12.05 | 7.80 |
| k | 0.174 | 0.133 | 0.217 | 0.214 | 0.182 | 0.232 |

On the extracted ring k lies below 0.2 at tt and slow. The schematic also reads lower than before the ties, so the likely cause is the load that the ties and then the layout's wiring add to node 1 while MINJ is unchanged. This has not been checked by a run with MINJ resized. A sharper pulse from slitx_inj with an lvt MINJ of the same size gave 0.239 / 0.207 / 0.260 on the extracted ring, but it was not kept because the trim then no longer reached the lock point at N = 5 at slow (see the record of the injection strength and the failure note on the pulse edge). The model bench reads its own k (inj_k) on the lock row at 1.0 GHz as the steepest fall of c(θ), and gave 0.218 / 0.142 / 0.213 at tt / slow / fast on the extracted ring in the clean-clone CI of 76e310c. The target took 2.56 / 2.36 / 2.60 CPU minutes at tt / slow / fast on the extracted ring.

Before the plate ties were added, scratch runs on the schematic with pulses of 80 to 150 ps gave k of 0.21 to 0.35. The table above replaces them.

## Period stability

`make ring-drift` runs the circuit of the osc bench (bias, regulator, ring and the three converters of slitx_buf, vctrl at 0.95 V) for 300 ns with the ring started from its operating point, and reads the mean period of p1 in 30 ns windows from 30 to 300 ns. A 200 ns seed run first gives the regulator's nodes and the charge on each converter's coupling capacitor, and the measured run starts them there, because from a cold start they move the period by about 0.03 % over the first 100 ns. The target runs bench/ring_drift.toml through signoff sim, which takes the extracted ring since the ring was drawn. The figures below come from that target on the extracted ring of the current layout, with the other cells from their schematics.

| Corner | Band | Period at 30 to 60 ns (ps) | Change to 270 to 300 ns (%) | Spread of the windows (%) |
|---|---|---|---|---|
| tt | 1 | 1232.924 | -0.00020 | 0.00022 |
| slow | 1 | 1613.164 | -0.00015 | 0.00031 |
| slow | 6 | 3853.347 | +0.00071 | 0.00072 |
| fast | 1 | 891.130 | -0.00014 | 0.00020 |

The period must stay within 0.01 % from 30 to 300 ns, and it holds at every corner. The runs took 1.02 / 1.31 / 1.13 CPU minutes at tt / slow / fast. Before the layout the same target on the schematic ring gave a change of +0.00006 % at tt and +0.00012 / +0.00043 % at slow in bands 1 / 6, and on the schematic without the ties -0.102 % at tt and -0.128 % at slow in band 1, and -0.008 % at slow in band 6.

After a band change a released plate starts at vss with its capacitor charged, and its tie brings it to its working level. In a scratch run at tt (vctrl 0.95 V, band 7 to band 1 at 40 ns, regulator and converters from a cold start) the released plates of node 1 reached that level about 40 ns after the change, and the period was within 0.01 % of its final value about 30 ns after it.
