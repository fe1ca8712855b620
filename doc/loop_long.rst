Whole-transistor loop run
=========================

The long loop run closes the loop on the whole transistor macro (``spice/slitx_core.spice``) at
N = 10 and runs it from the presets until the drift has nearly settled, with injection on and again
in PLL-only mode. It is the form of the closed-loop check that the specification asks for first,
and it costs 117 to 182 CPU minutes at each corner, so CI uses the two-run form of the ``loop``
bench in its place (the settling run with a behavioural oscillator and divider, then a short run on
transistors started in lock). You run the long form by hand when the loop or a cell in it changes
in a way that the short runs could hide, for example a slow drift of the replica path.

Running it
----------

Build the netlists and run one corner, the slow corner unless you name another::

    make loop-long
    make loop-long CORNER=tt

The target runs ``bench/loop.py`` as the bench ``loop_long`` of ``bench/loop_long.toml``, which
includes the project's configuration, so the run takes the corner's models and netlists from
``signoff`` exactly as CI does. The configuration lies outside ``signoff/``, so CI never runs it,
and it has no rows of its own. Expect about two CPU hours and as long in wall time, because the two
closed-loop runs are single ngspice processes.

The script first finds its presets in the whole core: the band nearest 1.0 GHz at vmid, the vctrl
that gives 1.0 GHz there, and eight 200 ns alignment runs (pump held, injection on, one run for
each trim code) that pick the code whose skew lies nearest zero and the reset release that makes
the divider retime the right ring edge. It then runs the macro for 1.5 us twice, with injection on
and in PLL-only mode, enables the pump at 120 ns and steps the reference 100 ps later at 300 ns.
R1 is selected with the code of N = 10 in both runs.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Meaning
   * - ``lock_ps``
     - peak-to-peak divider-to-reference offset over the last 20 reference cycles, injection on
   * - ``spur_dbc``
     - reference spur of the output by FFT over the last 100 reference periods, raised to the
       extrapolated final drift when the drift is still growing
   * - ``power_mw``
     - mean power from the 1.8 V rail over the last 100 reference periods
   * - ``drift_ps``, ``drift_final_ps``, ``settle_pct``
     - drift per reference cycle in the last of three 0.4 us windows, its value extrapolated from
       the three windows, and the change between the last two windows as a share of the last
   * - ``lock_pllonly_ps``, ``spur_pllonly_dbc``
     - the lock figure and spur of the PLL-only run

Recorded results
----------------

These are the last recorded runs of this form, made when it was still the ``loop`` bench of CI.
The tt and slow figures come from one clean-clone run of ``signoff run``, and the fast figures from
one ``signoff sim signoff/slitx.toml loop --corner fast`` run, which used 146 CPU minutes. All are on
the schematic netlists. The macro had no separate R1 select at the time and took R1 from the
divider's code, which is the code that the script now gives R1, so the circuit was the same. The
form has not been run since the loop bench moved to the two-run form.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - lock_ps
     - 1.64 ps
     - 3.86 ps
     - 0.09 ps
   * - spur_dbc
     - -31.1 dBc
     - -32.6 dBc
     - -33.7 dBc
   * - power_mw
     - 4.75 mW
     - 3.88 mW
     - 5.67 mW
   * - settle_pct
     - 3.8 %
     - 0.47 %
     - 2.2 %
   * - drift_final_ps
     - -15.0 ps
     - -14.6 ps
     - -16.1 ps
   * - lock_pllonly_ps
     - 1.23 ps
     - 5.71 ps
     - 0.15 ps

The loop locked at every corner. The drift did not settle to zero in any run, so the spur missed
the specification's -35 dBc at every corner, and the tt run ended 3.8 % from its final drift,
outside the 2 % that the settling run of the two-run form must reach. The figure for the spur
against the settled drift at four time constants, which the design review asks of this target at the
slow corner, has not been run.
