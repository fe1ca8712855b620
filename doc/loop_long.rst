Whole-transistor loop run
=========================

The long loop run closes the loop on the whole transistor macro (``spice/slitx_core.spice``) at
N = 10, with injection on, and runs it from its presets for four settling time constants of the
drift (6.6 us). It is the form of the closed-loop check that the specification asks for first. At one corner
it takes more than two hours of one core, so CI uses the two-run form of the ``loop`` bench in its
place (the settling run with a behavioural oscillator and divider, then a short run on transistors
started in lock). The long run shows whether the two-run form's spur is the one the whole loop
settles to.

Running it
----------

Build the netlists and the ring's GDS, then run one corner, the slow corner unless you name
another::

    make loop-long
    make loop-long CORNER=tt

The target runs ``bench/loop.py`` as the bench ``loop_long`` of ``bench/loop_long.toml``, which
includes the project's configuration, so the run takes the corner's models, netlists and the
extracted ring from ``signoff`` exactly as CI does. The configuration lies outside ``signoff/``, so
CI never runs it. Two rows of its own judge the run:

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Row
     - Limit
     - Figure
   * - long_run_length
     - at least 4
     - ``run_taus``, the run's length after the pump starts in time constants of the drift's
       settling, fitted to the run's 0.4 us windows
   * - long_spur_agreement
     - within 1 dB
     - ``spur_gap_db``, the run's spur less the loop bench's spur at the same corner in CI

The Makefile holds, for each corner, the band and trim code that the model chose and the loop
bench's spur in the clean-clone CI of fb15424 (``CI_CODES_*`` and ``CI_SPUR_*``), and passes them
to the script. The run takes those codes, so it settles at the lock point where CI read its spur.
Bring both to the newest clean-clone CI when the loop changes.

How it runs
-----------

The script finds the vctrl that gives 1.0 GHz in the CI's band, first in the oscillator bench's deck
and then in the whole core, and makes one 200 ns alignment run with the pump held and injection on
at the CI's trim code, which gives the reset release that makes the divider retime the right ring
edge. It then runs the macro for 6.6 us from those presets, C1 at vctrl and R1 carrying no current,
enables the pump at 120 ns and steps the reference by 100 ps at 300 ns. The run uses the lock run's
step control (trap, truncation tolerance 1, 5 ps limit) and keeps only its probes in memory, because
every node of the macro over several microseconds would not fit in memory.

The drift is read in 0.4 us windows from the step to the end, and the spur by FFT over the last 100
reference periods, raised to the final drift extrapolated from the last three windows if the drift
is still growing, as the loop bench does. The time constant is a least-squares fit of an
exponential to every window's drift.

Result at the slow corner
-------------------------

``make loop-long CORNER=slow`` ran for 6.6 us on the tree of commit 30b5de7, whose circuits are those
of the clean-clone CI of fb15424, with the extracted ring, and took 165 CPU minutes on the stock
ngspice. It took band 0 and trim code 3 from that CI, found vctrl 1.0190 V for 1.0 GHz, and held
lock from the step on. The drift rose towards its final value in every window:

.. list-table::
   :header-rows: 1

   * - Window from
     - 0.6 us
     - 1.4 us
     - 2.2 us
     - 3.0 us
     - 3.8 us
     - 4.6 us
     - 5.4 us
     - 6.2 us
   * - Drift a cycle
     - 5.55 ps
     - 7.12 ps
     - 8.09 ps
     - 8.58 ps
     - 8.98 ps
     - 9.13 ps
     - 9.23 ps
     - 9.29 ps

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Long run
     - Loop bench, CI of fb15424
   * - Run length after the pump starts (run_taus)
     - 4.27 of the fitted 1.52 us
     -
   * - Spur at 1.0 GHz (spur_dbc)
     - -40.43 dBc
     - -40.73 dBc
   * - Drift a cycle, last window / fitted final value
     - 9.29 / 9.39 ps
     - 9.18 ps (lock run)
   * - Lock over the last 20 cycles (lock_ps)
     - 0.07 ps
     - 0.23 ps
   * - Power (power_mw)
     - 5.77 mW
     - 5.77 mW

The run covered 4.27 time constants and its spur lies 0.30 dB above the loop bench's, inside the
1 dB that the comparison allows (long_run_length and long_spur_agreement both met), so the two-run
form reads the spur that the whole loop settles to at slow. The spur printed is the measured one
(-40.52 dBc) raised to the fitted final drift. The tt and fast corners have not been run in this
form, and the run has not been made on the tree with the replica supply's load and input RC.

An earlier run of 5.4 us on the tree of the clean-clone CI of 76e310c read -40.83 dBc against that
CI's -40.75 dBc, but covered only 3.4 time constants, because its script read the time constant from
its last three windows (0.61 us) rather than from a fit over every window (1.57 us).
