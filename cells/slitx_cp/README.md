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

### Extra down charge

dnx moves one pump unit from vctrl onto C1's lower plate (c1b, the node above R1 in slitx_lpf) while it is high. The charge leaves C1's upper plate and arrives on its lower plate, so C1's voltage drops by Q/C1 and vctrl follows through R1 and C2 without the phase kick of Q x R1 x Kvco that a down pulse into vctrl gives (see the failure note "Extra down pulse: phase kick through R1"). A sink from c1b to vss would not do, because it lies in parallel with R1.

The unit is a copy of a code leg (Mxs, Mxc, 1.5 uA) that never turns off. Two pairs of switches steer it at both ends:

- Mxv and Mxt connect its drain to vctrl and its source to c1b while dnx is high.
- Mxu and Mxg connect them to vdd and vss while dnx is low.

The same current therefore leaves vctrl and enters c1b, and the charge is Q = 1.5 uA x the dnx pulse. slitx_ctrl raises dnx for exactly one clk_sys cycle, and clk_sys is the chip's 50 MHz clock, so the pulse is 20 ns and Q is 30 fC at the nominal unit current. Q follows the unit current over the corners (23 to 36 fC), as Icp does. The idle current is drawn from vdd. A steady 1.5 uA on the replica amplifier moved the pump's balance by 10 ps, and on the vmid buffer it slowed the preset (see the failure note "Extra down unit idling into vdum").

The four switches are minimum size (0.42/0.15 um) to keep their gate charge off vctrl and c1b. Their drivers repeat the steering drivers' strong turn-on and weak turn-off, so one switch of each pair conducts before the other lets go. dnx works whether en is high or low.

### Preset

preset high ties vctrl to vmid through a transmission gate (Mpsn, Mpsp) and ties c1b to vss through Mpsb, so C1 charges straight from vmid with R1 bypassed. At release c1b is already at vss and no current flows in R1.

The gate is of lvt devices (NMOS 16/0.15 um, PMOS 16/0.35 um), because both of its terminals sit near 0.9 V during the charge. A gate of standard devices (NMOS 4/0.15 um, PMOS 8/0.15 um) was about 25 kOhm there at ss, 1.71 V and -40 C, and the charge took 8.98 us. Mpsb is a standard NMOS of 10/0.15 um with its source at vss. The slew of the vmid buffer in slitx_bias now sets most of the charge time (0.82 / 1.16 / 0.59 us at tt / slow / fast from 0.25 V in the bias bench, with the bias already running; only then is the charge inside the 1.4 us regulator-up step). When off, the three switches add about 10 fF to vctrl and 9 fF to c1b at tt, and the lvt gate leaks 32 pA into vctrl at slow.

The schematic and symbol are edited in xschem.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | inout | 1.8 V supply and ground |
| up, upb | in | up pulse and its complement from slitx_pfd |
| dn, dnb | in | down pulse and its complement from slitx_pfd |
| dnx | in | high: one unit current moved from vctrl onto c1b |
| en | in | high: pump on. Low: both currents into vdum |
| preset | in | high: vctrl tied to vmid |
| icp3 to icp0 | in | pump code, Icp = icp x 1.5 uA |
| ibcp | in | 6 uA sourced by slitx_bias into this cell's diode |
| vmid | in | 0.95 V from slitx_bias |
| vctrl | inout | filter node |
| c1b | inout | C1's lower plate in slitx_lpf |

Keep en low while preset is high, or the pump fights the vmid buffer.

## Results

The testbench bench/cp.sp uses slitx_bias for ibcp and vmid and the real filter slitx_lpf on vctrl. A voltage source at vctrl serves as the ammeter, so vctrl is held while the currents are read. The static figures come from a pump whose up, upb, dn and dnb are driven from pulse sources with 100 ps edges through sky130_fd_sc_hd__buf_4 cells. charge_offset_ps comes from a second pump, with its own slitx_bias and filter, driven by slitx_pfd. The PFD's refd and div inputs come from two equal buf_4 drivers with 100 ps edges and 30 fF of wire, at zero skew and 100 MHz. The code is icp = 10. Figures are from the schematic, run with `signoff sim signoff/slitx.toml cp --corner CORNER`.

| Figure | Meaning | tt | slow | fast |
|---|---|---|---|---|
| iup_ua | up current at vctrl = 0.95 V | 14.96 | 12.12 | 18.66 |
| idn_ua | down current at vctrl = 0.95 V | 14.98 | 12.13 | 18.69 |
| match_pct | worst up/down mismatch, vctrl 0.775 to 1.125 V | 0.18 | 0.16 | 0.17 |
| offset_ps | 0.5 ns x worst mismatch fraction | 0.88 | 0.79 | 0.83 |
| en_off_na | vctrl current with en low and up high | 0.0014 | 0.0320 | 0.0010 |
| charge_offset_ps | net charge per reference cycle with slitx_pfd at zero skew, divided by Icp | +2.54 | -1.49 | +2.03 |
| dnx_charge_fc | charge moved onto c1b by one 20 ns dnx pulse | 28.60 | 23.02 | 35.69 |
| en_fall_fc | charge of en's falling edge | +0.373 | +0.008 | +0.552 |
| en_rise_fc | charge of en's rising edge | -0.029 | -0.015 | -0.049 |
| dnx_rise_fc | charge of dnx's rising edge | +1.107 | +0.932 | +1.356 |
| dnx_fall_fc | charge of dnx's falling edge | -0.315 | -0.446 | -0.122 |
| hold_na | vctrl current with the pump held | -0.683 | -0.315 | -0.617 |

A positive charge_offset_ps means that up wins.

The row pump_current of signoff/slitx.toml, the project's own, holds the up current within 10 to 20 uA at every corner. Its bench, bench/pump.sp, reads the up and down currents of the same pump, drive and filter at icp = 10 from two operating points, in seconds, and gives the same figures as iup_ua and idn_ua here. The unit current is a voltage across res_high_po, so Icp moves with the resistor corner while R1 follows it and Icp x R1 holds. A mirror that is off by whole units moves Icp far outside that window, so the planted pump fault is caught there at every corner (28.7, 23.3 and 36.0 uA at tt, slow and fast on a copy with the fault's patch, `signoff sim` of the pump bench, schematic).

The held-pump figures come from the first pump. Its en falls at 66.5 ns and rises at 146.5 ns, and dnx is high from 106.5 to 126.5 ns, each edge between two up and down pulses, which go on every 10 ns as they do from the PFD during the trim. A second meter holds c1b at 0 V. The edge charges and the hold current are the charge into vctrl and c1b together, which the transfer across C1 leaves unchanged, positive when it charges vctrl. Each edge is read over its own window, less the hold current over the held part of that window. The hold current is read over two whole reference cycles with only up and dn switching. The en edges come from the pump's en switches. dnx's rising edge also carries the charge of the unit's drain, which rests about 0.2 V above vctrl while the unit idles. Over the trim's 3.2 us hold the edges and the hold current move vctrl by at most 0.012, 0.004 and 0.020 mV at tt, slow and fast (computed from these figures with C1 and C2 from the lpf bench), against the 0.1 mV that the architecture allows.

The vctrl and icp dependence was explored in a scratch testbench with the same PFD drive (refd and div from two-inverter clock drivers, vctrl held by a meter source, charge integrated over three reference cycles) while the up-side pull-up length was 0.6 um. At slow, that testbench used a copy of slitx_bias whose startup device XMsup had L = 10 um in place of 20 um, because the ss model stopped on a negative Pclm for the 20 um device at 105 C in that deck.

| Case (schematic, scratch testbench, 0.6 um pull-up) | tt | slow | fast |
|---|---|---|---|
| before the change, icp = 10, vctrl 0.95 V | -41.9 ps | not run | -52.4 ps |
| icp = 10, vctrl 0.95 V | -0.5 ps | -2.9 ps | -4.3 ps |
| icp = 10, vctrl 0.775 V | +34.9 ps | not run | not run |
| icp = 10, vctrl 1.125 V | -41.4 ps | not run | not run |
| icp = 5, vctrl 0.95 V | -25.7 ps | not run | -24.4 ps |

The cp testbench gave -0.24, -5.2 and +0.32 ps at tt, slow and fast with the 0.6 um pull-up, which is why it was lengthened to 0.62 um.

The balance holds at the middle of the window and icp = 10 only. Away from 0.95 V the offset moves by about -220 ps/V, and at icp = 5 there is a fixed charge of about -0.38 fC per cycle that a 15 uA pump hides behind a +25 ps window difference. Both are open. With the PFD of the present cell the offset is +37.5 and -39.6 ps at 0.775 and 1.125 V and -24.2 ps at icp = 5 at tt, and reaches -53.1 ps at slow and 1.125 V (scratch deck, schematic). The attempts on it are recorded in doc/attempts/pump_balance_offset.md.

Icp x R1 at N = 10, with R1 from the filter's own testbench, is 86.1 mV at tt, 82.3 mV at slow (-4.4%) and 89.7 mV at fast (+4.3%), well within the 15% that the loop budget allows. These figures predate the change of the steering drivers, which does not touch the current sources.
