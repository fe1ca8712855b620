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

RESULTS_TABLE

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

`bench/loop_behav.sp` is the behavioural reference loop kept for the two-run fallback. It is not
product circuitry and runs in plain ngspice.

## Documents

- `doc/design_review.rst`: the review's failing cases, their fixes and the benches that cover them.
- `doc/sequencer.rst`: rules the start-up logic must follow.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
