# slitx_ldo

slitx_ldo is the ring supply regulator. It is a unity-gain follower, so vring follows the loop filter voltage vctrl over the control window of 0.6 to 1.3 V, and the oscillator gain that the loop sees is that of the ring on its own supply.

## Design

Stage 1 is an NMOS differential pair (M4 takes vctrl, M5 takes vring) with a PMOS mirror load (M6, M7). Its output pgate drives the PMOS pass device M9, which is stage 2. Because the mirror is referenced to vdd, pgate follows vdd, and the supply rejection does not rest on loop gain alone.

The 25 pF MIM capacitor C2 on vring sets the dominant pole and also supplies the charge that the ring draws on each edge (about 0.33 pC per rising edge at 1 GHz, or 13 mV of dip). R1 and C1 form a lag network from pgate to vdd. At low frequency stage 1 has its full gain, and near crossover its gain falls to gm x R1, so the crossover stays at 40 MHz or more while the pgate pole stays well above it.

The pass device carries the ring current plus a 400 uA bleeder (M10). The bleeder keeps the pass device out of deep weak inversion at light load, which narrows the spread of its gm between 0.2 and 3 mA. The tail (M2, 60 units of M1) and the bleeder (40 units) are mirrored from the ibldo diode M1. The tail current is high so that R1 can be about 500 Ohm, which keeps the pgate pole above the crossover at 3 mA and the fast corner.

The input pair, the mirror and the pass device are lvt devices. The pair must work with its inputs at 0.6 V at the slow corner, and the mirror and pass device must leave the pair in saturation with its inputs at 1.3 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground |
| en | input | 1.8 V logic, high enables the regulator |
| ibldo | input | 10 uA from slitx_bias into the diode M1 (nfet_01v8, W = 5 um, L = 0.5 um) |
| vctrl | input | reference, the loop filter voltage |
| vring | output | ring supply, equal to vctrl |

When en is low, M3 opens the tail and M8 pulls pgate to vdd, so the pass device is off. The bleeder keeps drawing current while ibldo flows, so vring then discharges to vss.

## Testbench

You run the testbench with `signoff sim signoff/slitx.toml ldo --corner tt` (or slow or fast). It places two regulators, each with its own slitx_bias, at vctrl = 0.95 V. One is loaded with 0.2 mA and the other with 3 mA, through an NMOS sink mirrored from a kit resistor, plus 0.46 pF of MIM for the ring node. A DC offset in series with each sink gate is trimmed at the start so the loads are exactly 0.2 and 3 mA at every corner. vctrl is driven through a res_high_po of about 11.5 kOhm, which is R1 of the loop filter at N = 5.

The figures are defined as follows:

- The loop gain is T = H / (1 - H), where H is the closed-loop response from vctrl to vring. The feedback input is inside the cell, and this relation holds for a unity-gain follower whose two inputs reach the output by the same path. In a scratch deck at tt on an earlier sizing of the schematic, an L/C break at the pair input gave 26.3 MHz and 61.9 degrees, and the closed-loop method gave 26.0 MHz and 61.9 degrees.
- The phase margin is 180 degrees plus the phase of T at its first fall through 0 dB.
- The rejection is -20 log10 |vring / vdd| at 1 MHz with the sinks held steady, so the figure is that of the regulator alone.
- The dropout is vdd - vring at the point where vctrl - vring has grown 20 mV beyond its value at 0.95 V, as vctrl is swept upwards with the 3 mA load.

A sink that does not settle, a loop gain with no crossover, or a sweep that never leaves regulation ends the run with a non-zero exit.

## Results

The figures below come from `signoff sim` on the schematic netlists of slitx_bias and slitx_ldo.

| Figure | Requirement | tt | slow | fast |
|---|---|---|---|---|
| ugb_mhz_0p2ma | at least 40 | 71.5 | 45.0 | 117.1 |
| pm_deg_0p2ma | at least 50 | 66.0 | 64.6 | 66.6 |
| ugb_mhz_3ma | at least 40 | 183.5 | 126.1 | 263.5 |
| pm_deg_3ma | at least 50 | 58.4 | 62.5 | 54.3 |
| psrr_db_1mhz_0p2ma | at least 30 at slow | 48.4 | 46.0 | 50.0 |
| psrr_db_1mhz_3ma | at least 30 at slow | 45.4 | 43.0 | 46.9 |
| dropout_mv | at most 400 at slow | 239.4 | 280.3 | 198.6 |

The testbench only runs at vctrl = 0.95 V. Scratch copies of it on the schematic at the slow corner, with vctrl moved and ibldo taken from a 10 uA source in place of slitx_bias, gave the following figures.

| vctrl | ugb_mhz_0p2ma | pm_deg_3ma | psrr_db_1mhz_3ma |
|---|---|---|---|
| 0.6 V | 43.6 | 63.1 | 42.9 |
| 0.95 V | 54.9 | 61.3 | 42.8 |
| 1.125 V | 55.9 | 62.4 | 41.0 |
| 1.3 V | 56.0 | 68.8 | 33.7 |

The 0.95 V row shows that this 10 uA source gives higher crossovers at the slow corner than slitx_bias does. At 1.3 V and 3 mA the pass device has only 0.41 V across it, so the rejection is lowest there.

A scratch transient at tt, with ibldo from a 10 uA source, showed no ringing. A 2.8 mA load step in 10 ns dipped vring by 70 mV, and vring came back to within 5 mV of its final value in about 20 ns. The final value is 6 mV below the value at 0.2 mA.

## Integration

Besides the ring current, the regulator draws about 0.91 mA from vdd at tt (490 uA of tail, 410 uA of bleeder and the 10 uA bias), which is about 1.6 mW. These currents come from an operating point with slitx_bias at vctrl = 0.95 V. The MIM area is about 18,000 um2 (C1 and C2).

Any capacitance that the ring adds to vring lowers the crossover at light load. Once slitx_ring exists, C2 should be reduced by the ring's own supply capacitance so that the total stays near 25 pF.

### Second copy for the replica supply

slitx_core places a second copy (xrepldo, on the bias cell's ibbuf) that supplies vrep, the replica path's ring-stage copy. Two parts around it keep vrep at vring and the copy's charge packets off vctrl:

| Instance | Device | Purpose |
|---|---|---|
| xrepload | nfet_01v8_lvt, W = 11 um in two fingers, L = 0.5 um, diode from vrep to vss | Draws the ring's current within 9 % from 0.85 to 1.3 V at every corner, so both copies carry the same load and sit at the same offset above vctrl |
| xrepin, xrepinc | res_high_po_0p35 L = 90 um (about 90 kOhm) from vctrl, and a 7 x 7 um MIM capacitor (about 0.1 pF) to vss | Gives the input a corner of about 6 MHz, so the packet that the input pair couples back from vrep goes to vss rather than onto vctrl |

Without the load, the regulator's output sits about 4 mV higher for each mA less load (tt), and vrep ran 3 to 4 mV above vring near the lock points. In scratch copies of this testbench with both copies on one slitx_bias, vrep lies within 0.9 mV of vring from 0.6 to 1.3 V at every corner, and the replica copy's crossover lies within 9 % of the ring copy's. The load adds 0.51 mA at the tt lock point (0.92 mW). The attempt records "Offset of the replica supply" and "Replica packets on vctrl" give the runs.
