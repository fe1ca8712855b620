# slitx_bias

slitx_bias makes the bias currents of the pump, the LDO and the buffer, and the mid-window voltage vmid. The pump current is a fraction of vdd forced across a res_high_po resistor, so it moves opposite to R1 of the filter over the corners and Icp x R1 holds.

## Design

A res_high_po divider (Rtop, Rbot, 17 and 19 parts of 36) gives vref = vdd x 19/36, which is 0.95 V at 1.8 V. An OTA (M1a, M1b, loads M1la, M1lb) drives the gate pg of the PMOS Mref so that Rset, a copy of Rbot, carries vref. The current is therefore vdd / (36 R), about 10 uA, and every PMOS unit (4/4 um) on pg carries 2 uA. The outputs are 3, 5 and 5 units on pg. The OTA's loads run at the same current density as the units, so the OTA output rests at the gate voltage that the units need.

The loop has two high-impedance nodes, pg and x. The 1.8 pF Miller capacitor Cc from pg to x splits their poles.

One more unit feeds the NMOS diode Mnbd, whose gate nb sets the tails of both OTAs and the start-up sense device.

vmid comes from a five-transistor OTA in unity gain (M2a, M2b, M2la, M2lb) with a 120 uA tail (M2t). In this OTA the tail current is also the most that it can source or sink. A 1.8 pF MIM capacitor keeps its output pole dominant when vmid is unloaded.

Start-up: with no current, nb is low and the weak PMOS Msup holds su high, so Mstart pulls pg down until current flows. Once nb rises, Msus (two NMOS units on nb) overpowers Msup, a 0.42/20 um PMOS, and Mstart turns off.

en low turns off the divider (Mdivsw), pulls pg to vdd (Mpgoff) and nb to vss (Mnboff), and holds su low (Msuoff). The output currents then stop and vmid floats. The testbench does not yet cover the en low state, and no AC stability run of the two loops has been made. The start-up checks show only that both loops reach their steady values at every corner.

The schematic and symbol are edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | 1.8 V supply and ground |
| en | in | high: on. Low: all off |
| ibcp | out | 6 uA sourced into the pump's NMOS diode |
| ibldo | out | 10 uA sourced into the LDO's NMOS diode |
| ibbuf | out | 10 uA sourced into the buffer's NMOS diode |
| vmid | out | 0.95 V, about vdd x 19/36 |

Each receiving cell must take its current into its own diode-connected NMOS.

All three currents move with vdd/R. Over the corners they span -19% (slow) to +25% (fast) of their tt values, and the LDO and buffer must allow for that. vmid moves with vdd.

## Results

The testbench bench/bias.sp loads the outputs with copies of the receiving diodes, and measures vmid's drive with a current load. A second copy of the cell charges the real filter (slitx_lpf, N = 10) from 0.25 V through the preset switch of slitx_cp. Two further copies start from supply ramps of 10 us and 10 ms with en tied to the supply. Figures are from the schematic, run with `signoff sim signoff/slitx.toml bias --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| ibcp_ua | 5.99 | 4.85 | 7.47 |
| ibldo_ua | 10.00 | 8.10 | 12.48 |
| ibbuf_ua | 10.00 | 8.10 | 12.47 |
| vmid_v | 0.950 | 0.904 | 0.997 |
| bias_supply_ua | 164 | 132 | 205 |
| vmid_source_ua | 105 | 81 | 133 |
| vmid_sink_ua | 110 | 86 | 140 |
| vmid_droop_75ua_mv | 101 | 163 | 69 |
| vmid_lift_75ua_mv | 97 | 146 | 68 |
| vmid_charge_us | 0.82 | 1.16 | 0.59 |
| start_10us_ok | 1 | 1 | 1 |
| start_10ms_ok | 1 | 1 | 1 |

vmid_source_ua and vmid_sink_ua are the load currents at which vmid has moved 0.2 V, where the buffer's pair is fully switched. A start figure is 1 when, at the end of the run, vmid is within 20 mV and the pump diode's voltage within 20 mV of their steady values. vmid_charge_us is the time for vctrl to come from 0.25 V to within 20 mV of vmid, taken with the bias cell already running (the transient starts from the operating point), and must be at most 1.4 us, the regulator-up step of the sequence. slitx_cp bypasses R1 while preset is high, so the buffer's slew at its tail current sets most of it. At the corner crossings it is 0.71 to 1.05 us, the longest at ss, 1.71 V and -40 C. From the off state the sequencer raises en_bias, en_ldo and preset in the same clk_sys cycle, so the bias cell's own start comes first, and at the slow corner the charge is not finished when the regulator-up step ends. The bench does not time that start. bias_supply_ua is the cell's own supply current, most of it the 120 uA tail of the vmid buffer.
