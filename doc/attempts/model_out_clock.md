# The model's output clock

The model's `out` must run at exactly N times the reference in lock, with a bounded phase, so that a top-level simulation that counts or retimes `out` sees no slip, and it must be low after a disable. It used to toggle every half period of the free-running ring's frequency, which sat 0.21 / 0.12 % below N times the reference at N = 5 / 10 (`out_clock` of `model/run.py`, typed tt set), because the injection's per-cycle corrections moved the ring's phase and not that clock. A top-level run saw it slip one cycle in 500 to 800. The tests took it as correct within 0.5 % of N times the reference.

## Attempt 1: out from the corrected ring phase (met)

Every fall of p1 in the model, the same falls that clock the divider and that carry the injection's corrections, now schedules a rise of `out` after the measured path `paths.p1fall_to_out_ps` and a fall half the ring period later. The edge events are gated when they fire, so a disable also stops edges already scheduled. While `out` runs, the model wakes half the output path after each ring fall, so that every rise is placed at its exact time.

The path is read in the converter run of the block measurements, beside the path to divclk: out's rise at half vdd after divclk's rise, added to the path from p1's fall to divclk. A first version paired out's rise with p1's fall and required it within half a ring period, to catch an inverted output. At slow the path is longer than half the ring period, so the model bench failed there ("a delay of 603.6 ps is not below 500.0 ps", 8.6 CPU minutes); out is now paired with divclk, which it must follow within half a period. Read on the saved tt converter run, both versions give 421.5 ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| p1 fall to divclk rise (ps) | 297.8 | 365.0 | 236.9 |
| p1 fall to out rise (ps) | 421.5 | 528.4 | 331.8 |

(model bench block measurements at each corner, extracted ring, the other cells schematics)

`out_clock` on the typed parameter sets, whose output paths are now those figures (model):

| Corner | N | out (MHz) | rises in 64 cycles | wander (ps) | div from out (ps) | changes after disable |
|---|---|---|---|---|---|---|
| tt | 5 | 499.9853 | 320 | 18.8 | -13.4 | 1 |
| tt | 10 | 999.9822 | 640 | 11.4 | -13.4 | 1 |
| slow | 5 | 499.9873 | 320 | 16.3 | -7.1 | 0 |
| slow | 10 | 1000.0004 | 640 | 12.2 | -7.1 | 0 |
| fast | 5 | 499.9848 | 320 | 19.4 | -10.3 | 1 |
| fast | 10 | 999.9824 | 640 | 11.2 | -10.3 | 1 |

Every run gave exactly 64 N rises in 64 reference cycles, rises within 11 to 20 ps of an exact grid, which is the ring's drift within one reference cycle, and div rising the difference of the two paths from the rise of out that the same fall starts (before it, since out's path is the longer), equal at every edge. After the disable, `out` fell at most once and stayed low. A first version of the testbench read div from out's last rise before it, which at tt and N = 5 gave 1969.8 ps against the expected 1986.6 ps, because that rise belongs to the ring cycle before the pulse's correction; the testbench now reads the nearer rise.

`check_out` now requires the frequency within 0.5 % of N times the reference, exactly 64 N rises with none more than 5 % of the output period from the grid, div against the nearer rise of out within 2 ps of the paths' difference (modulo the period), and at most one change and a low level after en_buf falls. Four planted copies of the model (tests/cases) each fail it with their own message, on the typed tt set at N = 10 (model):

| Planted bug | What out_clock read | Message |
|---|---|---|
| out at twice the rate | 2000.000 MHz, 1280 rises | out runs at |
| one rise dropped in 500 | 638 rises, wandering 2011.4 ps | slipped |
| out rising on p1's rise | 640 rises, div 475.1 to 475.2 ps from the nearer rise of out against -13.4 ps | wrong edge |
| out ignoring en_buf | 31 changes after the disable | off state |

The old free-running clock would fail the slip check by arithmetic: 0.12 % below 1 GHz over 64 reference cycles moves the last rise by about 770 ps from the grid.

The model bench does not read `out`, and its figures did not move with this change (the runs are shared with the other two model rows, see `model_preset_source.md`).

Best figure: exactly N rises a reference cycle in lock at N = 5 and 10 at every corner, rises within 20 ps of an exact grid (typed sets, model). Met.

Attempts recorded: 1 of 3 (met by attempt 1).
