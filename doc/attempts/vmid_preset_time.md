# Preset charge of the filter

During the regulator-up step of the sequence, slitx_cp ties vctrl to vmid from slitx_bias, and vctrl must come from 0.25 V to within 20 mV of vmid before the band search reads the ring at vmid. The step is 70 cycles of clk_sys (PRESET_CYCLES in slitx_ctrl), so vmid_charge_us of the bias bench must be at most 1.4 us at every corner and crossing, at N = 10. The bench charges the real filter (slitx_lpf) through the real preset switch of slitx_cp from its own copy of slitx_bias.

You run the bench with `signoff sim signoff/slitx.toml bias --corner tt|slow|fast`, at a crossing with `--at temp=-40` (slow_cold) or `--at temp=105 --at vdd=1.71` (fast_hot_low) on the fast corner, and at the passive crossings with `signoff sim bench/crossings.toml bias --corner ss_rclow|ff_rchigh`. Every figure below is from the schematic.

## Why it missed

As first drawn the preset switch was a transmission gate of standard devices (NMOS 4/0.15 um, PMOS 8/0.15 um) from vmid to vctrl, and C1 charged through R1, which lies between C1's lower plate c1b and vss. Three things set the time:

- The vmid buffer slews first. Its 120 uA tail is also the most it can source, and it gave 81 uA at slow against the 0.65 V x 110 pF that C1 must take there, so slewing alone takes about 0.9 us at slow and 0.67 us at tt.
- With R1 in series, the end of the charge follows R1 C1, which is 0.58 us at tt and 0.75 us at slow for N = 10. A first-order charge from 0.25 V to 20 mV needs 3.6 time constants, 2.1 us at tt.
- The gate's own resistance grows fast near mid-rail as the corner gets slower and colder, because both devices see a source near 0.9 V, body effect and a gate drive under 0.9 V. A scratch copy of the charge section at slow (signoff's header of the run and its init, vctrl and vmid read at fixed times) put the gate at about 4 kOhm once the buffer had come out of slew, and at slow_cold at about 25 kOhm (59 mV across it while C1 took 2.4 uA at 2 us). The buffer's own closed-loop output resistance adds about 2 kOhm (vmid 13 mV low with 5.8 uA drawn at slow).

A longer step in the logic would trade directly against lock time. At 8.98 us the slow_cold crossing would need about 450 cycles, which the step's 7-bit timer cannot count and the 20 us lock budget cannot carry, so the charge path itself was changed.

## Attempts

| Attempt | Change in slitx_cp | tt | slow | fast | slow_cold | fast_hot_low | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|---|---|
| As drawn | | 2.32 | 3.20 | 1.50 | 8.98 | 1.60 | 2.14 | 2.29 |
| 1 | NMOS Mpsb (10/0.15 um) from c1b to vss, gate preset | 1.20 | 1.73 | 0.76 | 6.06 | not run | not run | not run |
| 2 | Gate of lvt devices, NMOS 16/0.15 um and PMOS 16/0.35 um, no bypass | 1.39 | 1.99 | not run | 1.75 | not run | not run | not run |
| 3 | Both, the lvt gate and Mpsb | 0.82 | 1.16 | 0.59 | 1.05 | 0.71 | 0.75 | 0.96 |

Figures are vmid_charge_us in us. The "as drawn" figures for the crossings come from make crossings.

### Attempt 1

Mpsb shorts c1b to vss while preset is high, so C1 charges straight from the gate with R1 out of the path, as the sequence's regulator-up step intends. At release c1b is already at vss and no current flows in R1, so the filter starts at rest. This took out the R1 C1 tail at tt and fast, but at slow the charge still took 1.73 us, and at slow_cold 6.06 us, because the gate then set the time.

### Attempt 2

The gate alone was moved to lvt devices and widened, without the bypass. The slow_cold figure fell from 8.98 to 1.75 us, which confirms that the standard gate was nearly off there, but R1 C1 still held tt at 1.39 us and slow at 1.99 us.

### Attempt 3

Both changes together meet 1.4 us at every corner and crossing, with 0.24 us to spare at slow, the worst. The other bias figures do not change, because slitx_bias was not touched:

| Figure | tt | slow | fast |
|---|---|---|---|
| ibcp_ua | 5.99 | 4.85 | 7.47 |
| vmid_v | 0.950 | 0.904 | 0.997 |
| vmid_source_ua | 104.7 | 80.7 | 133.4 |
| vmid_sink_ua | 110.3 | 86.3 | 140.2 |
| start_10us_ok, start_10ms_ok | 1, 1 | 1, 1 | 1, 1 |

The cp bench (`signoff sim signoff/slitx.toml cp --corner X`, about 3.5 CPU minutes a corner) was run before and after the change:

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| iup_ua | 14.957 / 14.957 | 12.115 / 12.115 | 18.661 / 18.661 |
| idn_ua | 14.981 / 14.981 | 12.131 / 12.131 | 18.690 / 18.690 |
| match_pct | 0.175 / 0.175 | 0.158 / 0.159 | 0.167 / 0.167 |
| charge_offset_ps | +3.260 / +3.260 | -0.731 / -0.761 | +3.387 / +3.387 |
| dnx_charge_fc | 28.60 / 28.60 | 23.02 / 23.02 | 35.69 / 35.69 |
| en_off_na | 0.0013 / 0.0014 | 0.0040 / 0.0320 | 0.0010 / 0.0010 |
| hold_na | -0.683 / -0.683 | -0.279 / -0.315 | -0.617 / -0.617 |
| en_fall_fc, en_rise_fc | 0.373, -0.029 / same | 0.0077, -0.0154 / 0.0076, -0.0156 | 0.552, -0.049 / same |

The pump bench's iup_ua and idn_ua are unchanged at all three corners. At the slow_cold crossing the cp bench read every figure the same with the change, with the lvt gate alone, with the bypass alone and without either (charge_offset_ps -10.637, match_pct 0.267, en_off_na 0.0017), so the crossing's charge offset is not moved by the preset path. The crossings page's -10.005 ps there comes from an earlier state of the pump. At fast_hot_low the cp bench read -14.425 ps with the change, against -14.361 ps on the crossings page, and that crossing was not run without the change. The lvt gate leaks more at slow (105 C), 32 pA into vctrl with the pump off, which moves C1 by 1.6 uV in 5 us. The loop and model benches tie preset low, so they see only the switches' off capacitance: a scratch AC run of slitx_cp at tt, preset and en low, read 41.1 fF on vctrl against 30.9 fF before, and 9.6 fF on c1b against 0.4 fF. The added 10 fF is about 1 % of the ripple capacitance on vctrl (C2 and the follower's input pair), and neither the model bench nor the loop bench was run with the change.

## Result

Attempt 3 is adopted. vmid_charge_us is 0.82 / 1.16 / 0.59 us at tt / slow / fast and 0.71 to 1.05 us at the four crossings, all inside the 1.4 us step, so the rows on the preset time and on the preset at the crossings are met. The sequence and PRESET_CYCLES are unchanged.
