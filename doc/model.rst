Real-number model
=================

The model of the analog macro is ``model/slitx_core_model.sv``, a SystemVerilog module with the
logic pins of slitx_core and a real-valued ``vctrl`` output. ``model/slitx_model.sv`` places it
under the real slitx_ctrl, so that the pair behaves as the IP does. Both run in Icarus Verilog
(``iverilog -g2012``). The model reads the parameter set of one corner, measured by the model
bench and checked by ``model/params.py``, so the same source serves every corner.

Equations
---------

The state is the voltage on C1 (``v1``), the filter node (``v2``, which is vctrl), the ring supply
``vring`` and the ring phase in cycles, with p1 falling at every whole cycle. Between events the
state advances in steps of at most 1 ns:

* The pump current i flows into vctrl, and C1 with R1 in series sits in parallel with C2. With
  d = v2 - v1 and tau2 = R1 C1 C2 / (C1 + C2), the step solves d exactly for a constant current,
  d(t) = d(0) e^(-t/tau2) + i tau2 / C2 (1 - e^(-t/tau2)), and the charge C1 v1 + C2 v2 grows by i t.
* The LDO follows vctrl as a first-order lag at its measured unity-gain bandwidth.
* The ring runs at f(band, vring), interpolated linearly in the measured band curves.
* divclk rises at each p1 fall, and div rises ``p1fall_to_div_ps`` after the fall that completes
  N counts.

The events are placed at their exact times:

* Each reference rise starts refd after ``ref_to_refd_ps`` and, with ``en_inj`` high, the injection
  pulse after ``ref_to_pulse_ps[trim]``.
* The pulse finds theta, its time minus the free-running fall of p1 that it meets, and advances
  every later fall by c(theta), interpolated against ring frequency and theta. When the met fall
  is still to come (theta below zero), that fall moves by its own measured advance instead, never
  past the pulse. In lock the divider retimes the met fall, so the first cycle after a phase step
  follows this advance and not c(theta).
* The tristate PFD sets up at refd and dn at div, and resets both after the measured on-time.
  While both are on, the net current carries the measured charge offset, Icp x ``offset_ps`` per
  cycle. lead is the skew div - refd of the last comparison against ``lead_threshold_ps``.
* While dnx is high, a steady current moves ``dnx_charge_fc`` per 20 ns across C1, from vctrl's
  plate to the lower one, so that it detunes the ring without a phase step through R1 (see the
  failure note on the extra down pulse).
* Each edge of en and dnx puts its measured charge (``en_fall_fc``, ``en_rise_fc``, ``dnx_rise_fc``,
  ``dnx_fall_fc``) on vctrl, and the held pump leaks ``hold_na`` into vctrl.
* preset ties vctrl and C1 together and charges them with the current that the vmid buffer drives
  through the preset switch at the present vctrl, interpolated in the measured sweep
  (``preset.current_ua`` against ``preset.vctrl_v``).
* ``out`` rises ``p1fall_to_out_ps`` after each fall of p1 and falls half a ring period later.

Preset drive
~~~~~~~~~~~~

The block measurements sweep vctrl from 0 to 1.5 V in 50 mV steps, with the vmid buffer of
slitx_bias driving it through the preset switch of slitx_cp and the filter on vctrl, as ``make
preset-drive`` does over the whole rail. The model holds the sweep's end values beyond its ends.
The sweeps of the model bench's block measurements (signoff sim of the model bench at each corner,
extracted ring, the other cells schematics) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vctrl where the drive crosses zero (V)
     - 0.950
     - 0.904
     - 0.997
   * - current sourced at vctrl = 0.25 V (uA)
     - 113.1
     - 89.9
     - 142.1
   * - current sunk at vctrl = 1.3 V (uA)
     - 116.7
     - 95.1
     - 144.5
   * - time from the start of the preset step to within 20 mV of vmid (us)
     - 1.05
     - 1.44
     - 0.76

The last row comes from the model on the same parameter sets, read at each reference edge from
vctrl at 0 V. The sequencer's preset step lasts 1.4 us, and the preset is held on through the band
search that follows, so the lock times do not depend on how soon within the step vctrl arrives.

Output clock
~~~~~~~~~~~~

``out`` is low while en_buf is low and follows the reference in bypass. Otherwise every fall of p1,
the same falls that clock the divider, starts a rise of ``out`` after the measured path
``p1fall_to_out_ps``, and ``out`` falls half the present ring period later. The falls carry the
injection's corrections, so in lock ``out`` runs at exactly N times the reference on average. Within
a reference cycle the ring runs at its own frequency and the next pulse takes out the difference,
so the rises wander about an exact grid by the drift of one reference cycle. The duty cycle is
50 % by construction and is not a measured figure. A bench that does not read ``out`` runs faster
with ``+slitx_no_out``.

The converter run of the block measurements reads the rise of ``out`` into its 100 fF load after
divclk's rise, and adds it to the path from p1's fall to divclk. It fails if ``out`` rises more than
half a ring period after divclk, which would mean it follows p1's rise. The path gave 421.5 / 528.4
/ 331.8 ps at tt / slow / fast (same runs as above), longer than half the ring period at slow.

``out_clock`` of ``model/run.py`` counts the rises of ``out`` over 64 reference cycles from 1 us
after lock, then disables the macro and watches ``out``. On the typed sets it gave exactly N rises
a reference cycle at N = 5 and 10 at every corner, rises spread over 11 to 19 ps about an exact grid, and div
rising 13.4 ps before the rise of ``out`` that the same fall starts at tt, the difference of the two
paths. The model's tests require:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Limit
   * - frequency over the 64 cycles
     - within 0.5 % of N times the reference
   * - rises in the 64 cycles
     - exactly 64 N, and no rise more than 5 % of the output period from the grid
   * - div against the nearer rise of ``out``
     - the difference of ``p1fall_to_div_ps`` and ``p1fall_to_out_ps`` within 2 ps, modulo the period
   * - after en_buf falls
     - at most one change, and low at the end

Planted copies of the model that make ``out`` run at twice the rate, drop one rise in 500, rise
on p1's rise, or ignore en_buf must each fail these checks (``tests/test_model.py``). The model is
noiseless, so you must not read jitter from ``out``.

Assertions
----------

Each failed assertion prints a line that starts with ``ASSERTION`` and counts in
``assertion_failures`` of the module that raised it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Assertion
   * - slitx_model
     - vctrl inside 0.6 to 1.3 V whenever the pump is on and lock is high
   * - slitx_model
     - lock high only while the last 64 reference cycles at unchanged codes hold 64 div cycles
       within one count
   * - slitx_core_model
     - band changes only while the pump is off
   * - slitx_core_model
     - preset and the pump are never on together, and the pump never runs with R1 open
   * - slitx_core_model
     - no div edge is placed late while the pump is on

Parameter set
-------------

The model bench measures the parameter set of its corner on the schematic blocks
(``bench/blocks.py``) before every model run, and the loop bench measures it again for itself.
The model interpolates every table linearly and holds it flat past its last point.

Every band is measured at 0.85, 0.95 and 1.05 V, which covers the band search at vmid (0.90 to
1.00 V over the three corners) and the locked loop. The window edges 0.6 and 1.3 V are measured
on band 7, whose runs also seed the regulator's state and the buffer's converter inputs for the
other bands, and on each band that the band search picks at the pump's vmid for a row. Every other band gets its edge values from
its nearest measured point, scaled by band 7's ratio between the two points, and ``band.scaled``
lists those points. The model only reaches them if vctrl leaves the core points on a band that
does not lock a row.

c(theta) is measured on a shared theta axis, one run for each point within the row's ring
period. Where the row is nearly straight some points are left out and filled by interpolation,
and ``injection.measured_theta_ps`` lists the points that were run. On the full rows of the three
corners the interpolation lies within 1.0 ps of the measured value.

Each point's run differs from the row's free-running run only after its reference edge, so the
runs of a row start 50 ps before the row's first reference edge, from every node voltage of the
free-running run at that moment, and take the free-running run's edges before it. The restart
moves the ring's phase by about 0.1 ps, the same in every run of the row. The run with the
reference edge and the injector off carries the same shift and is subtracted from each point, as
it is for the reference edge's own effect through the supply.

The same runs give ``injection.met_ps``, how far the pulse moves the fall that it meets. A pulse
ahead of that fall moves it far less than it moves the later falls, as the 1000 MHz rows of the
convergence study's block measurements at trtol 1 with 2.5 ps steps show (schematic):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - theta (ps)
     - slow: met fall / c(theta) (ps)
     - tt: met fall / c(theta) (ps)
     - fast: met fall / c(theta) (ps)
   * - −60
     - 13.1 / 22.2
     - 15.8 / 23.8
     - 18.8 / 28.0
   * - −40
     - 7.0 / 17.0
     - 9.2 / 18.9
     - 11.5 / 22.8
   * - −20
     - 2.0 / 12.2
     - 3.2 / 14.0
     - 4.6 / 17.3
   * - 0
     - −0.4 / 8.1
     - −0.3 / 9.6
     - −0.2 / 12.0

For theta above zero the met fall has already passed, and the row lies within 0.5 ps of zero.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Measurement
     - Model bench
     - Loop bench
   * - c(theta) rows
     - 500 and 1000 MHz
     - 1000 MHz
   * - Pump codes
     - icp 5 and 10
     - icp 10
   * - Model runs
     - N = 5 and 10
     - N = 10

A parameter set with one row or one pump code is valid. ``write_include`` then writes the point
twice, one MHz or one code apart, so that the model holds it flat at every ring frequency or code.

Running it
----------

You write the parameter set as the include that the model reads, then compile the model with
slitx_ctrl and your own top level:

.. code-block:: python

   from model import run
   run.write_include(params, "build/mysim/slitx_params.svh")

.. code-block:: sh

   iverilog -g2012 -I build/mysim -o build/mysim/sim.vvp model/slitx_core_model.sv \
       model/slitx_model.sv rtl/*.sv my_top.sv
   vvp -n build/mysim/sim.vvp +slitx_no_out

``model/run.py`` holds the runs that the model and loop benches use. Each compiles into its own
folder and raises on any Icarus error, assertion or missing output line.

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - Call
     - Result
   * - ``lock_time_us(params, n, workdir, mode="inj")``
     - Enable to lock from the reset state with the reference running (``mode`` ``"inj"`` or
       ``"pll"``), in microseconds
   * - ``response(params, n, workdir)``
     - PLL-only -3 dB bandwidth (MHz) and peaking (dB) of output phase against reference phase,
       from the response of the divider's edges to a 50 ps reference phase step, with and without
       the step, turned into a transfer function
   * - ``settle(params, n, workdir)``
     - The locked state 12 us after lock with injection on: band, trim, vctrl_v, vc1_v, skew_ps,
       theta_ps, correction_ps, drift_ps (the free-running ring's walk per reference cycle,
       positive when slow) and the per-cycle trace
   * - ``out_clock(params, n, workdir)``
     - ``out``'s frequency (MHz), rises, wander from an exact grid (ps) and the time from its
       rises to div's (ps) over 64 reference cycles from 1 us after lock, then its changes and
       level after a disable, once en_buf has fallen. ``check_out`` judges them.
   * - ``step(params, state, step_ps, cycles, workdir)``
     - div - refd per reference cycle after a reference phase step, from a saved state, injection on
   * - ``lock_wave(params, n, workdir, mode="inj")``
     - The same run as ``lock_time_us`` with ``+wave=1``, which makes ``model/slitx_tb.sv`` print
       vctrl, band, trim, the sequencer state and lock at each reference edge from enable. It
       returns those rows with the enable and lock times, for the datasheet's lock plot

``python3 model/run.py PARAMS.json`` prints the model bench's figures.

``hold_error_mv(params)`` in ``model/hold.py`` gives the held pump's worst error on vctrl over the
trim's 3.2 us hold, in millivolts and signed. It adds the charges of dnx's two edges and en's falling
edge, which are on C1 and C2 when the hold starts, to the hold current over the hold, and divides by
C1 + C2. en's rising edge comes after the trim's last sample and is left out. The model bench prints
it as ``hold_error_mv``, which must stay within 0.1 mV.

Results on the typed parameter sets
-----------------------------------

The parameter sets in ``tests/cases/params_*_typed.json`` are typed in from the schematic benches
and filled in where no bench has measured yet, as their ``about`` key says. These figures come from
the model around slitx_ctrl as committed, through ``lock_time_us`` and ``response`` of
``model/run.py`` on each typed set, not from a measured parameter set.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Lock from enable, N = 5, injection on
     - 14.52 us
     - 14.52 us
     - 13.98 us
   * - Lock from enable, N = 10, injection on
     - 14.52 us
     - 14.52 us
     - 14.52 us
   * - Lock from enable, N = 5 / 10, PLL-only
     - 6.96 / 6.96 us
     - 6.96 / 6.96 us
     - 6.42 / 6.96 us
   * - PLL-only bandwidth, N = 5 / 10
     - 5.22 / 4.91 MHz
     - 4.35 / 5.72 MHz
     - 5.07 / 5.53 MHz
   * - PLL-only peaking, N = 5 / 10
     - 0.27 / 0.48 dB
     - 0.26 / 0.37 dB
     - 0.33 / 0.56 dB

Every run on the typed sets locks. The lock times fall on whole numbers of the sequencer's windows,
which is why several are equal.

Noise budget
------------

``model/noise.py`` estimates the output's integrated jitter from 10 kHz to 50 MHz at 1.0 GHz
(N = 10), with injection on and PLL-only. The model bench runs it at tt after the block
measurements and prints ``jitter_inj_ps``, ``jitter_pll_ps`` and ``jitter_gain_db``. Every figure
it gives is an estimate from small-signal noise, not a simulated jitter.

The ring's own noise comes from .noise at 40 bias points through one cycle of the loaded ring,
weighted by the impulse sensitivity that 40 charge kicks on node 1 give in one pair of transients.
The regulator, R1 and the pump come from .noise of their cells at the lock point. The reference is
an assumed flat floor of -150 dBc/Hz at 100 MHz, because the reference source is not part of the
macro.

Sources outside the ring
~~~~~~~~~~~~~~~~~~~~~~~~

Every other in-band source is a chain of gates whose noise moves one edge. Two short transients
give the chains' bias points: slitx_inj at trim code 1 on its replica regulator, driven by the
reference through the bench's clock driver, with slitx_pfd into copies of the pump's input gates
(15 ns), and the ring on its regulator with slitx_buf and slitx_div at N = 10 (32 ns), both with
steps of at most 4 ps. Halving the step moved no source's edge jitter by more than 1.5 % (scratch
runs on the parameter set below). Each chain is traced back from its last rising edge, node by
node, and a node whose edge is missing, late or of the wrong sense stops the budget.

For each node on a chain, every node of the deck is held at its voltage at two instants of the
node's edge (10 % and 50 % of its swing), and .noise reads the current noise into the node through
its holding source. Because every node is held, each device's noise flows straight into the
holding sources. A charge q on the node during its edge moves the edge by q / (C s), where C is the
node's capacitance and s its slew at mid-swing, so the white variance of the edge is the sum over
the chain's nodes of

.. code-block:: text

   sigma^2 = (1 / (C s)^2) * integral over the edge of S_i(t) / 2 dt

and each node's flicker adds as the amplitude sqrt(S_f(t, f)) over its edge, which bounds it from
above where two devices take turns. The flicker part is the total less its value at 10 GHz. C is
read from the same run, as the rise of the node's admittance between 1 and 10 GHz. A variance
sigma^2 on an edge that comes f_e times a second is a flat spectrum of 2 sigma^2 / f_e below f_e / 2.

.. list-table::
   :header-rows: 1
   :widths: 14 50 12 24

   * - Source
     - Nodes and devices
     - Moves
     - Transfer to out
   * - common
     - slitx_inj's reference inverter (refb), ahead of the split into the two lines
     - pulse, refd
     - (G + I) / D
   * - injection
     - slitx_inj's offset pair, delay line, pulse gate and driver
     - pulse
     - I / D
   * - injector
     - the ring's injection device while the pulse is high
     - node 1
     - 1 / D
   * - replica
     - slitx_inj's replica line, stretcher, ring-stage copy, converter copy and flop copy, and vrep
     - refd
     - G / D
   * - pfd
     - slitx_pfd's two flops and their output inverters to up and dn
     - up, dn
     - G / D
   * - divider
     - slitx_buf's divclk inverters and slitx_div's output flop
     - div
     - G / D
   * - converter
     - slitx_buf's first level converter, which clocks both divclk and out
     - div, out
     - (1 + I) / D
   * - buffer
     - slitx_buf's output multiplexer and drivers
     - out
     - 1

The replica's ring-stage copy also reads vrep. A rise of vrep starts the copy's fall higher and,
through its coupling capacitor, lifts the converter copy's trip point by half as much, so refd
moves by the rise over twice the copy's slew. vrep's noise comes from .noise of the second
slitx_ldo with its bleeder as the only load, folded below 50 MHz because refd reads it once a
reference cycle.

The injection device is held with its gate at vdd and its drain at node 1's mid-swing. Its noise
charge over the measured pulse width moves the ring by the charge times the impulse sensitivity at
node 1's falling mid-swing, once a reference cycle, and these moves add up as the ring's own
walk does.

Transfers
~~~~~~~~~

Each source reaches the output through the model's per-cycle linear map. Per reference cycle the
output's time error e moves by the ring's own walk w, injection removes k of (e - p), where p is
the pulse's error, and the PLL corrects refd's error r less div's error d = e + delta:

.. code-block:: text

   E (1 + G + I) = W + I P + G (R - delta)

   I = k z^-1 / (1 - z^-1),   z = exp(j 2 pi f / fref)
   G = Icp Z(f) L(f) Kvco / (N j 2 pi f)
   D = 1 + G + I

Here k is the slope of c(theta) where the correction first reaches the working drift, Z the
filter's impedance and L the regulator's lag, so G is the PLL's open-loop gain in output time over
output time. A delay ahead of the split moves P and R alike, so it passes as (G + I) / D and
counts once: it passes one for one at low offsets, as the reference does. The pulse's own path
passes as I / D, which the PLL's integrator removes at low offsets, and refd's and div's paths as
G / D (the sign drops out of the power). The converter moves div and out together, so out moves
by 1 - G / D = (1 + I) / D. Its white noise is new on every edge, so out sees it at 2 sigma^2 / f0
and div, read once a reference cycle, at 2 sigma^2 / fref through G / D, with the cross term left
out. The output buffer lies outside both loops, so its transfer is 1. With injection off, I = 0,
and the pulse path and the injector carry no noise.

Results at tt
~~~~~~~~~~~~~

The figures below come from the model bench at tt of the signoff run of the clean-clone CI of
60bbe0b, in which slitx_ring is its extracted layout and the other cells are schematics, with the
parameter set that the bench measured. They are estimates. ``doc/phase_noise.png`` shows the
spectra by source and was written by ``plots/phase_noise.py``, which reran the budget on the same
parameter set, header and cell netlist and gave the same figures to the last digit printed (3.16 CPU
minutes in ngspice).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Injection on (ps rms)
     - PLL-only (ps rms)
   * - ring
     - 0.983
     - 1.261
   * - ldo (vring)
     - 1.133
     - 1.385
   * - r1
     - 2.269
     - 2.947
   * - pump
     - 1.286
     - 1.722
   * - reference (assumed floor)
     - 0.249
     - 0.191
   * - common
     - 0.032
     - 0.026
   * - injection
     - 0.043
     - 0
   * - injector
     - 0.038
     - 0
   * - replica
     - 0.060
     - 0.078
   * - pfd
     - 0.139
     - 0.180
   * - divider
     - 0.026
     - 0.033
   * - converter
     - 0.121
     - 0.138
   * - buffer
     - 0.026
     - 0.026
   * - total (``jitter_inj_ps``, ``jitter_pll_ps``)
     - 3.026
     - 3.906

``jitter_gain_db`` is 2.22 dB, short of the 3 dB stretch figure. The sources outside the ring add
0.21 ps rms in quadrature with injection and move the total by 0.01 ps, because R1, the pump, the
regulator and the ring dominate. In the clean-clone CI of fef5cbe, before C2 held the regulators'
inputs and before the replica supply's load and input RC, the totals were 3.027 / 3.875 ps and the
gain 2.15 dB.

The estimate leaves out the supply's own noise (vdd is taken as clean), takes the injection
device's noise through the ring's free-running impulse sensitivity, and reads the converters from
a 32 ns run, while their coupling nodes settle over 100 to 200 ns (a 24 ns run gave the converter
14 % more edge jitter). The PFD's reset path moves up and dn alike and is left out.

Running it
~~~~~~~~~~

You can run the budget on any parameter set, and write the plot with the run's name in its title:

.. code-block:: sh

   python3 model/noise.py PARAMS.json --workers 2 --plot doc/phase_noise.png --run "RUN NAME"

Outside signoff it calls the kit's library and the netlists in ``build/xschem``. Set
``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` to a bench's ``header.spice`` and ``cells.spice`` to
reproduce that bench's figures. The plot needs matplotlib, which the model bench does not import.
The committed ``doc/phase_noise.png`` is written by ``make plots`` from a signoff run folder
instead (see the datasheet plots document).
