Loop bring-up
=============

The closed loop was brought up from the behavioural reference loop by putting the transistor cells
in one at a time, in signal order around the loop. Every step keeps the cells of the steps before
it, so a loop fault shows up at the step whose cell brought it in, and that step is short enough to
rerun while the cell is mended. The last step has every cell of the loop in transistors except
slitx_inj. With slitx_inj added as well the deck is the transistor run of the ``loop`` bench
(``bench/pll.py``), and the long whole-transistor run of ``make loop-long``.

The bring-up decks hold behavioural blocks (ngspice B sources) beside transistor cells. They are
not product benches, they are not declared in ``signoff/slitx.toml``, and no row of the
specification is judged from them. Their figures locate faults, and every figure below comes from
the schematic netlists at tt.

Steps
-----

.. list-table::
   :header-rows: 1
   :widths: 10 30 40

   * - Step
     - Added in transistors
     - Still behavioural
   * - ``behav``
     - nothing
     - filter (ideal R1 and C1, C2), pump, PFD, divider, ring
   * - ``lpf``
     - slitx_lpf
     - pump, PFD, divider, ring
   * - ``cp``
     - slitx_cp with slitx_bias
     - PFD (upb and dnb as ideal complements), divider, ring
   * - ``pfd``
     - slitx_pfd
     - divider, ring
   * - ``div``
     - slitx_div
     - ring, which drives divclk through the bench clock driver
   * - ``ldo``
     - slitx_ldo
     - ring, which now reads vring, with its current drawn by a res_high_po
   * - ``ring``
     - slitx_ring with slitx_buf
     - nothing in the loop. The reference goes to the PFD directly, not through the replica path.

The behavioural blocks are those of ``bench/loop_behav.sp``: the ring is a phase integrator at
1.0 GHz at 0.95 V with 2 GHz/V, which is the loop budget's oscillator gain at N = 10, the pump is
an ideal 15 uA, and the PFD is two set-reset latches with a reset about 150 ps after both are set.
slitx_bias is added with the pump because the pump takes its unit current and vmid from it. Until
slitx_ldo is in, the bias outputs ibldo and ibbuf are loaded by copies of their receiving diodes.
In the ``ldo`` step the res_high_po of about 1.8 kOhm draws about 0.52 mA, near the 0.55 mA that
slitx_ring draws at 0.95 V and tt (``make ring-strength``, extracted ring), and 0.45 pF of MIM stands
for the ring's node capacitance.

Conditions
----------

Every step runs the same schedule, so the figures compare directly.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Setting
     - Value
   * - Divide ratio and codes
     - N = 10, n[3:0] = icp[3:0] = 1010, band 1 in the ``ring`` step
   * - Start
     - vctrl and C1 preset to 0.955 V, 5 mV above the behavioural ring's lock point (10 MHz
       fast), so no current flows in R1 at the start
   * - Reference
     - 100 MHz, 100 ps edges, through the two-inverter driver of ``bench/clkdrv.spice``, and a
       +0.2 ns phase step (reference later) at 2.4 us
   * - Divider reset
     - rstb low for the first 20 ns, through the same driver
   * - Run
     - 3.4 us, trap, time step at most 50 ps, or 20 ps from the ``div`` step on
   * - Corner
     - tt, schematic netlists

Running it
----------

Build the netlists with ``make netlists``, then run every step, two at a time::

    python3 bench/bringup.py

You can name steps to run only those, for example ``python3 bench/bringup.py cp pfd``. Outside
``signoff`` the runner takes the model header and cell netlists the way the other Python benches
do (``bench/simrun.py``), and it writes each run into its own folder ``bringup_STEP``. The runner
prints its progress and then its figures.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Figure
     - Meaning
   * - ``STEP_lock_ns``
     - time from the first reference edge until every run of 20 cycles of the divider-to-reference
       offset spans at most 5 ps. It is left out, with a message, when the run ends first.
   * - ``STEP_offset_ps``
     - mean offset of the last 20 cycles before the phase step. Positive means div is late.
   * - ``STEP_step_peak_ps``
     - largest offset magnitude from the second cycle after the phase step
   * - ``STEP_step_lock_ns``
     - lock time after the phase step, with the same rule
   * - ``STEP_step_offset_ps``
     - mean offset of the last 20 cycles of the run
   * - ``STEP_offset_final_ps``
     - static offset extrapolated from the means of the last three runs of 25 cycles, assuming a
       single exponential tail. It is left out when those means do not settle monotonically.
   * - ``STEP_vctrl_v``
     - vctrl at the end of the run

Results
-------

All figures come from ``python3 bench/bringup.py`` on the schematic netlists at tt. The ``cp`` and
``pfd`` steps ran with the pump whose local inverters drive only the down switches. The ``ring``
step ran later, with a working copy of the pump that also had local inverters on the up switches
while that cell was still being changed. The ``behav``
and ``lpf`` steps ran in about 15 s each, ``cp`` in about 4 minutes and ``pfd`` in about
13 minutes, on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - ``behav``
     - ``lpf``
     - ``cp``
     - ``pfd``
   * - lock_ns
     - 1950
     - 2000
     - 2090
     - 2130
   * - offset_ps
     - -8.4
     - -9.2
     - -42.9
     - +30.9
   * - step_peak_ps
     - 173.9
     - 175.8
     - 205.3
     - 132.6
   * - step_lock_ns
     - 192
     - 192
     - 162
     - 162
   * - step_offset_ps
     - +3.8
     - +3.7
     - -31.4
     - +40.5
   * - offset_final_ps
     - -1.2
     - -1.9
     - -32.2
     - +20.3
   * - vctrl_v
     - 0.950
     - 0.950
     - 0.950
     - 0.950

step_peak_ps leaves out the first cycle after the step and includes the offset that the loop held
before it, so compare the steps by step_lock_ns. The offset is still moving at the end of the
``pfd`` run (from +45.9 ps at 2.64 us to +40.0 ps at 3.36 us), so its static offset is only known
to lie between the extrapolated +20 ps and the last reading of +40 ps.

The ``div`` step was stopped after 50 minutes without a result, and the ``ldo`` step was not run.
The ``ring`` step with the full schedule was stopped after 48 minutes. In its place the ``ring``
step ran a short schedule in about 22 minutes::

    python3 bench/bringup.py ring --vstart 0.9504 --step-at 0.3 --tstop 0.7

It starts at vctrl = 0.9504 V, where the ``osc`` bench puts band 1 at 1.0 GHz at tt, with the ring
and divider in an arbitrary phase, and steps the reference by +0.2 ns at 0.3 us.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure (``ring``, short schedule)
     - Value
   * - offset_ps before the step
     - -109
   * - offset_ps at 0.68 us
     - -66.4
   * - vctrl_v
     - 0.9506
   * - vring_v
     - 0.9573
   * - div period at the end
     - 10.0005 ns

The loop pulls the initial phase error of 1.7 ns down to about 0.11 ns within 250 ns, follows the
phase step and holds vctrl within 1 mV of its start, so the loop in transistors divides by 10 and
corrects with the right sign. It has not met the 5 ps lock rule within the run. The offset was
still falling by about 1.5 ps every 30 ns at the end, and 39 cycles after the step are too few for
the final-offset extrapolation. vring sits 7 mV above vctrl, which is the offset of
slitx_ldo in this run.

Findings
--------

The filter cell behaves as its ideal values. Putting slitx_lpf in changes the lock time by 50 ns
and the step response not at all, which agrees with the R1 of 5.75 kOhm and C1 of 100.6 pF that
the ``lpf`` bench gives at N = 10. Note that the cell's C1 sits between vctrl and R1. A testbench
that presets the filter must set the resistor node (``xlpf.top``) to ground and vctrl to the preset
voltage. If both are set to the preset voltage, C1 starts empty and vctrl falls to about 0.14 V
within 10 ns, which is what the first ``lpf`` run did.

The pump keeps the dynamics but moves the static offset. With slitx_cp and slitx_bias in, the loop
locks and recovers from the step as fast as before, and vctrl ends at 0.950 V, so the pump current
and its sign are right. The loop then holds div about 32 ps early. In this step upb and dnb are
ideal complements of the behavioural up and dn, so the figure only shows that the pump's balance
depends on how it is driven.

With slitx_pfd driving the pump, the offset changes sign and grows. The loop holds div 20 to 40 ps
late, which means that for equal up and down pulses the pump delivers more down charge than up
charge. The pump testbench, driven by kit buffers, gives a charge offset of -1.1 ps at tt, and the
loop budget allows 10 ps for the pump's balance offset. With the PFD in place the balance offset is
therefore two to four times the budget at tt. The trim is done with the pump held, so it will not
remove this offset, and it adds to the drift that sets the reference spur. The sign and size agree
with the failure note "Pump offset under PFD drive", which gives the cause and the change made to
the pump's steering drivers. The ``cp`` and ``pfd`` steps must be run again with that change.

Not covered
-----------

The bring-up ran at tt only and with injection off. The ``div`` and ``ldo`` steps have no result
yet, and the ``ring`` step has only the short schedule. slitx_inj, its replica path and the injection
itself are first met in the ``model`` and ``loop`` benches, which measure c(theta) and the
alignment paths on the blocks. The ``ring`` step drives the
PFD from the reference itself, so its offset contains the divider's clock-to-output delay and the
converter delay, which the replica path will cancel.
