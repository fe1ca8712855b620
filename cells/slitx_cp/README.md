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

Each steering switch is driven by its own local inverter, so the four gates see the same kind of driver:

| Switch | Gate net | Inverter input | Inverter sizes (W/L, um) |
|---|---|---|---|
| Mup | upg | up | N 1/0.15, P 0.42/0.62 |
| Mupb | upbg | upb | N 1/0.15, P 0.42/0.62 |
| Mdn | dng | dnb | P 2/0.15, N 0.42/1 |
| Mdnb | dnbg | dn | P 2/0.15, N 0.42/1 |

In each inverter the device that turns its switch on is strong and the one that turns it off is weak. The on-coming switch of a pair therefore conducts before the other one lets go, and the summing node is never left floating during an edge. A 1 pF MIM capacitor holds psum (Cps, to vdd) and another holds nsum (Cns, to vss), so the edges do not move these nodes and no charge is restored through vctrl after an edge. The up-side pull-up length (0.62 um) trims the zero-skew balance. It is sensitive: 0.5 um gives -18 ps and 1 um gives +83 ps at tt (see the failure note "Pump offset under PFD drive").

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

The testbench bench/cp.sp uses slitx_bias for ibcp and vmid and the real filter slitx_lpf on vctrl. A voltage source at vctrl serves as the ammeter, so vctrl is held while the currents are read. The static figures come from a pump whose up, upb, dn and dnb are driven from pulse sources with 100 ps edges through sky130_fd_sc_hd__buf_4 cells. charge_offset_ps comes from a second pump, with its own slitx_bias and filter, driven by slitx_pfd. The PFD's refd and div inputs come from two equal buf_4 drivers with 100 ps edges and 30 fF of wire, at zero skew and 100 MHz. The code is icp = 10. Figures are from the schematic, run with `signoff sim signoff/slitx.toml cp --corner CORNER`.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| iup_ua | up current at vctrl = 0.95 V | 14.96 | 12.12 | 18.66 |
| idn_ua | down current at vctrl = 0.95 V | 14.98 | 12.13 | 18.69 |
| match_pct | worst up/down mismatch, vctrl 0.775 to 1.125 V | 0.18 | 0.16 | 0.17 |
| offset_ps | 0.5 ns x worst mismatch fraction | 0.88 | 0.79 | 0.83 |
| en_off_na | vctrl current with en low and up high | 0.0004 | 0.0065 | 0.00004 |
| charge_offset_ps | net charge per reference cycle with slitx_pfd at zero skew, divided by Icp | +3.3 | -0.6 | +3.5 |

A positive charge_offset_ps means that up wins.

The vctrl and icp dependence was explored in a scratch testbench with the same PFD drive (refd and div from two-inverter clock drivers, vctrl held by a meter source, charge integrated over three reference cycles) while the up-side pull-up length was 0.6 um. At slow, that testbench used a copy of slitx_bias whose startup device XMsup had L = 10 um in place of 20 um, because the ss model stopped on a negative Pclm for the 20 um device at 105 C in that deck.

| Case (schematic, scratch testbench, 0.6 um pull-up) | tt | slow | fast |
|---|---|---|---|
| before the change, icp = 10, vctrl 0.95 V | -41.9 ps | not run | -52.4 ps |
| icp = 10, vctrl 0.95 V | -0.5 ps | -2.9 ps | -4.3 ps |
| icp = 10, vctrl 0.775 V | +34.9 ps | not run | not run |
| icp = 10, vctrl 1.125 V | -41.4 ps | not run | not run |
| icp = 5, vctrl 0.95 V | -25.7 ps | not run | -24.4 ps |

The cp testbench gave -0.24, -5.2 and +0.32 ps at tt, slow and fast with the 0.6 um pull-up, which is why it was lengthened to 0.62 um.

The balance holds at the middle of the window and icp = 10 only. Away from 0.95 V the offset moves by about -220 ps/V, and at icp = 5 there is a fixed charge of about -0.38 fC per cycle that a 15 uA pump hides behind a +25 ps window difference. Both are open.

Icp x R1 at N = 10, with R1 from the filter's own testbench, is 86.1 mV at tt, 82.3 mV at slow (-4.4%) and 89.7 mV at fast (+4.3%), well within the 15% that the loop budget allows. These figures predate the change of the steering drivers, which does not touch the current sources.
