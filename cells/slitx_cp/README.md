# slitx_cp

slitx_cp is the charge pump. It steers two cascoded current sources, a PMOS source for up and an NMOS sink for dn, either into vctrl or into a dummy node vdum that a replica amplifier holds at vctrl. The sources never turn off, so the pump current is settled before every pulse. Icp = icp x 1.5 uA, and icp = N by default.

## Design

The 6 uA from slitx_bias (ibcp) enters a cascoded diode of four NMOS units (Minds, Mindc). The resistor Rn (about 30 kOhm) between ibcp and the unit gates lifts the cascode gate by about 0.18 V, so ibcp doubles as the cascode bias and the unit's drain voltage in the diode equals that in every leg. A copy of this branch (Mrns, Mrnc) pulls 6 uA out of the PMOS reference (Mrps, Mrpc, Rp), which is built the same way. The bias therefore has one input and no second stable state.

Each code bit switches a leg of 1, 2, 4 or 8 units on both sides, with the code switch at the cascode drain where it has full gate drive. The legs meet at nsum (down) and psum (up).

Steering switches:

- psum goes to vctrl through Mupen and Mup, or to vdum through Mupbe and Mupb.
- nsum goes to vctrl through Mdnen and Mdn, or to vdum through Mdnbe and Mdnb.
- The en switches (Mupen, Mupbe, Mdnen, Mdnbe) stay on while en is high. Both paths carry one, so psum and nsum see the same impedance whichever way the current goes.
- en low turns the vctrl paths off and Mupoff, Mdnoff park both currents in vdum.

Mup is driven by upb straight from the PFD. The NMOS side is driven by two local inverters, Mdn by the inverse of dnb and Mdnb by the inverse of dn. These inverters have a weak PMOS (0.42 um) and a strong NMOS (1.2 um). The PMOS switch conducts for the low part of the upb pulse and the NMOS switch for the high part of its gate pulse, and the kit drivers in the PFD give pulses of each polarity with different widths. The inverter ratio was set so that the up and down windows are equal at tt (see doc/failures/cp-balance-window.md).

The replica amplifier is a five-transistor OTA with an lvt NMOS pair (8/0.5 um), so it works with vctrl down to 0.6 V. It has a 30 uA tail, more than the 22.5 uA full-scale current that it must absorb when only one side is steered into vdum. A 1 pF MIM capacitor on vdum keeps it stable and absorbs the switching charge.

preset high ties vctrl to vmid through a transmission gate (NMOS 4 um, PMOS 8 um, under 1 kOhm at 0.95 V). Only the vmid buffer in slitx_bias limits how fast C1 is charged.

The schematic and symbol are edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | 1.8 V supply and ground |
| up, upb | in | up pulse and its complement from slitx_pfd |
| dn, dnb | in | down pulse and its complement from slitx_pfd |
| en | in | high: pump on. Low: both currents into vdum |
| preset | in | high: vctrl tied to vmid |
| icp3 to icp0 | in | pump code, Icp = icp x 1.5 uA |
| ibcp | in | 6 uA sourced by slitx_bias into this cell's diode |
| vmid | in | 0.95 V from slitx_bias |
| vctrl | inout | filter node |

Keep en low while preset is high, or the pump fights the vmid buffer.

## Results

The testbench bench/cp.sp uses slitx_bias for ibcp and vmid and the real filter slitx_lpf on vctrl. A voltage source at vctrl serves as the ammeter, so vctrl is held while the currents are read. up, upb, dn and dnb come from pulse sources with 100 ps edges through sky130_fd_sc_hd__buf_4 drivers. The code is icp = 10. Figures are from the schematic, run with `signoff sim signoff/slitx.toml cp --corner CORNER`.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| iup_ua | up current at vctrl = 0.95 V | 14.96 | 12.12 | 18.66 |
| idn_ua | down current at vctrl = 0.95 V | 14.98 | 12.13 | 18.69 |
| match_pct | worst up/down mismatch, vctrl 0.775 to 1.125 V | 0.18 | 0.16 | 0.17 |
| offset_ps | 0.5 ns x worst mismatch fraction | 0.88 | 0.79 | 0.83 |
| en_off_na | vctrl current with en low and up high | 0.0004 | 0.0065 | 0.00004 |
| charge_offset_ps | net charge of simultaneous 0.5 ns up and dn pulses, divided by Icp | -1.1 | +21.7 | -25.3 |

Icp x R1 at N = 10, with R1 from the filter's own testbench, is 86.1 mV at tt, 82.3 mV at slow (-4.4%) and 89.7 mV at fast (+4.3%), well within the 15% that the loop budget allows.

offset_ps is the balance offset as the loop budget defines it, from the DC mismatch alone. charge_offset_ps is what the loop will actually see. It includes the difference between the up and down switching windows and the switches' charge injection, and a positive value means that up wins. It is under 10 ps at tt only. Its spread over the corners comes from the pulse widths that the drivers give and from the local inverters. The value depends on the drivers, so it must be checked again with slitx_pfd in place of the buffers.
