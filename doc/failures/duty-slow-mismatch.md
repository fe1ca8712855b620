# Buffered duty over 54 % at the slow corner under mismatch

## Cause

The duty bench runs the regulator, ring, injector and buffer at 1.0 GHz with injection on and the trim at code 4, one mismatch sample a run. At the slow corner sample 5 gave 54.10 to 54.20 % in its injected cycles, over the 54 % limit, and 53.41 to 53.71 % in its other cycles (schematic, `signoff sim signoff/slitx.toml duty --corner slow`). Three effects add up:

| Effect | Size at slow | Where it was read |
|---|---|---|
| Level converter and chain offset with the ring as driver, nominal devices | +2.8 % | buf bench |
| Spread of the mean duty under mismatch | 50.3 to 53.7 % over 15 samples | duty bench |
| Injected cycle against the mean of the same sample | about +0.5 % | duty bench |

The slow run was stopped after 15 of its 16 samples. At tt the same bench gave 50.46 to 52.74 % over 16 samples and at fast 49.74 to 51.13 % over 6 samples, so the slow corner's larger converter offset is what uses up the margin.

## Fix

Not fixed. The converter's offset with the ring drive has to come down at the slow corner, for example by moving the trip point of its first inverter, which slitx_buf sets with a 3.1:1 width ratio. The injected cycle's extra 0.5 % comes from the pulse on node 1 and stays with any buffer.
