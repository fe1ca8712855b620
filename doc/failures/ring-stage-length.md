# Ring: twice the minimum length misses band 0

The stages were first drawn with the NMOS at 0.3 um, twice the minimum length, to lower flicker noise.

## Cause

With L = 0.3 um the ring loads itself before it reaches 1.4 GHz. Scratch runs at tt, vring = 0.95 V, 15 fF on each node and the bank switched off gave 0.74 GHz at W 4/6, 0.97 GHz at 8/12, 1.13 GHz at 16/24 and 1.19 GHz at 24/36 (NMOS/PMOS width in um). Wider devices add as much gate and junction load as drive.

## Fix

The NMOS is at the minimum length (0.15 um, W 14 um in two fingers), and the PMOS stays at the lvt minimum of 0.35 um (W 28 um in four fingers). Band 0 then runs at 1.45 GHz with 15 fF loads and at 1.51 GHz with the slitx_buf converters as the load. The injection device and the bank switches were already at minimum length.
