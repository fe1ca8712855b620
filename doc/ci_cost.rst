CI cost of the benches
======================

CI runs every bench of ``signoff/slitx.toml`` at the three corners on the stock ngspice, and the
hosts it lands on differ by up to 2.4 times in speed. This page records what each lever on that
cost was measured to give, and which were taken. The cost of each bench in the last clean-clone CI
is in the README, under the results.

Each lever was judged by the figures it moves, against the tolerances of the step-control
convergence study (``doc/convergence.rst``): c(θ) at 1000 MHz within k × 1 ps (0.14 to 0.22 ps on
the extracted ring), settled θ and skew within 1 ps, settled vctrl within 17 to 20 µV, lock_ps
within 0.3 ps, the offset within 1 ps and the spur within 0.5 dB. A figure that would move further
was kept as it was.

Pump fault on the pump's bench
------------------------------

The planted pump fault (the pump's reference diode at 2 units in place of 4) used to be caught on
the model bench's bandwidth row, so the faults phase ran the whole model bench at three corners,
about 90 CPU minutes, for one fault. The fault is now caught by the row ``pump_current`` of
``signoff/slitx.toml``, the project's own, which holds the pump bench's up current at icp = 10
within 10 to 20 µA. The pump bench (``bench/pump.sp``) reads the up and down currents of the cp
bench's first pump from two operating points and takes about two seconds for the three corners. It
reads 14.96, 12.12 and 18.66 µA at tt, slow and fast, as the cp bench does, and 28.7, 23.3 and
36.0 µA on a copy with the fault's patch (``signoff sim`` of the pump bench, schematic). Under the
fault the model bench still misses bandwidth_n5 (13.2 MHz at fast), and the model bench keeps its
own run in the spec phase.

A first version put the row on the cp bench itself. signoff runs a deck bench in CI only where a
row reads it, and it started the cp bench after every command bench and duty sample, so its
3.4 CPU minutes a corner ran alone at the end of the spec phase and added 3.8 minutes of wall time
to it (clean-clone CI of that version).

c(θ) kick runs
--------------

The model bench measures two c(θ) rows, at 500 and 1000 MHz, with one kick run for each point of
the row. At tt these runs took 13.2 of the bench's 24.8 CPU minutes (``signoff sim`` of the model
bench on the landed tree). The first four levers below were weighed on those runs, and the last
two were run on the clean-clone CI's decks of fb15424.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Lever
     - What it moved
     - Taken
   * - 500 MHz row from 9 of its 21 points (-700, -440, -230, -100, -40, 20, 80, 160 and 500 ps)
     - Nothing that the model prints beyond 1 µV of preset vctrl and 0.001 ps of drift at
       every corner. The row serves only the model's lock from enable at N = 5, and the lock times
       (14.52, 14.52, 13.98 µs) and the settled state at N = 10 came out the same.
     - Yes. A loop bench at N = 5 still measures the row whole.
   * - 1000 MHz row with every second point of the lock region (40 ps apart)
     - c(θ) by up to 0.54 ps at -80 ps, against 0.14 to 0.22 ps (linear interpolation, as the
       model does); 0.13 ps with a monotone cubic, still near the tolerance
     - No
   * - 1000 MHz row without -340, -230, -155 and 320 ps
     - No model figure at any corner, but c(θ) by 3.7 ps at -230 ps and 15 ps at 320 ps, near
       the edges of the ring's period; the model would carry those errors wherever a start
       reaches them
     - No
   * - Three edges read after each kick in place of five (shorter runs, about a fifth less)
     - c(θ) by -0.07 ps at -20 ps and -0.15 ps at -100 ps at tt, because the kicked ring still
       moves over the later edges
     - No
   * - Replica and kick runs of each row restarted 50 ps before the row's first reference edge,
       from every node voltage of the free-running run at that moment
     - c(θ) by at most 0.084 ps (1000 MHz row at -340 ps, tt) and by 0.026 ps elsewhere, against
       k × 1 ps of 0.11 to 0.22 ps; model_drift_ps by -0.010 to -0.024 ps
     - Yes
   * - 500 MHz row (its free-running, replica and kick runs) at a 5 ps step in place of 2.5 ps
     - c(θ) by +0.173 ps at -440 ps and +0.166 ps at -230 ps at tt, against the row's own
       k × 1 ps of 0.146 ps
     - No

With the sparse 500 MHz row the model bench at tt took 19.0 CPU minutes against 22.7 for the landed
tree, both run side by side on one host (``signoff sim`` of the model bench at tt, extracted ring),
and printed the same figures to six digits but for preset_vctrl_v (1 µV) and model_drift_ps
(0.001 ps). The model bench runs 32 kick and replica runs in place of 44.

Every kick and replica run repeats the row's free-running run up to its reference edge, which comes
3.3 to 3.9 ns into a run of about 12 ns at 1000 MHz and 20 ns at 500 MHz. A copy of the free-running
run now stops 50 ps before the row's first reference edge and writes every node voltage there
(1115 nodes at tt, the body nodes of the kit's transistors included), and each replica and kick run
of the row starts from them through its ``.ic`` card. The restart moves the ring's phase by 0.03 to
0.11 ps, the same in every run of the row to within 2 fs, so the replica run removes it when it is
subtracted. What is left is a pulse that meets the ring that much away from its free-running
timing, which shows where c(θ) is steepest. A restart with ``uic``, which skips the operating point
of the ``.ic`` card, put the ring's edges 9 to 360 ps off, so it is not used.

The restart was run on the decks of the clean-clone CI of fb15424 (extracted ring), and the model
on that CI's parameter sets with the two rows replaced. The table gives the largest change of each
row and the time steps of the replica and kick runs, the copies that stop at the restart included.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1000 MHz row (ps)
     - 500 MHz row (ps)
     - k × 1 ps, 1000 / 500 MHz
     - Time steps
   * - tt
     - +0.084 at -340 ps
     - +0.011 at -700 ps
     - 0.219 / 0.146
     - 147 359 against 189 605
   * - slow
     - +0.023 at -340 ps
     - +0.010 at -700 ps
     - 0.143 / 0.113
     - 149 104 against 189 481
   * - fast
     - +0.026 at -340 ps
     - +0.004 at -700 ps
     - 0.214 / 0.151
     - 145 954 against 189 622

Every lock time, bandwidth, peaking and preset band and trim of the model came out the same at
each corner. Of the other printed figures, inj_k moved by 0.00003 at most, inj_range_ps by 0.015 ps,
model_drift_ps by -0.024, -0.010 and -0.010 ps at tt, slow and fast, align_theta_ps by 0.001 ps and
preset_vctrl_v by 1 µV.

Run side by side with the unchanged tree on one host (``SLITX_WORKERS=1 signoff sim`` of the model
bench at tt, extracted ring), the bench took 21.5 CPU minutes against 22.9, and its replica and
kick runs 8.9 against 10.5. Each run keeps its fixed cost for the deck and the operating point, so
the CPU fell by less than the time steps. Every row of the bench came out the same but jitter,
3.0274 against 3.0266 ps, and jitter_gain, 2.1443 against 2.1467 dB.
Run alone at slow and fast with the change (``SLITX_WORKERS=2 signoff sim``), the bench met every
lock, bandwidth and peaking row, and printed the figures that the model had given on the CI's
parameter sets with the rows replaced. Its cpu_min of 15.0 and 15.8 came on a less loaded host with
no unchanged bench beside it, so they do not measure the change.

The 500 MHz row at a 5 ps step halves that row's time steps (46 055 against 91 897 at tt) and left
every model figure but model_drift_ps (+0.0002 ps) unchanged, but it moves the row by more than its
own k × 1 ps, so it was not taken.

Lock run length
---------------

The lock run has 35 reference cycles and reads its last 20. Its offsets swing by up to 14 ps over
the first ten cycles, while the pump's start settles, and then walk by about 0.04 ps a cycle to the
end of the run (lock run of the loop bench at tt, landed tree). Read from the same run, a shorter
lock run would give:

.. list-table::
   :header-rows: 1

   * - Cycles
     - lock_ps
     - offset_walk_ps
     - offset_ps
   * - 35 (as run)
     - 0.831
     - -0.825
     - -3.697
   * - 32
     - 0.912
     - -0.885
     - -3.559
   * - 30
     - 1.061
     - -0.976
     - -3.454
   * - 25
     - 3.085
     - -2.193
     - -2.961

At 32 cycles every figure stays within its tolerance, but the run is only 8 % shorter and the walk
moves toward the 1 ps that the handoff allows, so the lock run keeps its 35 cycles.

Serial chain of the loop bench
------------------------------

The loop bench's wall time is set by one chain of runs, each waiting for the one before it: the
block measurements, the model's settled state, the converter start, the long free-running start
and the injection-locked start beside it, the settling run, and the lock run (the step run runs
beside it). The quiet start runs while the settling run finishes. The README gives what each part
cost in the last clean-clone CI: 26 to 28 minutes in all at each corner, of which the lock run takes
10.4 to 11.6 and the settling run 5.0 to 6.4.

Two ways to shorten it were weighed and not taken. The settling run could take the divider delay of
the block measurements (406.6 ps at tt) in place of the long free-running start's (406.3 ps), so that
the long start runs beside the settling run; that takes about a minute off the chain, and moves θ
and the skew by the difference, which was not measured at slow and fast. The lock run's 35 cycles
are above. Even with both, the chain alone would take more than 60 minutes on a host 2.64 times
slower than the one where CI runs, so the lock and settling runs, which the proof fixes, set a
floor under CI's wall time there.

Duty samples
------------

Each duty sample makes a free run, which reads the sample's ring at the corner's nominal vctrl, and a
locked run. The ring regulator's pass gate and compensation node now start at the voltages where
they settle at each corner's lock point (1.30, 1.21 and 1.35 V at tt, slow and fast), so the free
run is read over the cycles after 26 ns in place of 70 ns. Run side by side with the landed tree
on one host, the 48 samples took 54.6 CPU minutes against 63.1, and every worst duty stayed within
0.08 points (slow sample 1: 52.735 to 52.813 %) with every lock check met. Fewer lock cycles failed
the lock check at slow (9 cycles: 5.01 ps), and a 20 ps step in the free run moved its reading by
0.5 MHz, so neither was taken. The locked run is about 82 % of a sample's time points.

Flow bench
----------

The ``flow`` bench places, routes and times slitx_ctrl in about 8 CPU minutes on two threads. In
the clean-clone CI of fef5cbe signoff started it, with the logic and reset benches, after the last
duty sample, 39.9 minutes into the spec phase, so its 5.1 minutes of wall time closed the phase at
45.0 minutes, while the model benches ended at 40.6. The spec phase is bound by CPU (306 CPU minutes
on eight cores, one of them held by a long loop run in that CI), so starting the flow earlier would
move its cost into the duty samples' time rather than remove it. No other order was run.

Ripple bench
------------

The ripple bench's search runs are sized for a ring at half the tt band curve, its vctrl search
starts from the band read, its band reads settle for 20 ns and its ripple run starts 0.1 us before
its window. It printed 4.57 CPU minutes at slow in the clean-clone CI of fef5cbe, against 6.34 in
that of 76e310c, with fdev_pct 0.0072 % against 0.0068 % (``doc/attempts/ripple_bench_cpu.md``).

Clean-clone CI of 60bbe0b
-------------------------

The clean-clone CI of 60bbe0b took 52 minutes, against 48 for fef5cbe: 48.0 minutes for the spec
phase and 3.4 for its faults. A long loop run held one core for the first 20 minutes. The benches
printed about 364 CPU minutes, against 323. The loop benches rose from 44.7 / 44.1 / 49.1 to
50.9 / 50.1 / 54.7 CPU minutes at tt / slow / fast, and their lock runs from 12.6 to 14.5 minutes of
wall time at tt. The same tree's loop bench printed 45.9 CPU minutes at fast in a ``signoff sim``
run beside fewer processes, so most of the rise is the host's load rather than the replica supply's
added devices. That was not measured side by side. The osc bench fell to 3.03 / 3.49 / 4.25 CPU
minutes with its band-7-first order and the converter preset (``doc/attempts/osc_bench_cpu.md``).
The model bench printed 26.9 / 23.5 / 24.8 CPU minutes with the restarted kick runs, whose saving
side by side at tt was 1.4 CPU minutes (``doc/attempts/model_bench_cpu.md``).

The clean-clone CI of 3133f88, the same circuits and benches with nothing beside it, took 42 minutes
(38.1 for the spec phase, 3.0 for the faults) and printed the same figures. Its loop benches took
42.5 / 41.9 / 45.8 CPU minutes, its model benches 21.1 / 18.4 / 19.4 and its tt lock run 607 s, so
most of the rise in the run of 60bbe0b came from the long run beside it.
