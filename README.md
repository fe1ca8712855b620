# Slitx

Slitx is an injection-locked ring PLL for SKY130 at 1.8 V. It multiplies a 100 MHz reference by an
integer N from 5 to 10 and gives a 500 MHz to 1.0 GHz transmit clock for a serializer. A charge-pump
PLL holds the free-running frequency of a three-inverter ring, and a short pulse made from each
reference edge turns on an NMOS in parallel with the pull-down of the first stage, so the ring's
edge is pulled back into line once per reference cycle. The IP ships as hard IP with its start-up
logic, modes, model and datasheet; this tree holds the analog macro built so far.

```
 ref ─┬─> slitx_inj ── pulse ──────────────────────────┐
      │   (delay line, trim[2:0], pulse gate, driver)  v
      └─> replica path ── refd ─> slitx_pfd     slitx_ring (3 stages, injection NMOS on p1,
                                  │  ^  lead     8-band MIM bank on every node)
                        up/dn     v  │               │ p1 p2 p3           ^ vring
                        slitx_cp ─> vctrl (slitx_lpf, R1 by n[3:0]) ─> slitx_ldo
                                  ^  │
                                  │  div <─ slitx_div <─ divclk ─┐
                                  │                               │
 slitx_bias ─> currents, vmid     │        slitx_buf (level converters, chain, bypass mux) ─> out (100 fF)
```

The leaf cells are xschem schematics in `cells/`, and `spice/slitx_core.spice` connects them into the
analog macro. The start-up logic (slitx_ctrl), the real-number model and the layout are not built
yet; `signoff/pending` lists every part and row that is still open.

## Results

Every figure below comes from the schematic netlists (no layout is extracted yet), from the bench
named in the table, at the corner given.

| Figure | tt | slow | fast | Limit or budget | Bench |
|---|---|---|---|---|---|
| Closed-loop lock, injection on (lock_ps) | 1.64 ps | 3.86 ps | 0.09 ps | at most 5 ps | loop |
| Reference spur, injection on (spur_dbc) | -31.1 dBc | -32.6 dBc | -33.7 dBc | at most -35 dBc | loop |
| Power at 1.0 GHz, locked (power_mw) | 4.75 mW | 3.88 mW | 5.67 mW | at most 12 mW | loop |
| Settle figure (settle_pct) and final drift | 3.8 % (drift -15.0 ps) | 0.47 % (drift -14.6 ps) | 2.2 % (drift -16.1 ps) | | loop |
| PLL-only lock after the step (lock_pllonly_ps) | 1.23 ps | 5.71 ps | 0.15 ps | | loop |
| Lowest frequency, window bottom (fmin_mhz) | 32.1 | 30.7 | 43.9 | at most 500 MHz | osc |
| Highest frequency, window top (fmax_mhz) | 2833 | 2204 | 3739 | at least 1000 MHz | osc |
| Band 1 at vmid | 1016 MHz | 773 MHz | 1409 MHz | | osc |
| LDO unity-gain bandwidth, 0.2 / 3 mA | 71.5 / 183.5 MHz | 45.0 / 126.1 MHz | 117.1 / 263.5 MHz | at least 40 MHz | ldo |
| LDO phase margin, 0.2 / 3 mA | 66.0 / 58.4 deg | 64.6 / 62.5 deg | 66.6 / 54.3 deg | at least 50 deg | ldo |
| LDO PSRR at 1 MHz, 0.2 / 3 mA | 48.4 / 45.4 dB | 46.0 / 43.0 dB | 50.0 / 46.9 dB | at least 30 dB | ldo |
| Pump up / down current, icp = 10 | 14.96 / 14.98 uA | 12.12 / 12.13 uA | 18.66 / 18.69 uA | 15 uA | cp |
| Pump match, middle half of the window | 0.18 % | 0.16 % | 0.17 % | at most 2 % | cp |
| Pump charge offset, driven by slitx_pfd | +3.3 ps | -0.6 ps | +3.5 ps | at most 10 ps | cp |
| R1 at N = 5 / N = 10 | 11.51 / 5.75 kOhm | 13.60 / 6.79 kOhm | 9.62 / 4.81 kOhm | 57.5 kOhm / N | lpf |
| C1 | 100.6 pF | 109.7 pF | 89.7 pF | about 100 pF | lpf |
| PFD lead threshold | -0.63 ps | -1.13 ps | -0.38 ps | within 10 ps | pfd |
| PFD on-time at zero skew | 360 ps | 506 ps | 265 ps | under 500 ps at slow | pfd |
| Trim LSB (mean, min, max) | 22.4, 21.3, 23.8 ps | 21.4, 19.7, 25.5 ps | 22.4, 20.8, 24.1 ps | 20 to 25 ps | inj |
| Injection pulse width | 113 ps | 134 ps | 101 ps | 80 to 150 ps | inj |
| Divider, N = 5 to 10 at 1.0 GHz and 1.8 GHz | divides right | divides right | divides right | | div |
| Buffered duty, ring drive, no mismatch | 51.7 % | 52.8 % | 50.4 % | 46 to 54 % | buf |
| Bias vmid | 0.950 V | 0.904 V | 0.997 V | about 0.95 V | bias |

The loop figures at tt and slow and the osc figures come from one clean-clone run of `signoff run`, and
the loop figures at fast from one `signoff sim signoff/slitx.toml loop --corner fast` run, which used 146
CPU minutes. The other block figures come from one `signoff sim` run of each bench at each corner. All
are on the schematics. The spur is measured by FFT over whole reference periods, and no loop run settles its drift
to zero, so the spur row is still open at every corner.
Injection strength k was estimated at 0.29 at tt with a 100 ps pulse from scratch runs of the ring
alone, and the `injk` bench measures it on the whole core. No figure here is random jitter.

## Running it

You need the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Python 3 with NumPy, and `signoff`, the
project's sign-off tool. Only the last line of a `signoff run`, `SIGNOFF PASS`, is signed off; any
other verdict means some row is still open.

Set up and run the closed loop on transistors at the typical corner, printing its figures:

```
make setup loop
```

Run the unit tests:

```
make test
```

`make netlists` writes the cell netlists to `build/xschem/`. Any bench declared in
`signoff/slitx.toml` runs alone at one corner with
`signoff sim signoff/slitx.toml BENCH --corner tt` (or `slow`, `fast`), and CI runs
`signoff run signoff/slitx.toml` over every corner.

## Benches

| Bench | What it prints |
|---|---|
| loop | presets, then the closed loop at N = 10 with injection on and PLL-only after a reference phase step: lock_ps, spur_dbc, power_mw, settle_pct, lock_pllonly_ps |
| align | divider-to-reference skew at trim codes 0 to 7, pump held, injection on, and lead at codes 0 and 7 |
| injk | injection strength k from the decay of a 50 ps reference step, pump held |
| osc | band frequencies over the control window, range and overlap |
| ldo | unity-gain bandwidth, phase margin, PSRR at 1 MHz, dropout |
| cp | up and down currents, match, balance offset |
| lpf | R1 at every N, C1 and C2 |
| bias | bias currents, vmid, start-up with 10 us and 10 ms ramps |
| pfd | lead threshold (skew swept in 2 ps steps), on-time, dead zone |
| div | division at every N, 1.8 GHz operation, clock-to-output |
| inj | trim LSB, pulse width, refd delay |
| buf | duty, delay, power, bypass |

`bench/loop_behav.sp` is the behavioural reference loop kept for the two-run fallback, and
`bench/bringup.py` replaces its blocks by transistor cells one at a time (`doc/bringup.rst`). Neither
is product circuitry, and no specification row reads them.

## Documents

- `doc/design_review.rst`: the review's failing cases, their fixes and the benches that cover them.
- `doc/sequencer.rst`: rules the start-up logic must follow.
- `doc/bringup.rst`: the loop's bring-up from behavioural blocks to transistors.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
