# Injection strength of the ring

The row asks that one injection pulse remove a fraction k of 0.2 to 0.35 of the timing error between the pulse and the free-running fall of node 1, at tt and slow. That is the fraction that the injection device was sized for in the architecture's injection budget. You measure it with `make ring-strength`, which runs bench/ring_strength.toml through `signoff sim` at tt, slow and fast on the extracted ring (band 1, vctrl 0.95 V through the regulator, pulse from slitx_inj at trim code 4, the converters of slitx_buf as load). Five runs each apply one reference edge, at pulse timings of -25 to +25 ps against the free-running fall, and k is minus the slope of the later edges' advance against the pulse timing. Each corner costs 2.1 to 3.1 CPU minutes.

## Before

The drawn ring with the cell as it stood gave these figures. The tt run was repeated here and gave the same k to the fourth digit.

| Figure | tt | slow | fast |
|---|---|---|---|
| k, extracted ring | 0.174 | 0.133 | 0.217 |
| k, schematic ring | 0.214 | 0.182 | 0.232 |
| pulse width in the ring bench (ps) | 107.3 | 125.8 | 98.7 |
| advance at alignment (ps) | 11.06 | 12.18 | 9.46 |

At tt the advance fell almost linearly from 15.74 ps at -24.6 ps to 7.05 ps at +25.4 ps. The waveforms of the same run show why the slope is shallow. `pulse` rose from 10 % to 90 % of vdd in about 70 ps and peaked at 1.59 V, because the pulse gate's NAND3 (three stacked 2 um NMOS) pulled the driver's 9 um of gate down slowly. Half of vdd on `pulse` lines up with half swing on node 1 at alignment, so the injection device reached full drive only after node 1 had fallen to about 0.3 V, where its current hardly moves the edge. A faster pulse edge, or a device that conducts earlier on the same edge, moves the current to the part of the fall where it counts.

## Attempts

Attempt 1 is recorded with the jitter gain of injection (doc/attempts/jitter_gain_stretch.md). It widened the injection device from 1.5 to 3.0 um in a scratch copy of the extracted netlist, which raised the noise budget's k (read on the model bench's c(theta) at 9 ps of drift) from 0.171 to 0.194 at tt and slowed the free-running ring from 999.8 to 997.7 MHz. It was not kept, and its k was not measured with this bench.

Attempts 2 and 3 were made in the cells themselves (schematic of slitx_inj, schematic and layout of slitx_ring), and attempt 3 stands in commit 4e5615f, which the next commit reverts. Each was measured with `make ring-strength` on the extracted ring, one corner at a time, and with the inj bench (`signoff sim signoff/slitx.toml inj --corner X`, schematic). Scratch runs of the inj deck at tt with signoff's header and start-up lines (20 CPU seconds each) set the width chain, and they repeat `signoff sim` exactly.

### Attempt 2: a sharper pulse

The NAND3's three pull-downs were widened from 2 to 6 um, so that `pulse` rises in about 40 ps and reaches the rail. On its own this made the pulse 284 ps wide at tt (k 0.255), because the NAND's output then had to be pulled back up by one 1.26 um PMOS through the whole swing. The pull-up gated by the width chain was widened to 6 um, and the width chain's inverters to 1.26 um NMOS in the first, 3.36/1.26 um in the second and 5.04/2.52 um in the third, which brought the width back to 111 ps at tt. An intermediate set with 3.78 um pull-ups gave 163 ps and k 0.232 at tt. The replica line got the same sizes, so the pulse and `refd` move together.

| Figure | tt | slow | fast |
|---|---|---|---|
| k, extracted ring | 0.211 | 0.181 | 0.233 |
| pulse width in the ring bench (ps) | 107.6 | 137.1 | 90.9 |
| advance at alignment (ps) | 12.88 | 15.51 | 10.08 |
| ring at band 1, 0.95 V (MHz) | 812.05 | 620.72 | 1123.1 |

k reached 0.2 at tt but not at slow, so attempt 2 was not kept on its own. The ring is unchanged, so its frequency is too.

### Attempt 3: the sharper pulse into an lvt injection device

Attempt 2's pulse drives an injection device of the same size, 1.5/0.15 um, in nfet_01v8_lvt. The dummies on p2 and p3, the replica's dummy injection device and the injection drain on the replica's ring-stage copy were changed alike, and so were the copies of the pulse's load in bench/inj.sp, bench/blocks.py, bench/pll.py and model/noise.py. In the layout the device is drawn as lvt in the same place, and DRC, LVS and extraction of slitx_ring pass (`signoff run signoff/slitx_ring.toml --only drc,lvs,pex`). A side run with the lvt device and the pulse as it was gave k = 0.163 at slow, so each change brings about half of the gain there.

| Figure | tt | slow | fast |
|---|---|---|---|
| k, extracted ring | 0.239 | 0.207 | 0.260 |
| pulse width in the ring bench (ps) | 107.6 | 137.1 | 90.9 |
| advance at alignment (ps) | 14.68 | 17.50 | 11.45 |
| ring at band 1, 0.95 V (MHz) | 812.51 | 621.09 | 1123.7 |
| ring current, band 1 at 0.95 V (mA) | 0.554 | 0.454 | 0.717 |

k now lies within 0.2 to 0.35 at every corner. The lvt dummies make the ring 0.06 % faster. On the schematic ring the same target gave k = 0.246 / 0.220 / 0.256. The extracted runs above were made before the injection drain on the replica's ring-stage copy became lvt. That device sits on the replica's own supply and moves only `refd`, and the schematic runs, the inj bench figures below and the model bench were made after it.

## What the change costs

The inj bench, before (a copy of commit 30b5de7, run here) and after attempt 3, schematic:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lsb_ps (20 to 25) | 22.36 | 22.37 | 21.34 | 21.37 | 22.42 | 22.39 |
| lsb_min_ps (20 or more) | 21.33 | 21.25 | 19.60 | 19.60 | 20.78 | 20.76 |
| lsb_max_ps (25 or less) | 23.74 | 23.73 | 25.50 | 25.52 | 24.10 | 24.00 |
| width_ps (80 to 150) | 113.0 | 111.0 | 134.0 | 140.4 | 100.9 | 93.3 |
| delay_code0_ps | 378.5 | 365.2 | 510.5 | 489.2 | 289.6 | 278.0 |
| refd_delay_ps | 805.8 | 787.0 | 1072.9 | 1031.4 | 619.0 | 606.1 |
| en_low_pulse_mv | 3.7 | 23.7 | 3.6 | 24.4 | 3.8 | 25.4 |

The trim's steps move by 0.1 ps at most, because every change lies after the trimmed node. At slow the largest step stays outside 20 to 25 ps by the same amount as before (the row inj_lsb_slow). The width stays within 80 to 150 ps at every corner. With `en` low the pulse now shows a blip of about 24 mV, against 3.7 mV before, which lies far below the injection device's threshold. The pulse and `refd` both come earlier, and the pulse moves later against `refd` by 5.4 / 20.2 / 1.2 ps at tt / slow / fast (delay_code0_ps less refd_delay_ps), so the codes that the trim keeps can move down by about one code at slow.

The osc bench on the extracted ring (`signoff sim signoff/slitx.toml osc`), against the clean-clone CI of fb15424:

| Figure | tt CI | tt after | slow CI | slow after | fast CI | fast after |
|---|---|---|---|---|---|---|
| fmin_mhz (500 or less) | 29.32 | 29.34 | 27.94 | 27.96 | 40.43 | 40.43 |
| fmax_mhz (1000 or more) | 2128.0 | 2129.5 | 1653.9 | 1655.1 | 2823.8 | 2825.5 |
| smallest band overlap (%, 5 or more) | 1433.1 | 1432.6 | 1055.7 | 1055.3 | 1512.3 | 1511.8 |
| band 1 at 0.95 V (MHz) | 811.78 | 812.25 | 621.24 | 621.62 | 1122.39 | 1122.9 |

The ring bench of the drawn ring (`signoff sim signoff/slitx_ring.toml ring`, band 0 at 1.3 V) read 2116.7 / 1641.7 / 2811.6 MHz at tt / slow / fast, against 2115 / 1640 / 2810 MHz in the ring's own record before the change and the 1000 MHz limit.

`make ring-drift`'s bench at tt and slow (extracted ring) read a period change of -0.00022 % at tt and -0.0002 / +0.00066 % at slow in bands 1 / 6 from 30 to 300 ns, against -0.00020 %, -0.00015 % and +0.00071 % in the ring's own record and the 0.01 % limit.

The model bench at tt and slow (`signoff sim signoff/slitx.toml model --corner X`, extracted ring, 20.3 and 14.8 CPU minutes) measured the blocks again with the change and ran the model. Against the clean-clone CI of fb15424 at tt:

| Figure | CI of fb15424 | After |
|---|---|---|
| inj_k, steepest fall of c(theta) at 1.0 GHz | 0.218 at -30 ps | 0.307 at -50 ps |
| noise budget's k | 0.171 | 0.225 |
| trim code kept at N = 10, theta, drift | 1, -15.2 ps, 12.53 ps | 2, +11.5 ps, 9.32 ps |
| lock_time_n5_us / lock_time_n10_us (20 or less) | 14.52 / 14.52 | 14.52 / 14.52 |
| bandwidth_n5 / bandwidth_n10 (MHz, 2 to 8) | 6.18 / 5.45 | 6.18 / 5.45 |
| peaking_n5 / peaking_n10 (dB, 1.5 or less) | 0.235 / 0.443 | 0.235 / 0.442 |
| jitter estimate with injection (ps, 8 or less) | 3.027 | 2.864 |
| jitter estimate PLL-only (ps) | 3.875 | 3.877 |
| jitter gain of injection (dB, stretch row, 3 or more) | 2.15 | 2.63 |

The jitter figures are estimates from .noise and the impulse sensitivity, not simulated jitter. Every row that the model bench met at tt is still met.

At slow the model did not lock at N = 5. The sequencer ended in cal_fail at 12.41 us, about 2 us before the CI's lock time and most likely in the trim, so lock_time_n5 was not measured, where the CI of fb15424 locked in 14.52 us. N = 10 still locked in 15.36 us (trim 3, theta +12.0 ps, drift 6.35 ps, against trim 3, -6.9 ps and 6.64 ps in the CI), and inj_k rose from 0.142 to 0.244. The bench's log points at the trim's reach. On the 500 MHz row the stronger pulse lifts c(theta) to 28.9 / 17.3 / 8.9 ps at -40 / +20 / +80 ps, against 18.6 / 11.8 / 6.4 ps in the CI, so the point where the correction balances the trim's detuning moves later along the tail. The codes span about -50 to +97 ps at 500 MHz (ref to pulse less ref to refd plus p1 fall to div, from the bench's path figures), and N = 5 kept code 6 of 7 at slow in the injector's own record before the change, so the lock point most likely now lies past code 7 and the lead never changes sign. The same bench on a copy of commit 30b5de7, run here with one worker (15.8 CPU minutes), locked at N = 5 in 14.52 us and at N = 10 in 15.36 us with the CI's trim, theta and drift, so the failure comes with the change.

The duty and loop benches, and the model bench at fast, were not run. The duty bench reads each sample's free-running ring and reference delay before it steps vctrl, so the ring's 0.06 % and the pulse's shift enter its runs without a new lock point. The loop bench measures c(theta) again from the cells and carries it into the model, so it will see a steeper and higher c(theta), a pulse that comes later against `refd`, and a ring 0.06 % faster at a given vctrl.

## Result

Neither attempt is kept, and both cells are back as they were. Attempt 3 meets the row, with k = 0.239 / 0.207 / 0.260 at tt / slow / fast on the extracted ring (`make ring-strength`) and 0.246 / 0.220 / 0.256 on the schematic, and the osc and ring benches, the model bench at tt and the inj bench stay within their limits, except the slow trim steps that were already outside them. It was not kept because the model no longer locks at N = 5 at slow, which leaves the row lock_time_n5 unmeasured there. Keeping the stronger pulse needs the trim's reach at slow moved with it, for example a longer offset pair ahead of the injection line, and then the model bench at all three corners and the loop bench again. That was not done. The row stays unmet at k = 0.174 / 0.133 / 0.217 for the cells as they are, and 0.239 / 0.207 / 0.260 is the best figure, from attempt 3.

Attempts recorded: 3 of 3.
