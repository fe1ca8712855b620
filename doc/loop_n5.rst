The loop bench at N = 5
=======================

CI runs the loop bench at N = 10, the top of the divide range. The same bench at N = 5 (500 MHz)
checks the other end: the block measurements take the 500 MHz c(θ) row and the pump at icp 5, and
the settling run, the lock run and the step run follow at N = 5 with R1 and Icp at their N = 5
codes. It runs outside CI::

    make loop-n5 CORNER=slow

The target runs ``python3 bench/pll.py loop 5`` as the bench ``loop_n5`` of
``bench/loop_n5.toml`` and writes to ``build/signoff/loop_n5/<corner>/``. One corner takes about 12
CPU minutes with the fast ngspice of a working shell.

Results
-------

One run at each corner (``make loop-n5``, schematic, fast ngspice, converged step control), on the
converter sizes of the third duty attempt. The figures have no rows of their own, because the
specification's loop rows are set at N = 10, so they are compared with those rows' limits only for
orientation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - lock_ps, last 20 of 35 cycles
     - 0.79 ps
     - 0.30 ps
     - 0.37 ps
   * - offset_walk_ps over the same cycles
     - +0.77 ps
     - −0.30 ps
     - +0.37 ps
   * - spur_dbc at 500 MHz
     - −45.3 dBc
     - −45.2 dBc
     - −42.1 dBc
   * - power_mw
     - 5.73 mW
     - 4.55 mW
     - 7.25 mW
   * - step_error_pct, step run less lock run against the model
     - 13.4 %
     - 10.7 %
     - 17.1 %
   * - ring edges per reference cycle
     - 5
     - 5
     - 5
   * - drift in the lock run / settling run
     - 8.90 / 6.93 ps
     - 11.76 / 6.41 ps
     - 12.62 / 12.52 ps
   * - offset in the lock run / skew of the settling run
     - +12.3 / +26.2 ps
     - +18.7 / +23.7 ps
     - +11.4 / +17.6 ps
   * - settle_pct
     - 2.03 %
     - 0.11 %
     - 0.06 %

At N = 5 the pulse lands after the fall it meets (the model's θ is +40 to +47 ps), so the
settling run's behavioural ring and the transistors move that fall alike, and the model follows
the transistors within 17.1 % of the step at every corner. The lock runs still sit 5 to 14 ps of
offset from the settling run's skew, which is the handoff's remaining disagreement at this end of
the range (``loop_handoff_walk`` in ``signoff/pending``).
