# Slitx

Slitx is an injection-locked ring PLL for SKY130 at 1.8 V. It multiplies a 100 MHz reference by an
integer N from 5 to 10 and gives a 500 MHz to 1.0 GHz transmit clock for a serializer. A charge-pump
PLL holds the free-running frequency of a three-inverter ring, and a short pulse made from each
reference edge turns on an NMOS in parallel with the pull-down of the first stage, so the ring's
edge is pulled back into line once per reference cycle. The IP ships as hard IP with its start-up
logic, modes, model and datasheet; this tree holds the analog macro, the start-up logic and the model
built so far.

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
analog macro. slitx_ctrl, the start-up logic, is SystemVerilog in `rtl/` (its sequence and registers
are in `doc/sequencer.rst`). The real-number model of the macro around slitx_ctrl and the noise budget
are in `model/` (`doc/model.rst`). The ring, its injection device and its bank are drawn by a Magic
script (`layout/slitx_ring.tcl`, described in `cells/slitx_ring/README.md`), and every bench simulates
their extraction. slitx_ctrl goes through the stock OpenROAD flow by `flow/run.sh` (`doc/flow.rst`).
The datasheet (`doc/datasheet.rst`) and the integration notes (`doc/integration.rst`) describe the
IP for its users, and `signoff/pending` lists every row that is still open, with its attempts in
`doc/attempts/`.

## Results

Every transistor figure below comes from the schematic netlists with the ring's extracted layout in
place of its schematic (the ring is the one drawn block; every other block is still its schematic),
and every model figure from the real-number model on block measurements made on those netlists at
the same corner. Each names its bench, and the loop, model, osc, ripple, duty, logic and reset
figures come from the clean-clone CI of commit 60bbe0b (52 minutes on the stock ngspice), whose runs
and step controls the text under the table gives.

| Figure | tt | slow | fast | Limit or budget | Bench |
|---|---|---|---|---|---|
| Lock from enable, N = 5 (lock_time_n5_us) | 14.52 us | 14.52 us | 13.98 us | at most 20 us | model |
| Lock from enable, N = 10 (lock_time_n10_us) | 14.52 us | 15.36 us | 14.52 us | at most 20 us | model |
| PLL-only bandwidth, N = 5 / 10 | 6.50 / 5.63 MHz | 7.18 / 4.06 MHz | 5.79 / 5.07 MHz | 2 to 8 MHz | model |
| PLL-only peaking, N = 5 / 10 | 0.24 / 0.45 dB | 0.19 / 0.47 dB | 0.32 / 0.61 dB | at most 1.5 dB | model |
| Integrated jitter 10 kHz to 50 MHz, injection on / PLL-only (estimate) | 3.03 / 3.91 ps | | | at most 8 ps | model |
| Jitter of PLL-only over injection-assisted (estimate) | 2.22 dB | | | stretch, at least 3 dB | model |
| Held pump's error on vctrl over the trim (hold_error_mv) | -0.012 mV | -0.009 mV | +0.019 mV | within 0.1 mV | model |
| Lock, lock run, last 20 of 35 cycles (lock_ps) | 0.04 ps | 0.05 ps | 0.08 ps | at most 5 ps | loop |
| Offset walk over the same cycles (offset_walk_ps) | -0.04 ps | +0.06 ps | -0.08 ps | under 1 ps | loop |
| Reference spur, lock run (spur_dbc) | -37.3 dBc | -39.5 dBc | -37.6 dBc | at most -35 dBc | loop |
| Power at 1.0 GHz, lock run (power_mw) | 7.46 mW | 6.74 mW | 10.00 mW | at most 12 mW at tt | loop |
| Model against transistors after a 30 ps step, step run less lock run (step_error_pct) | 16.2 % | 11.1 % | 16.6 % | at most 20 % | loop |
| Settling run, drift from its final value (settle_pct) | 0.48 % | 0.49 % | 10.06 % | 2 %, missed at fast | loop |
| Lock point: band, vctrl | 0, 0.927 V | 0, 1.019 V | 2, 0.986 V | | loop |
| Lowest frequency, window bottom (fmin_mhz) | 29.3 | 27.9 | 40.4 | at most 500 MHz | osc |
| Highest frequency, window top (fmax_mhz) | 2124 | 1647 | 2822 | at least 1000 MHz | osc |
| Ring alone, band 0 at vring = 1.3 V (ring.fmax_mhz) | 2115 | 1640 | 2810 | at least 1000 MHz | ring |
| Ring deviation, 20 mVpp at 1 MHz on the rail (fdev_pct), without the replica supply | | 0.0072 % | | at most 0.25 % | ripple |
| Buffered duty under mismatch, worst cycle of each of 16 samples (duty_pct) | 48.14 to 51.61 % | 48.98 to 52.78 % | 47.73 to 50.52 % | 46 to 54 % | duty |
| Logic bench failures / cases | 0 / 31 | | | 0 / at least 6 | logic |
| Unknown outputs after reset | 0 | | | 0 | reset |
| slitx_ctrl routing violations | 0 | | | 0 | flow |
| slitx_ctrl setup / hold slack, slow Liberty, 5 % derate | 0.288 / 0.087 ns | | | at least 0 | flow |
| slitx_ctrl setup / hold slack, fast Liberty, 5 % derate | 1.807 / 0.052 ns | | | at least 0 | flow |
| slitx_ctrl cells, cell area | 1388, 13,737 um² | | | | flow |
| Long loop run against the loop bench, spur; run length | | -40.43 against -40.73 dBc; 4.27 time constants | | within 1 dB; at least 4 | loop-long |
| Band 0 / band 1 at 0.95 V | 1069 / 811 MHz | 838 / 620 MHz | 1440 / 1122 MHz | | osc |
| LDO unity-gain bandwidth, 0.2 / 3 mA | 71.5 / 183.5 MHz | 45.0 / 126.1 MHz | 117.1 / 263.5 MHz | at least 40 MHz | ldo |
| LDO phase margin, 0.2 / 3 mA | 66.0 / 58.4 deg | 64.6 / 62.5 deg | 66.6 / 54.3 deg | at least 50 deg | ldo |
| LDO PSRR at 1 MHz, 0.2 / 3 mA | 48.4 / 45.4 dB | 46.0 / 43.0 dB | 50.0 / 46.9 dB | at least 30 dB | ldo |
| Pump up / down current, icp = 10 (pump_current on the up current) | 14.96 / 14.98 uA | 12.12 / 12.13 uA | 18.66 / 18.69 uA | 10 to 20 uA, design value 15 uA | pump, cp |
| Pump match, middle half of the window | 0.18 % | 0.16 % | 0.17 % | at most 2 % | cp |
| Pump charge offset, driven by slitx_pfd | +2.5 ps | -1.5 ps | +2.0 ps | at most 10 ps | cp |
| Trim's extra down charge, one 20 ns dnx pulse | 28.6 fC | 23.0 fC | 35.7 fC | about 30 fC | cp |
| R1 at N = 5 / N = 10 | 11.51 / 5.75 kOhm | 13.60 / 6.79 kOhm | 9.62 / 4.81 kOhm | 57.5 kOhm / N | lpf |
| C1 | 100.6 pF | 109.7 pF | 89.7 pF | about 100 pF | lpf |
| PFD lead threshold | -0.13 ps | -0.13 ps | -0.13 ps | within 10 ps | pfd |
| PFD on-time at zero skew | 351 ps | 494 ps | 258 ps | under 500 ps at slow | pfd |
| Trim LSB (mean, min, max) | 22.4, 21.3, 23.7 ps | 21.3, 19.6, 25.5 ps | 22.4, 20.8, 24.1 ps | 20 to 25 ps | inj |
| Injection pulse width | 113 ps | 134 ps | 101 ps | 80 to 150 ps | inj |
| Divider, N = 5 to 10 at 1.0, 1.8 and 2.0 GHz | divides right | divides right | divides right | | div |
| Buffered duty, ring drive, no mismatch | 50.3 % | 51.1 % | 49.3 % | 46 to 54 % | buf |
| Bias vmid | 0.950 V | 0.904 V | 0.997 V | about 0.95 V | bias |

The loop figures come from the loop bench at each corner in a clean-clone run of `bash .ci/run` on
the stock ngspice, in its two-run form. A settling run of 2.0 us has the ring and divider
behavioural, fitted at the corner, and every other block in transistors (trap, truncation tolerance
1, 1 ns limit). The lock run and the step run then start the whole macro from its final state side
by side, on truncation tolerance 1 with a 5 ps limit, the control that halving confirmed
(`doc/convergence.rst`). The handoff takes the ring's frequency from a start with the PFD idle, and
presets the converters and the replica from a 120 ns start and the settling run
(`doc/failures/loop-handoff-start.md`). Lock, offset walk, spur and power come from the lock run, 35
reference cycles without a step, read over the last 20. The step run has a 30 ps reference step
three cycles after the pump starts, and step_error_pct compares the step run less the lock run with
the model's stepped run less its unstepped run, cycle by cycle. The block measurements behind both
runs take 2.5 ps for c(θ) and the lock band's points and 5 ps for the path delays. The settle figure
is the drift's distance from its extrapolated final value over three 0.35 us windows. `doc/loop_n5.rst`
holds the same bench at N = 5, outside CI. Against the clean-clone CI of fb15424, the settling run's
met-fall rule (`doc/failures/loop-settle-met-fall.md`) and the replica supply's diode load and input
RC (`doc/failures/replica-supply-packets.md`) brought the offset walk under 0.1 ps at every corner
(-1.07 ps at tt before), moved the spur by -0.3 / +1.2 / -1.1 dB at tt / slow / fast, added 0.9 mW
at tt, and left the fast settle figure at 10.06 %, over 2 % (`loop_settle` in `signoff/pending`).
`make loop-long CORNER=slow` ran the whole loop on transistors for 6.6 us, 4.27 fitted time
constants, on the circuits of the clean-clone CI of fb15424, and read a spur 0.30 dB above that CI's
loop bench (`doc/loop_long.rst`).

The model figures come from the model bench at each corner in the same CI run, which
measured the blocks on the same step controls, its 500 MHz c(θ) row on nine points
(`doc/ci_cost.rst`), and ran the model around slitx_ctrl; the
jitter figures are estimates of the noise budget from .noise and the ring's impulse sensitivity, with
an assumed reference floor of -150 dBc/Hz, and count the injection path, divider, PFD, replica path
and output buffer (`doc/model.rst`). The held pump's error comes from the model bench in the same CI run, and the cp, pfd and inj
figures from `signoff sim` runs of those benches on the cells of fef5cbe, which this CI's tree keeps. The flow figures come from
the flow bench in the same CI run, on OpenSTA with the routed netlist and its extracted parasitics. The duty figures come from the
duty bench in the same CI run, 16 mismatch samples at each corner, with the free run read from
26 ns on a preset regulator (each worst duty within 0.08 points of the drawn ring's CI). The osc and ripple figures come from the same CI run as the
loop figures; the ripple bench leaves out the replica supply and slitx_inj, which also hang on
vctrl, and with the replica supply in place the deviation is larger (`doc/integration.rst`, Supply).
The ring figure comes from `signoff run signoff/slitx_ring.toml` in that run, the block figures from one `signoff sim` run of each block bench at each corner (the buf figures
on 60bbe0b, with the extracted ring), and the
logic and reset figures from Icarus. `doc/crossings.rst` holds the block
benches at the crossings of the corners (`make crossings`), run before the plate ties and the offset
pair. No figure here is random jitter, except the jitter estimates, which say so.

### Cost of a CI run

The clean-clone CI behind the figures above (commit 60bbe0b, stock ngspice, eight cores, empty HOME)
took 52 minutes: about 1 minute of setup, build and unit tests, 48.0 minutes for the spec phase of
`signoff/slitx.toml`, 3.4 minutes for its faults and under a minute for `signoff/slitx_ring.toml`.
The long loop run (`make loop-long`) held one core for the first 20 minutes of it, and a few short
buf bench runs ran beside it at nice 19. The spec phase is bound by CPU, about 335 CPU minutes on
eight cores, and signoff starts the commands without corners (logic, reset, flow) after the last duty
sample, so the flow's 6.0 minutes close the phase. The tt lock run took 868 s of wall time, against
1807 s for the tt lock run of an earlier tree in a clean-clone CI on a host of the same kind that
has only the stock ngspice, 2.39 times slower at equal work, so that host would take about 125 minutes for this run, past the 120 at
which CI stops (`ci_slow_host` in `signoff/pending`).

| Bench | cpu_min tt | slow | fast | Wall, minutes, tt / slow / fast | Time-out, minutes |
|---|---|---|---|---|---|
| loop | 50.9 | 50.1 | 54.7 | 31.2 / 31.2 / 32.5 | 100 |
| model | 26.9 | 23.5 | 24.8 | 42.0 / 38.0 / 38.9 | 110 |
| duty, 16 samples, summed | 27.9 | 30.3 | 25.5 | | 40 a sample |
| osc | 3.03 | 3.49 | 4.25 | 10.1 / 10.4 / 11.6 | 60 |
| ripple | | 4.85 | | 28.8 | 90 |
| flow (no corners) | 9.16 | | | 6.0 | 60 |
| pump (deck, no cpu_min printed) | | | | under 0.01 each | signoff's own |
| logic, reset (no corners) | 0.61, 0.004 | | | 0.61, 0.01 | signoff's own |

The model, osc, ripple, duty and flow benches run at nice 19 beside the loop benches, so their wall
time is mostly waiting. Each time-out is at least 2.5 times its wall time in this run.

| Fault | Bench it reruns | cpu_min tt / slow / fast | Wall, minutes |
|---|---|---|---|
| pump_ratio (pump mirror at 2 units of 4) | pump | deck, under 0.01 minutes a corner | 0.03 |
| ring_slip (stage 1 PMOS at a tenth of its width) | osc | 7.70 / 6.71 / 8.66 | 3.36 |
| sequencer_slip | logic | 0.65 | 0.67 |
| fault_ring_via (`signoff/slitx_ring.toml`) | lvs | | 0.02 |

The loop bench's wall time is one chain of runs, each waiting for the one before it. Its parts in
the same run, in minutes of wall time:

| Part | tt | slow | fast |
|---|---|---|---|
| Block measurements (CPU minutes) | 6.1 (11.6) | 6.3 (11.9) | 4.4 (12.3) |
| Converter start, 9 ns | 0.30 | 0.30 | 0.45 |
| Long free-running start, 120 ns (injection-locked start, 80 ns, beside it) | 3.35 (2.29) | 3.16 (2.18) | 3.63 (2.19) |
| Settling run, 2.0 us (quiet start, 50 ns, during its end) | 5.95 (1.59) | 5.75 (1.72) | 6.13 (1.69) |
| Lock run, 35 cycles (step run, 23 cycles, beside it) | 14.46 (11.86) | 14.50 (11.15) | 16.77 (11.57) |
| Whole bench | 31.2 | 31.1 | 32.5 |

A later clean-clone CI of 3133f88, the same circuits and benches with nothing beside it, took 42
minutes and printed the same figures, with loop benches of 42.5 / 41.9 / 45.8 CPU minutes and a
607 s tt lock run, about 100 minutes on the slower host.

`doc/ci_cost.rst` records what each lever on this cost was measured to give.

## Running it

You need the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Verilator, Yosys with read_slang, OpenROAD and OpenSTA with the OpenROAD flow scripts under
`FLOW_HOME`, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off tool. Only the last line of a
`signoff run`, `SIGNOFF PASS`, is signed off; any other verdict means some row is still open.

Set up and run the closed loop at the typical corner, printing its figures:

```
make setup loop
```

`signoff sim` exits non-zero while any row of the bench is missed or not measured: it prints every
figure and then ends with make's error line. That exit status means an open row, not a broken
install; a failed simulation says so in its own message above the figures. Every row of the loop
bench was met at tt in the last clean-clone CI.

Run the unit tests:

```
make test
```

`make netlists` writes the cell netlists to `build/xschem/`, `make gds` writes the ring's GDS to
`build/gds/`, and `make rtl` lints and synthesises slitx_ctrl. `signoff run signoff/slitx_ring.toml`
checks the drawn ring alone (DRC, LVS, extraction and its frequency row). Any bench declared in `signoff/slitx.toml` runs alone at one corner with
`signoff sim signoff/slitx.toml BENCH --corner tt` (or `slow`, `fast`), and CI runs
`signoff run signoff/slitx.toml` over every corner. The longer sweeps are make targets outside CI:
`make loop-n5 CORNER=slow` (the loop bench at N = 5, `doc/loop_n5.rst`),
`make duty-point CORNER=slow` (the duty bench's nominal lock point, to be measured again after any
change to the ring, regulator, injector or buffer), `make loop-long CORNER=slow` (the whole-transistor settling run,
`doc/loop_long.rst`), `make crossings`, `make ring-drift` (the ring's period from 30 to 300 ns
after a start at every corner, which must hold within 0.01 %), `make ring-strength` (the ring's
injection strength and supply current), `make preset-drive` (the preset path's drive into vctrl)
and `make vctrl-load` (the regulators' input capacitance on vctrl, `doc/vctrl_load.rst`).
`make flow` places and routes slitx_ctrl into `build/flow`, and `make plots RUN=build/signoff/slitx
RUN_NAME="..."` draws the plots in `doc/` from a signoff run folder (`doc/plots.rst`). `make spur-drift CORNER=fast` measures the reference
spur against the drift at the model's trim code and one neighbour, and sets the drift budget from it
(`doc/spur_drift.rst`). `make convergence CORNER=tt` runs the loop bench's band, c(θ), path,
settling, lock and step runs at finer step controls and prints how far each figure moves
(`doc/convergence.rst`).

## Benches

| Bench | What it prints |
|---|---|
| model | block measurements at the corner (band curves, c(θ), pump, held pump, filter, LDO, arbiter, path delays), the held pump's error over the trim, then from the model: lock time from enable at N = 5 and 10, PLL-only bandwidth and peaking at N = 5 and 10, and at tt the jitter estimates |
| loop | the same block measurements and the model's settled state, the settling run, then the lock run (lock_ps, offset_walk_ps, count, corrections, drift, spur_dbc, power_mw) and the step run (step_error_pct) |
| osc | band frequencies over the control window, range and overlap |
| ring | the drawn ring alone, extracted, band 0 at vring = 1.3 V (signoff/slitx_ring.toml) |
| ripple | ring deviation for 20 mVpp at 1 MHz on the rail, at the slow corner's 1.0 GHz lock point |
| duty | duty of every buffered output cycle at 1.0 GHz, injection on, no trim, one mismatch sample a run |
| logic | self-checking cases of slitx_ctrl around the model: failures and cases |
| reset | outputs of slitx_ctrl that are unknown after reset, in Icarus |
| flow | slitx_ctrl through the stock OpenROAD flow: routing violations, setup and hold slack at the slow and fast Liberty corners with a 5 % derate, cells and area |
| ldo | unity-gain bandwidth, phase margin, PSRR at 1 MHz, dropout |
| cp | up and down currents, match, balance offset, dnx charge, edge charges and current of the held pump |
| pump | up and down currents at icp = 10 from two operating points (the row pump_current) |
| lpf | R1 at every N, C1 and C2 |
| bias | bias currents, vmid, start-up with 10 us and 10 ms ramps |
| pfd | lead threshold (skew swept in 2 ps steps), on-time, dead zone |
| div | division at every N, 1.8 and 2.0 GHz operation, clock-to-output |
| inj | trim LSB, pulse width, refd delay |
| buf | duty, delay, power, bypass |

`bench/loop_behav.sp` is the behavioural reference loop of the bring-up, and `bench/bringup.py`
replaces its blocks by transistor cells one at a time (`doc/bringup.rst`). Neither is product
circuitry, and no specification row reads them.

## Documents

- `doc/datasheet.rst`: what the IP is, its pins, registers, start-up, modes and electrical figures at each corner, and the rows still open.
- `doc/integration.rst`: how to place, supply, clock and bring up the macro and slitx_ctrl, and how to run the model in a top-level simulation.
- `doc/plots.rst`: the plots below and the runs that made them (`make plots RUN=...`).
- `doc/design_review.rst`: the review's failing cases, their fixes and the benches that cover them.
- `doc/sequencer.rst`: the start-up sequence, registers and restart rules of slitx_ctrl.
- `doc/model.rst`: the real-number model and its runner.
- `doc/crossings.rst`: the block benches at the crossings of the corners.
- `doc/loop_long.rst`: the whole-transistor loop run to four settling time constants, against the loop bench's spur.
- `doc/flow.rst`: the logic's OpenROAD flow, its constraints and figures.
- `doc/convergence.rst`: the step-control convergence study of the loop bench's runs (`make convergence CORNER=tt`) and the control each run kind should adopt.
- `doc/ci_cost.rst`: what each lever on CI's cost was measured to give, and which were taken.
- `doc/spur_drift.rst`: the spur against the drift at two trim codes, the drift budget and the lock-point check.
- `doc/bringup.rst`: the loop's bring-up from behavioural blocks to transistors.
- `doc/tuning_curves.png`: ring frequency against vctrl in every band at tt, slow and fast (osc bench and the model bench's block measurements).
- `doc/model_lock.png`: the model's lock from enable at N = 10 and N = 5, tt.
- `doc/phase_step.png`: the loop bench's lock and step runs on transistors at every corner, against the model's step response.
- `doc/phase_noise.png`: phase noise by source at tt, an estimate from the noise budget.
- `doc/slitx_ring_layout.png`: the ring's layout, drawn from its GDS by `layout/plot_layout.py`.
- `doc/failures/`: one note for each design failure met so far, with its cause and fix.
- `doc/attempts/`: the recorded attempts at each row still missed.
