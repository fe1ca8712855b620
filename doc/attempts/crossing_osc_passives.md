# Oscillator bench at the passive crossings

The osc bench had not been run at the ss_rclow (ss, 1.71 V, 105 C, res and cap low) and ff_rchigh (ff, 1.89 V, -40 C, res and cap high) crossings, which were left out of make crossings for CPU. Its rows are those of every corner: the lowest frequency at vctrl = 0.6 V at most 500 MHz, the highest at 1.3 V at least 1000 MHz, and every adjacent pair of bands overlapping by at least 5 %.

Both runs were made with the bench as changed for the slow_cold crossing (run length from the ring's own period), with SLITX_WORKERS=2:

```
signoff sim bench/crossings.toml osc --corner ss_rclow -j 1
signoff sim bench/crossings.toml osc --corner ff_rchigh -j 1
```

| Figure | ss_rclow | ff_rchigh |
|---|---|---|
| fmin_mhz | 39.44 | 34.44 |
| fmax_mhz | 2200.9 | 3634.7 |
| overlap_pct, least to most | 915.4 to 1376.8 | 1098.4 to 2015.2 |
| f_b0_mv950_mhz | 1162.2 | 1944.0 |
| f_b7_mv950_mhz | 317.7 | 393.6 |
| cpu_min | 2.25 | 5.54 |

Every run at ss_rclow was sized by the guess, and at ff_rchigh one run (band 0 at 1.3 V) was doubled once, as before the change. bench/crossings.toml has no layout keys, so these figures come from the schematic ring as well as the schematic bias, LDO and buffer. They meet the rows, so no design attempt was needed, but the extracted ring was not run at these two crossings. The crossings page is generated from the runs of make crossings and was not made again, so it still lists these two runs as left out.
