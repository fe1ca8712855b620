# Preset drive in the model

While the sequencer holds preset (the 1.4 us regulator-up step, the band search and the wait for the reference), slitx_cp ties vctrl and C1 to vmid from the vmid buffer of slitx_bias. The model must charge vctrl as the transistors do, because the band search reads the ring at the vctrl that the preset has reached. The model used to take a 75 uA, 1.33 kOhm source from the vmid buffer's budget at every corner, while `make preset-drive` (schematic) measured 113.0 / 89.8 / 142.0 uA sourced at 0.25 V, 114.0 / 94.2 / 132.5 uA sunk at 1.3 V and 2.29 / 3.17 / 1.64 kOhm 0.2 V below vmid at tt / slow / fast.

## Attempt 1: the measured drive in the parameter set (met)

The block measurements (`preset_run` of `bench/blocks.py`) now sweep vctrl from 0 to 1.5 V in 50 mV steps with the preset-drive deck's circuit (slitx_bias, the preset switch of slitx_cp at icp 10, slitx_lpf at N = 10), and write the current into vctrl at each point as `preset.current_ua` against `preset.vctrl_v`. The model interpolates that curve at the present vctrl and holds its end values beyond the sweep, in place of the fixed source. The sweep is one DC analysis, a few CPU seconds a corner.

Figures of the sweep in the model bench's block measurements (signoff sim of the model bench at each corner, extracted ring, the other cells schematics):

| Figure | tt | slow | fast |
|---|---|---|---|
| current at 0.25 V (uA) | 113.1 | 89.9 | 142.1 |
| current at 1.3 V (uA) | 116.7 | 95.1 | 144.5 |
| vctrl where the drive crosses zero (V) | 0.950 | 0.904 | 0.997 |

The current at 0.25 V agrees with `make preset-drive` within 0.2 uA. The current sunk at 1.3 V reads 116.7 / 95.1 / 144.5 uA against that bench's 114.0 / 94.2 / 132.5 uA; the difference, 12 uA at fast, was not traced. The model only reaches 1.3 V under preset if vctrl starts above vmid, which the sequence never does, so it does not enter the lock times.

The model on the same parameter sets, with the old source and with the measured drive, read at each reference edge from enable (`lock_wave`, model):

| Figure | tt | slow | fast |
|---|---|---|---|
| preset step start to within 20 mV of vmid, budget source (us) | 1.40 | 1.47 | 1.30 |
| the same, measured drive (us) | 1.05 | 1.44 | 0.76 |
| vctrl at the end of the 1.4 us step, budget source (V) | 0.930 | 0.869 | 0.988 |
| the same, measured drive (V) | 0.949 | 0.878 | 0.997 |

Model bench figures before (clean-clone CI of fb15424) and after (signoff sim of the model bench with this change at each corner; the runs also carry the regulators' load on vctrl and the new output clock):

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| lock_time_n5_us | 14.52 / 14.52 | 14.52 / 14.52 | 13.98 / 13.98 |
| lock_time_n10_us | 14.52 / 14.52 | 15.36 / 15.36 | 14.52 / 14.52 |
| bw_n5_mhz | 6.177 / 6.560 | 7.061 / 7.171 | 5.485 / 5.853 |
| bw_n10_mhz | 5.449 / 5.673 | 3.940 / 4.104 | 5.012 / 5.088 |
| peaking_n5_db | 0.235 / 0.247 | 0.181 / 0.203 | 0.313 / 0.327 |
| peaking_n10_db | 0.443 / 0.457 | 0.458 / 0.469 | 0.593 / 0.614 |
| hold_error_mv | -0.0125 / -0.0125 | -0.0095 / -0.0095 | +0.0194 / +0.0193 |
| preset_band | 0 / 0 | 0 / 0 | 2 / 2 |
| preset_trim | 1 / 1 | 3 / 3 | 1 / 1 |
| preset_vctrl_v | 0.9267 / 0.9267 | 1.0185 / 1.0185 | 0.9863 / 0.9863 |
| model_drift_ps | 12.53 / 12.53 | 6.64 / 6.64 | 10.25 / 10.25 |
| jitter_inj_ps | 3.027 / 3.021 | tt only | tt only |
| jitter_pll_ps | 3.875 / 3.913 | tt only | tt only |
| jitter_gain_db | 2.15 / 2.25 | tt only | tt only |
| cpu_min | 22.8 / 20.9 | 19.5 / 16.6 | 21.3 / 17.0 |

The model starts vctrl at 0 V, so at slow neither source brings it within 20 mV of vmid by the end of the 1.4 us step. The lock times did not move, because the preset is held on through the band search and the wait for the reference, and the search's first reads come after vctrl has reached vmid at every corner either way. The other model bench figures that the preset could touch (the band and trim found, vctrl at the lock point) are unchanged as well; the bandwidth and peaking moved with the regulators' load (vctrl_follower_load.md). The row is met.

Best figure: the model's preset follows the measured drive at every corner (113.1 / 89.9 / 142.1 uA at 0.25 V). Met.

Attempts recorded: 1 of 3 (met by attempt 1).
