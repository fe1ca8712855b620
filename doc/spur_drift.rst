Spur against drift
==================

Once the pump is released after the trim, the loop settles with the ring detuned by a drift δ per
reference cycle, and the injection pulse takes that drift out again in every cycle. The reference
spur then has two parts: the sawtooth of the ring's phase, about 20 log10(f δ), and the ripple that
the replica path and the pump leave on vring and vctrl. The drift budget is set from a curve of the
spur against δ measured on the transistor loop at two trim codes, and the same curve shows whether
the spur holds at the model's lock points at N = 5 and N = 10.

Running it
----------

You run it by hand after a change to the injector, the replica path, the regulator or the pump, and
before you change the drift that the trim leaves. Build the netlists and run one corner::

    make spur-drift CORNER=fast
    make spur-drift CORNER=tt
    make spur-drift CORNER=slow

The target runs ``bench/spur_drift.py`` as the bench ``spur_drift`` of ``bench/spur_drift.toml``,
which includes the project's configuration, so the run takes the corner's models, resistors,
capacitors and schematic netlists from ``signoff`` exactly as CI does. The configuration lies outside
``signoff/``, so CI never runs it, and it has no rows of its own. Each corner writes its own folder,
``build/signoff/spur_drift/CORNER/``, so corners do not overwrite one another. With the faster
ngspice build of a working shell a corner took 2.5 to 4.1 minutes wall and 5.6 to 9.0 CPU minutes
over two runs at each corner, and with the stock ngspice build that CI runs the tt corner took 11.5
minutes wall and 25 CPU minutes and printed the same figures. The bench exits non-zero when any run fails.

What it runs
------------

The bench measures the blocks once at the corner, with the injection rows at 500 MHz and 1.0 GHz and
the pump at icp 5 and 10 (the parameter set of the ``model`` bench). The model then settles at
N = 10 and at N = 5 after its own band search and trim, which gives the base code and its state
(band, code, vctrl, C1, skew and drift).

Both neighbours of the base code are run in the model from the N = 10 lock, with only the code
changed, for 1500 reference cycles. The run must end settled (the mean correction of its last 100
cycles within 2 % of the 100 before). The neighbour whose θ lies later, toward the dead zone of
c(θ), is measured when its drift differs from the base code's by at least 2 ps and keeps at least
1 ps, because a smaller sawtooth is lost in the ripple part. Otherwise the earlier neighbour is
taken. At every corner the later neighbour qualified.

Each of the two codes then runs the loop bench's chain in its own process and run folder: the
free-running starts of the macro, the 2.0 us settling run (ring and divider behavioural, fitted to
the block measurements, every other block in transistors) and the transistor run of the whole macro
started from the settling run's final state. The two chains run side by side. Because the settling
run and the free-running start overlap in each chain, every ngspice run waits for one of three slot
files, which holds the bench to three simulators at once.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``base_*``, ``neighbour_*``
     - the base code and the neighbour; ``trim``, ``model_theta_ps`` and ``model_drift_ps`` come
       from the model, ``theta_ps``, ``settle_drift_ps`` and ``settle_pct`` from the settling run,
       ``drift_ps`` (the mean correction over the last 20 cycles), ``spur_dbc`` and ``lock_ps``
       from the transistor run
   * - ``*_sawtooth_dbc``, ``*_excess_db``
     - 20 log10(f δ) of the transistor run's drift at 1.0 GHz, and how far the measured spur lies
       above it
   * - ``drift_budget_ps``
     - the largest drift whose spur stays at -37 dBc (the specification's -35 dBc less 2 dB of
       margin), with the spur taken as the sawtooth plus the larger of the two excesses
   * - ``line_gain``, ``line_floor``, ``line_budget_ps``
     - a straight line through both points of the spur's amplitude against f δ (gain 1 and no
       floor is the pure sawtooth), and the drift at which the line reaches -37 dBc
   * - ``n5_*``, ``n10_*``
     - the lock point at N = 5 and 10: the pump's charge offset at that icp, the model's code and
       drift, the steepest slope k of c(θ) at that ring frequency, the largest trim step, the drift
       with one trim step more (drift plus k times the step) and the spur of the line at both
       drifts

The budget holds the worse excess at every drift, so it is conservative above the two points,
where the ripple part weighs less. The line reproduces both measured points and is used for the
lock-point estimates.

Results
-------

These figures come from ``make spur-drift`` at each corner, on the schematic netlists, with the
faster ngspice build. Two runs at each corner printed the same figures. The base code's chain is
the loop bench's own, run with the model bench's parameter set, and its spur lies within 0.2 dB of
the loop bench's figures in CI.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt base
     - tt next
     - slow base
     - slow next
     - fast base
     - fast next
   * - trim code
     - 1
     - 2
     - 2
     - 3
     - 1
     - 2
   * - θ, model (ps)
     - -14.0
     - 20.8
     - -24.6
     - 9.7
     - 12.2
     - 32.2
   * - drift, model (ps)
     - 12.81
     - 5.95
     - 13.29
     - 6.55
     - 9.26
     - 5.56
   * - θ, settling run (ps)
     - 7.1
     - 31.5
     - 5.4
     - 30.5
     - 3.6
     - 28.5
   * - drift, settling run (ps)
     - 4.51
     - 2.64
     - 3.72
     - 1.58
     - 7.47
     - 3.92
   * - settle_pct, settling run
     - 11.2 %
     - 1.3 %
     - 0.10 %
     - 0.06 %
     - 4.7 %
     - 2.3 %
   * - drift, transistor run (ps)
     - 7.72
     - 4.72
     - 7.48
     - 4.07
     - 8.62
     - 4.81
   * - spur_dbc, transistor run
     - -40.89
     - -44.37
     - -42.21
     - -46.99
     - -36.67
     - -39.82
   * - lock_ps, transistor run
     - 0.98
     - 0.55
     - 2.33
     - 3.57
     - 1.39
     - 2.70
   * - excess over the sawtooth (dB)
     - 1.36
     - 2.15
     - 0.31
     - 0.83
     - 4.62
     - 6.55

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Curve
     - tt
     - slow
     - fast
   * - drift_budget_ps
     - 11.0 ps
     - 12.8 ps
     - 6.65 ps
   * - line_gain
     - 0.99
     - 0.96
     - 1.17
   * - line floor
     - -57.3 dBc
     - -64.8 dBc
     - -46.8 dBc
   * - line_budget_ps
     - 12.9 ps
     - 14.1 ps
     - 8.15 ps

The sawtooth alone explains the spur at tt and slow within 2.2 dB, with a gain close to 1. At fast
the spur lies 4.6 to 6.5 dB above the sawtooth, and the line's floor of -46.8 dBc is the ripple
part. The fast corner therefore sets the drift budget: **6.65 ps per reference cycle at 1.0 GHz**.
The transistor run at the fast corner's base code drifts by 8.62 ps, so it meets the
specification's -35 dBc by 1.7 dB, inside the 2 dB margin. Note that the settling runs at tt and
fast had not reached 2 % of their final drift after 2.0 us (``loop_settle``), so their drift is
still moving.

Lock points at N = 5 and N = 10
-------------------------------

The trim is made at the programmed N's pump current and R1, so the pump's charge offset at icp 5
enters the trim and is absorbed by it. What remains at the lock point is the drift that the model
settles at, and up to one trim step of error where the search keeps the first code past the onset.
One step moves the correction by at most k times the step. At 500 MHz the sawtooth is 6 dB lower
for the same drift. The line's floor is held at its 1.0 GHz size at N = 5, which is conservative
because the ring's gain there is about half.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Lock point
     - tt N = 5
     - tt N = 10
     - slow N = 5
     - slow N = 10
     - fast N = 5
     - fast N = 10
   * - pump offset (ps)
     - -21.7
     - +3.8
     - -41.0
     - +0.25
     - -13.0
     - +2.5
   * - code, model
     - 5
     - 1
     - 6
     - 2
     - 3
     - 1
   * - drift, model (ps)
     - 10.52
     - 12.81
     - 12.24
     - 13.29
     - 14.46
     - 9.26
   * - k of c(θ)
     - 0.175
     - 0.251
     - 0.142
     - 0.271
     - 0.186
     - 0.286
   * - largest trim step (ps)
     - 24.1
     - 24.1
     - 25.1
     - 25.1
     - 25.4
     - 25.4
   * - drift with one step (ps)
     - 14.74
     - 18.86
     - 15.80
     - 20.09
     - 19.20
     - 16.53
   * - spur at the model's drift (dBc)
     - -43.6
     - -37.0
     - -43.8
     - -37.5
     - -37.7
     - -36.2
   * - spur with one step (dBc)
     - -41.2
     - -33.9
     - -41.8
     - -34.0
     - -36.0
     - -32.4

The pump offsets, codes, drifts, k and trim steps come from the block measurements and the model.
The spur figures are estimates, the model's drift taken through the line of the two transistor runs;
only the two points of each corner are measured spurs.

At the model's lock points the spur holds at N = 5 and N = 10 at every corner, with the 2 dB margin
except at fast N = 10 (-36.2 dBc). With one trim step more drift it still holds at N = 5 at every
corner (-36.0 dBc at fast, inside the margin), so the pump's offset at icp 5 does not break the
spur once the trim has absorbed it. At N = 10 one trim step puts the estimate at -33.9, -34.0 and
-32.4 dBc, over the limit at every corner. The model's own lock points one code earlier drift by
20.4, 20.7 and 19.8 ps at tt, slow and fast, more than the k-times-step bound. The model's drift
at the N = 10 lock point is also 5 to 6 ps larger than the transistor run's at tt and slow, so
these estimates lean high.

What is not run
---------------

The bench does not run the transistor loop at N = 5, so the N = 5 figures rest on the 1.0 GHz curve.
It runs no mismatch sample, so the arbiter's offset under mismatch, which moves the trim's onset,
is covered only through the one-step bound. The corner crossings are not run.
