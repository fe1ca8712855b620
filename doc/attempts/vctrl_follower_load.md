# Regulator inputs on vctrl

The ring regulator and the replica regulator, both copies of slitx_ldo, take vctrl on the gates of their input pairs and put about 0.17 pF each on it at every corner (`make vctrl-load`, schematic, doc/vctrl_load.rst). The model's C2 came from the filter run of the block measurements on slitx_lpf alone, and the filter bench read the bare filter, so both left the load out. The rules ask that a bench load each block with its next stage, not with an ideal capacitor standing in for it.

## Attempt 1: C2 read on the filter loaded with both regulators (met)

The filter run of the block measurements (`filter_run` of `bench/blocks.py`) and the filter bench (`bench/lpf.sp`) now hold a second copy of slitx_lpf at the same codes, whose vctrl carries both regulators as in the vctrl-load deck: each slitx_ldo on its own slitx_bias, the ring's loaded by a kit resistor drawing about 0.5 mA and the copy's by one drawing about 35 uA. C2 is read on that copy from the quadrature current at 10 MHz, less the R1 C1 branch fitted on the bare copy.

R1 and C1 stay on the bare copy. A scratch run of the block measurements' filter run at tt with both regulators on the one probed node (signoff's tt header and cell netlist of the clean-clone CI of fb15424) gave R1 12.05 to 5.88 kOhm and C1 119.9 pF against 11.51 to 5.75 kOhm and 101.3 pF, because the inputs' small conductance enters the fit of 1/Re(Y). A deck test (`test_lpf_load_conductance_leaves_the_fit_alone`) puts 1 MOhm on the loaded copy and checks that R1 and C1 do not move.

| Figure | tt | slow | fast |
|---|---|---|---|
| C2 of the bare filter (pF) | 0.669 | 0.756 | 0.586 |
| C2 with both regulators (pF) | 1.012 | 1.091 | 0.938 |
| R1 at N = 10 / C1, unchanged (kOhm / pF) | 5.75 / 101.3 | 6.80 / 112.2 | 4.81 / 89.9 |

(model bench block measurements at each corner, extracted ring, the other cells schematics). The filter bench (`signoff sim signoff/slitx.toml lpf --corner X`, schematic, read at N = 5) prints c2_pf 0.662 / 0.748 / 0.581 pF for the bare filter and c2_loaded_pf 1.006 / 1.083 / 0.933 pF at tt / slow / fast; its R1 and C1 are unchanged (11.508 kOhm at N = 5 and 100.56 pF at tt).

Model bench figures before (clean-clone CI of fb15424) and after (signoff sim of the model bench at each corner with this change; the same runs carry the measured preset drive and the new output clock):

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

The bandwidth rises by 0.08 to 0.38 MHz and the peaking by 0.012 to 0.023 dB, inside the 2 to 8 MHz and 1.5 dB rows, and in line with the estimate in doc/vctrl_load.rst, which raised C2 by hand in the parameter sets of the clean-clone CI of 76e310c. The lock times and the block figures other than C2 are unchanged, and the hold error, which divides by C1 + C2, moved by less than 0.0001 mV. The jitter estimate at tt moved from 3.027 / 3.875 to 3.021 / 3.913 ps (injection on / PLL-only), and jitter_gain_db from 2.15 to 2.25 dB, still short of its 3 dB stretch figure. The loop bench, whose transistor runs already carry both regulators, was not run; its model comparison reads the same block measurements and will see the larger C2.

Best figure: C2 holds both inputs at every corner, bandwidth 4.10 to 7.17 MHz and peaking 0.203 to 0.614 dB (model bench). Met.

Attempts recorded: 1 of 3 (met by attempt 1).
