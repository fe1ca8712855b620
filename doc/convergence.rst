Step-control convergence of the loop bench
==========================================

Every figure of the ``loop`` bench is an edge timing. The band frequencies fit the settling run's
behavioural ring, c(θ) and the path delays place the injection pulse against the ring, the settling
run sets the state that the transistor run starts from, and the transistor run gives lock_ps, the
offset and the spur. Each comes from an ngspice transient whose truncation-error control decides
where the edges land. The convergence study runs each of these at the loop bench's own control and
at finer ones, at one corner, and shows how far each figure moves when the step is halved. It runs
outside CI, and it changes nothing that CI runs.

Running it
----------

Build the netlists and run one corner::

    make convergence CORNER=tt

The target runs ``bench/convergence.py`` as the bench ``convergence`` of
``bench/convergence.toml``, which includes the project's configuration, so every deck takes the
corner's model header (with the res and cap of the slow and fast corners) and the schematic netlists
from ``signoff``, as the loop bench does in CI. Each corner writes to
``build/signoff/convergence/<corner>/``, and the study's own results sit under
``spec/convergence/<corner>/convergence/`` there: one folder for each worker with its
``worker.log`` and ``result.json``, and ``summary.json`` with every table below. In folder and
control names, ``bench`` is the loop bench's own control.

You can run the three corners side by side. Every process of the study holds one of five lock files
in ``build/convergence_slots`` while ngspice runs, so the corners together never run more than five
simulations at once. With the fast ngspice of a working shell, one corner takes 30 to 34 CPU minutes
and 16 to 18 minutes of wall time with all three running, and 8 minutes alone. ``python3
bench/convergence.py report FOLDER`` rebuilds ``summary.json`` from the workers' results in
``FOLDER`` without running anything.

What it runs
------------

The study starts four block measurements at once, each the loop bench's own (N = 10 alone, through
``bench/blocks.py``) under one control. Every transient of a block measurement then takes that
control, the pump and lead runs included, but only the band, c(θ) and path figures are compared.
The settling and transistor runs follow in workers of their own.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run kind
     - Start
     - Controls, from the loop bench's own
   * - band, c(θ), paths
     - the block measurement of the loop bench
     - as written (default truncation tolerance 7, limit period/48 for bands, 20 ps for c(θ) and
       paths); trtol 1 with the step and limit at 5, 2.5 and 1.25 ps
   * - settling run
     - model state, parameter set and divider delays from the 2.5 ps block measurement
     - trtol 1 with limits of 1 ns (the bench's), 0.5 ns and 0.25 ns
   * - transistor run
     - the loop bench's own chain from the block measurement at its own control (settling run,
       free-running start, rescale), so the start is exactly CI's
     - as written (trtol 7, 20 ps); trtol 1 with 5 ps and 2.5 ps

The controls are applied by the study itself. The block measurements run in worker processes whose
``simrun.run`` rewrites the one ``tran`` line and the ``trtol`` option of each deck, and the
settling and transistor runs take the step limit, options and run folder as optional arguments of
``pll.settle_run``, ``pll.transistor_run`` and ``core.run_core``. Their defaults are the bench's
values, and ``tests/test_convergence.py`` checks that a deck written with no control given keeps its
analysis and options lines.

A slow-corner band run at 5 ps (band 0, 0.95 V) stopped with "timestep too small" at its stop time,
and again with the stop 20, 40 and 60 ps later. It ran through with the stop on a whole number of
steps, so a controlled run that fails that way within one step of its stop runs again with the stop
rounded up to a whole number of steps. The worker log names every such run.

Tolerances
----------

A control is confirmed when halving it moves every figure of its kind by no more than these
tolerances.

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Figure
     - Tolerance
     - Reason
   * - lock_ps of the transistor run
     - 0.3 ps
     -
   * - offset_ps, mean over the lock window
     - 1 ps
     -
   * - spur_dbc
     - 0.5 dB
     -
   * - band frequency
     - 0.005 %
     - a ring fitted a fraction e off moves the offset by about 2eT
   * - c(θ) at 1000 MHz
     - k × 1 ps (0.25 to 0.28 ps)
     - in lock c(θ) equals the drift, so an error δc moves θ by δc / k, and θ moves the offset one
       for one; k is the steepest slope of the advancing side at the finest control
   * - each path delay, and ref_to_pulse − ref_to_refd + p1fall_to_div at the worst code
     - 1 ps
     - the sum enters θ, and so the offset, one for one
   * - settled θ and skew
     - 1 ps
     - the skew is the offset the transistor run starts from
   * - settled drift
     - k × 1 ps
     - as c(θ), which it equals in lock
   * - settled vctrl
     - 0.005 % of 1 GHz over the lock band's gain (17 to 20 µV)
     - as the band frequency

The band tolerance is judged at the two points of the lock band that bracket the lock point, between
which the settling run's ring interpolates, and it is also shown over every measured point of every
band.

Results
-------

All figures below come from the runs of ``make convergence`` at tt, slow and fast on the schematic
netlists, with the fast ngspice. The slow figures come from a second run of the slow corner, after
the stop-time retry was added, and the tt and fast runs did not need that retry.

Band runs
~~~~~~~~~

Band 1 at 0.95 V reads 985.96, 986.69, 986.72 and 986.73 MHz at tt under the four controls (slow
749.61, 750.17, 750.19 and 750.19 MHz, fast 1368.41, 1369.47, 1369.57 and 1369.60 MHz). The table
gives the largest change in percent, with the point where it lies.

.. list-table::
   :header-rows: 1
   :widths: 10 18 24 24 24

   * - Corner
     - Points
     - Bench to 5 ps
     - 5 to 2.5 ps
     - 2.5 to 1.25 ps
   * - tt
     - lock band 1, 0.95 and 1.05 V
     - +0.0951 (1.05 V)
     - +0.0068 (1.05 V)
     - +0.0018 (1.05 V)
   * - slow
     - lock band 0, 0.85 and 0.95 V
     - +0.0742 (0.85 V)
     - +0.0036 (0.95 V)
     - −0.0010 (0.85 V)
   * - fast
     - lock band 3, 0.95 and 1.05 V
     - +0.1120 (1.05 V)
     - +0.0055 (1.05 V)
     - +0.0014 (1.05 V)
   * - tt
     - every point
     - +0.1296 (band 7, 0.85 V)
     - +0.0209 (band 1, 1.3 V)
     - +0.0054 (band 1, 1.3 V)
   * - slow
     - every point
     - +0.1183 (band 7, 1.3 V)
     - +0.0139 (band 0, 1.3 V)
     - +0.0063 (band 0, 1.3 V)
   * - fast
     - every point
     - +0.1438 (band 1, 0.85 V)
     - +0.0242 (band 0, 1.05 V)
     - +0.0062 (band 0, 1.05 V)

The change from one control to the next grows with the ring's frequency. The points that miss
0.005 % at 2.5 ps lie at 2.0 to 2.4 GHz (band 1 at 1.3 V at tt, band 0 at slow and fast), and at
5 ps the lock band's 1.05 V point misses at tt (1274 MHz) and fast (1122 MHz).

Note that the band run's ring has not settled when it is read. In a scratch run of the tt deck of
band 1 at 0.95 V, the frequency over 8 cycles falls from 986.42 MHz at 2.6 ns to 985.66 MHz at
16.8 ns, about 0.005 % a nanosecond, and the bench prints a period change of 0.04 % over its
16-cycle window at every control. A reading placed a few nanoseconds later gives 985.80 MHz, the
figure that the design review quotes for this point, while the steps between controls agree with
the review's within 0.01 MHz. The band figure is therefore a reading of a ring still drifting, and moving its
window by 1 ns moves it by the whole band tolerance, which no step control removes. The runs above
were made before the band runs took the converter preset described below.

Band runs on a settled ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift came from the buffer's converter inputs, which start at their trip point with their
coupling capacitors charged to the ring nodes' start levels and settle through their feedback
resistors with a time constant of 30 to 45 ns. The band runs now start them from a preset that the
seed band's run gives, and the timing runs read from 20 ns, after the regulator has taken up the
band's own current. The band part of the study was run again for this change as scratch runs of
``blocks.band_run`` through the study's step control, at the lock bands' timing points and at band 0
at 1.3 V, with the corner headers and cells of the clean-clone CI of fb15424 (extracted ring, stock
ngspice). The drift is the change of the figure for each nanosecond that the window moves.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20 20 20

   * - Corner
     - Points
     - Drift before (% a ns)
     - Drift after (% a ns)
     - 2.5 to 1.25 ps after (%)
   * - tt
     - lock bands 0 and 3, 0.85 and 0.95 V
     - up to −0.0059
     - up to −0.0002
     - −0.0010 to +0.0010
   * - slow
     - lock bands 0 and 2, 0.95 and 1.05 V
     - up to −0.0031
     - up to −0.0002
     - +0.0003 to +0.0011
   * - fast
     - lock bands 2 and 6, 0.85 to 1.05 V
     - up to −0.0023
     - up to −0.0001
     - −0.0007 to +0.0015
   * - tt / slow / fast
     - band 0, 1.3 V (2.13 / 1.65 / 2.82 GHz)
     - −0.0048 / −0.0078 / −0.0019
     - −0.0002 / −0.0009 / −0.0000
     - +0.0054 / +0.0034 / +0.0095

The lock bands' points now hold the band tolerance on halving with the drift gone from their window,
and they moved by −0.089 to −0.003 % from their old readings, toward the values that 100 to 150 ns
runs settle at. At 2.13 and 2.82 GHz the change on halving is the same before and after (+0.0057 and +0.0054 %
at tt, +0.0106 and +0.0095 % at fast) with no drift left, so it is the step's own error there. Those points only choose a band
or give a window edge.

c(θ) runs
~~~~~~~~~

The table gives the largest change of the 1000 MHz row in ps. Every largest change lies on the
steep side where the pulse meets the ring's rising edge (θ = −440 ps, held flat to the end of the
axis).

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Corner
     - k
     - Bench to 5 ps
     - 5 to 2.5 ps
     - 2.5 to 1.25 ps
     - Tolerance
   * - tt
     - 0.245
     - +2.61
     - +0.201
     - +0.066
     - 0.245
   * - slow
     - 0.262
     - +2.37
     - +0.167
     - +0.056
     - 0.262
   * - fast
     - 0.276
     - +4.76
     - +0.442
     - +0.109
     - 0.276

Path runs
~~~~~~~~~

Changes in ps of each path delay (ref_to_pulse at its worst code) and of the sum that enters θ.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - Controls
     - ref_to_pulse
     - ref_to_refd
     - p1fall_to_div
     - sum in θ
   * - tt
     - bench to 5 ps
     - −6.05
     - −7.59
     - −3.50
     - −1.95
   * - tt
     - 5 to 2.5 ps
     - −0.36
     - −0.41
     - −0.16
     - −0.12
   * - tt
     - 2.5 to 1.25 ps
     - −0.10
     - −0.11
     - −0.04
     - −0.04
   * - slow
     - bench to 5 ps
     - −6.13
     - −2.62
     - +3.00
     - −0.51
   * - slow
     - 5 to 2.5 ps
     - −0.28
     - −0.09
     - −0.72
     - −0.90
   * - slow
     - 2.5 to 1.25 ps
     - −0.07
     - −0.03
     - −0.29
     - −0.34
   * - fast
     - bench to 5 ps
     - −8.82
     - −10.18
     - −4.33
     - −2.97
   * - fast
     - 5 to 2.5 ps
     - −0.55
     - −0.56
     - −0.20
     - −0.19
   * - fast
     - 2.5 to 1.25 ps
     - −0.13
     - −0.16
     - −0.05
     - −0.02

Settling run
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 12 14 16 12 14

   * - Corner
     - Limit
     - θ (ps)
     - skew (ps)
     - drift (ps)
     - vctrl (V)
     - settle (%)
     - wall (s)
   * - tt
     - 1 ns
     - 5.38
     - 5.66
     - 4.708
     - 0.954335
     - 8.38
     - 89
   * - tt
     - 0.5 ns
     - 7.49
     - 3.91
     - 4.396
     - 0.954349
     - 15.84
     - 76
   * - tt
     - 0.25 ns
     - 7.24
     - 4.04
     - 4.463
     - 0.954347
     - 12.13
     - 86
   * - slow
     - 1 ns
     - 5.37
     - 2.66
     - 3.931
     - 0.914489
     - 0.10
     - 87
   * - slow
     - 0.5 ns
     - 5.33
     - 2.68
     - 3.929
     - 0.914490
     - 0.15
     - 95
   * - slow
     - 0.25 ns
     - 4.70
     - 3.02
     - 3.648
     - 0.914522
     - 12.93
     - 95
   * - fast
     - 1 ns
     - 9.97
     - 9.42
     - 6.677
     - 1.001977
     - 1.52
     - 95
   * - fast
     - 0.5 ns
     - 9.13
     - 10.08
     - 6.577
     - 1.002015
     - 11.89
     - 99
   * - fast
     - 0.25 ns
     - 9.28
     - 9.94
     - 6.504
     - 1.002013
     - 0.04
     - 97

.. list-table:: Changes on halving, against the tolerances
   :header-rows: 1
   :widths: 10 20 14 14 14 14 14

   * - Corner
     - Limits
     - θ (ps)
     - skew (ps)
     - drift (ps)
     - vctrl (µV)
     - Within
   * - tt
     - 1 to 0.5 ns
     - +2.10
     - −1.75
     - −0.312
     - +14.9
     - no (θ, skew, drift)
   * - tt
     - 0.5 to 0.25 ns
     - −0.25
     - +0.13
     - +0.067
     - −2.2
     - yes
   * - slow
     - 1 to 0.5 ns
     - −0.03
     - +0.02
     - −0.003
     - +1.3
     - yes
   * - slow
     - 0.5 to 0.25 ns
     - −0.63
     - +0.34
     - −0.281
     - +31.9
     - no (drift, vctrl)
   * - fast
     - 1 to 0.5 ns
     - −0.84
     - +0.65
     - −0.099
     - +38.1
     - no (vctrl)
   * - fast
     - 0.5 to 0.25 ns
     - +0.15
     - −0.14
     - −0.073
     - −1.5
     - yes

The changes do not shrink as the limit falls: at slow the first halving moves the drift by 0.003 ps
and the second by 0.28 ps. The three limits also cost the same, because with trtol 1 the error
control sets the steps and the limit seldom binds. The settle figure itself swings from 0.04 % to
16 % between limits. These runs, on the 2.5 ps parameter set, have not settled (the bench's 2 %
rule), so small differences in the steps grow into different end states along the loop's slow
mode. The loop bench's own settling run, in the transistor worker on the bench's parameter set,
gives settle_pct 0.44, 0.15 and 4.74 % at tt, slow and fast, the figures of the last clean-clone CI.

Transistor run
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 14 14 12 14 10

   * - Corner
     - Control
     - lock (ps)
     - offset (ps)
     - spur (dBc)
     - drift (ps)
     - step error (%)
     - wall (s)
   * - tt
     - bench
     - 0.98
     - −14.36
     - −40.98
     - 7.67
     - 25.4
     - 46
   * - tt
     - 5 ps
     - 4.34
     - −27.53
     - −42.12
     - 5.64
     - 17.2
     - 131
   * - tt
     - 2.5 ps
     - 4.55
     - −28.25
     - −42.24
     - 5.49
     - 17.1
     - 233
   * - slow
     - bench
     - 2.38
     - −25.95
     - −42.24
     - 7.45
     - 21.1
     - 49
   * - slow
     - 5 ps
     - 4.51
     - −38.77
     - −44.48
     - 5.31
     - 21.9
     - 131
   * - slow
     - 2.5 ps
     - 4.64
     - −39.44
     - −44.57
     - 5.21
     - 21.9
     - 214
   * - fast
     - bench
     - 1.39
     - +3.76
     - −36.68
     - 8.62
     - 23.8
     - 63
   * - fast
     - 5 ps
     - 3.98
     - −8.72
     - −38.88
     - 5.95
     - 20.8
     - 121
   * - fast
     - 2.5 ps
     - 4.15
     - −9.49
     - −38.98
     - 5.73
     - 20.9
     - 254

From 5 to 2.5 ps lock_ps moves by +0.21, +0.13 and +0.17 ps, the offset by −0.72, −0.67 and
−0.77 ps and the spur by −0.12, −0.09 and −0.10 dB at tt, slow and fast, all within the tolerances.
From the bench's control to 5 ps lock_ps moves by 2.1 to 3.4 ps and the offset by 12.5 to 13.2 ps.
At the bench's control the runs repeat the last clean-clone CI (lock_ps 0.98, 2.38 and 1.39 ps,
step_error_pct 25.4, 21.1 and 23.8 %). At tt they repeat the design review's 0.98, 4.34 and 4.55 ps,
and at slow and fast they lie within 0.03 ps of its figures.

Cost
~~~~

Each figure is the sum of the runs' own wall times (``wall_s.txt``) with the fast ngspice, on a
machine that ran five of the study's simulations and up to three others at once. The ratios are
against the bench's control.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 19 19 22

   * - Run kind
     - Corner
     - Bench (s)
     - 5 ps
     - 2.5 ps
     - 1.25 ps
   * - band
     - tt / slow / fast
     - 23 / 28 / 36
     - 3.45 / 3.27 / 1.89
     - 5.56 / 5.77 / 3.57
     - 10.2 / 10.6 / 6.1
   * - c(θ)
     - tt / slow / fast
     - 29 / 29 / 33
     - 1.67 / 1.76 / 1.86
     - 2.75 / 3.54 / 2.80
     - 5.6 / 6.9 / 4.9
   * - paths
     - tt / slow / fast
     - 9 / 10 / 11
     - 2.72 / 2.69 / 2.35
     - 5.40 / 5.47 / 4.69
     - 10.8 / 10.1 / 8.4
   * - transistor
     - tt / slow / fast
     - 46 / 49 / 63
     - 2.85 / 2.69 / 1.94
     - 5.07 / 4.39 / 4.06
     -

The settling run costs 0.86 to 1.09 times its own at 0.5 and 0.25 ns. CI's time must still be taken
with the stock build.

Controls to adopt
-----------------

A run kind must use a control that is confirmed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 40

   * - Run kind
     - tt
     - slow
     - fast
     - Control to adopt
   * - band, lock band
     - 2.5 ps
     - 5 ps
     - 2.5 ps
     - trtol 1, 2.5 ps
   * - band, every point
     - none
     - none
     - none
     - none confirmed; points at 2.0 to 2.4 GHz still move 0.0054 to 0.0063 % from 2.5 to 1.25 ps
   * - c(θ)
     - 5 ps
     - 5 ps
     - 2.5 ps
     - trtol 1, 2.5 ps
   * - paths
     - 5 ps
     - 5 ps
     - 5 ps
     - trtol 1, 5 ps (the sum in θ moves 0.90 ps at slow, close to its 1 ps)
   * - settling run
     - 0.5 ns
     - 1 ns
     - 0.5 ns
     - none confirmed at every corner; the changes come from an unsettled loop, not from the limit
   * - transistor run
     - 5 ps
     - 5 ps
     - 5 ps
     - trtol 1, 5 ps

The band runs read a settled ring since the converter preset (Band runs on a settled ring), and
their lock band points hold 0.005 % at 2.5 ps at every corner. The points at 2.0 to 2.8 GHz still
move by up to 0.0095 % from 2.5 to 1.25 ps, which is the step's error at those frequencies.
The settling run needs to settle (the bench's 2 % rule) on the converged parameter set before its
control can be judged, and a tighter truncation tolerance, not a lower limit, is the control to try
then.

Controls of the loop and model benches
--------------------------------------

The benches now run on the controls that the study confirmed. The tables above were made before
that, when the bench's own control was the default truncation tolerance with a 20 ps limit, or a 48th
of the period for the bands (the column headed "bench to 5 ps"). In the study's code the bench's own control is now the one below,
so a new run of ``make convergence`` compares it with the finer ones.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Run
     - Control
     - Confirmed by
   * - c(θ) runs (kick, replica and free-running injection runs)
     - trtol 1, 2.5 ps
     - halving to 1.25 ps moves the 1000 MHz row by 0.056 to 0.109 ps and the 500 MHz row by 0.06
       to 0.09 ps, each within its k × 1 ps
   * - path runs (reference, converter, flop)
     - trtol 1, 5 ps
     - halving to 2.5 ps moves the sum in θ by 0.12 to 0.90 ps, within 1 ps
   * - band runs at the two points of the lock band around each row's lock point
     - trtol 1, 2.5 ps
     - halving to 1.25 ps moves them by 0.0018 % at most, within 0.005 %, on a settled ring read
       from 20 ns (Band runs on a settled ring)
   * - other band runs
     - a 48th of the period, default tolerance, read from 6 ns
     - not confirmed at 0.005 %; they only choose the band that a row locks on (see below)
   * - every whole-macro run (converter, divider, injection-locked and quiet starts, lock and
       step runs)
     - trtol 1, 5 ps
     - halving moves lock_ps by 0.13 to 0.21 ps, the offset by 0.67 to 0.77 ps and the spur by at
       most 0.12 dB (the study's transistor runs, made before the lock and step runs replaced
       the single transistor run)
   * - settling run
     - trtol 1, 1 ns
     - no control confirmed (``settle_run_timestep``)

The lock and step runs, the quiet start and the divider's long start have not been rerun at half
the step since they took their present form.

The model bench's 500 MHz c(θ) row (9 points) was run at 1.25 ps at every corner, in scratch runs
with each corner's state, header and cells of the clean-clone CI of fb15424 (extracted ring). It moved
by at most 0.06 / 0.09 / 0.09 ps at tt / slow / fast from that CI's row at 2.5 ps, against k × 1 ps
of 0.145 / 0.112 / 0.151 ps for that row, so trtol 1 with 2.5 ps holds for it too.

Band points that only choose a band
-----------------------------------

The band runs off the lock bands' timing points give the model's band search and the window edges.
Their tolerance is the one that keeps every band choice: the band nearest N × 100 MHz at vmid must
stay the nearest for N = 5 to 10. A choice between band b and band c (the next nearest) changes only
if both points move by more than (|f_c − N × 100| − |f_b − N × 100|) / (f_b + f_c) in opposite
senses. On the parameter sets of the clean-clone CI of fb15424 (model bench, extracted ring) the
least of these is:

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 44

   * - Corner
     - Least margin
     - Where
     - Next least
   * - tt
     - 0.31 %
     - N = 5, band 3 against 4
     - 1.73 % (N = 6, band 2 against 3)
   * - slow
     - 4.69 %
     - N = 5, band 1 against 2
     - 5.36 % (N = 6)
   * - fast
     - 1.08 %
     - N = 7, band 5 against 4
     - 1.78 % (N = 8)

The bench's control for these runs (a 48th of the period, default truncation tolerance) moves a band
figure by 0.07 to 0.14 % from its value at 5 ps and by at most 0.03 % more down to 1.25 ps (tables
above, schematic), and since the converter preset their reading no longer drifts. That is under half
of the least margin at tt and under a seventh elsewhere, so the control holds every band choice.
At tt the closest choice sets band 3, a lock band whose points at 0.85 and 0.95 V are read again at
the timing control, so only band 4's point carries the coarser control there. The margin is a
property of the design's band spacing and must be read again when the ring or its bank changes.
