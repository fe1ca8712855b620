Regulator load on vctrl
=======================

Two copies of slitx_ldo follow vctrl in slitx_core: the ring regulator (xldo) and the replica
regulator (xrepldo), which supplies the replica path's copy of a ring stage. Each takes vctrl on the
gate of its input pair and carries 30 fF of wire on it. The replica regulator takes vctrl through an
RC of about 90 kOhm and 0.1 pF (xrepin, xrepinc), whose capacitor is part of its load on vctrl. The filter's C2 is the only capacitor on
vctrl that the model and the filter bench count, so both inputs are left out of the loop's figures.

Running it
----------

``make vctrl-load`` runs ``bench/vctrl_load.sp`` through signoff sim at tt, slow and fast on the
schematics. Each regulator has its own slitx_bias, and a kit resistor loads its output with about
the current it carries in the core (about 0.5 mA for the ring, about 35 uA for the copy). The replica
regulator also carries the core's diode load and input RC. vctrl is
driven by an AC source at 0.90, 0.95 and 1.02 V, and the input capacitance is read from the
quadrature current at 1 and 10 MHz. The deck also reads a copy of C2 with its 15 fF of wire as a
check of the method. It took a few CPU seconds at each corner.

Results
-------

The figures come from ``make vctrl-load`` on the schematics, at vctrl = 0.95 V and 1 MHz. The ring
regulator's move by less than 4 % from 0.90 to 1.02 V and from 1 to 10 MHz. The replica regulator's
input falls with frequency behind its RC, to 86, 69 and 106 fF at 10 MHz (tt, slow, fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ring regulator input (fF)
     - 172.8
     - 169.4
     - 176.6
   * - replica regulator input behind its RC (fF)
     - 282.0
     - 290.4
     - 274.4
   * - replica regulator input before the RC was added (fF)
     - 169.7
     - 166.2
     - 173.6
   * - copy of C2 with its wire (fF)
     - 603
     - 678
     - 533
   * - C2 in the block measurements, clean-clone CI of 76e310c (fF)
     - 669
     - 755
     - 586

Each input puts about 0.17 pF on vctrl, 30 fF of it the cell's wire. This is less than the 0.36 pF
that the replica regulator's pair shows at its operating point, because the pair's tail follows
vctrl below the regulator's crossover (29 to 107 MHz over the corners), so most of the gate to
source capacitance carries no current. The copy of C2 reads 53 to 77 fF below the C2 of the block
measurements, which read it in the filter with C1 and R1 attached. This deck does not explain the
difference. It is small against the inputs' load and does not change the estimate below.

Effect on the loop
------------------

The estimate raises C2 in a copy of each corner's parameter set by the measured inputs and runs the
model's PLL-only step response (``response`` of ``model/run.py``) at N = 5 and 10. The parameter
sets are those that the model bench of the clean-clone CI of 76e310c measured on the extracted ring,
and the unchanged sets give the CI's figures again. The model itself was not changed.

.. list-table::
   :header-rows: 1

   * - Corner and N
     - C2 as measured: bandwidth (MHz), peaking (dB)
     - with the replica input
     - with both inputs
   * - tt, N = 5
     - 6.177, 0.235
     - 6.404, 0.241
     - 6.560, 0.247
   * - tt, N = 10
     - 5.449, 0.443
     - 5.554, 0.450
     - 5.671, 0.457
   * - slow, N = 5
     - 7.062, 0.181
     - 7.169, 0.187
     - 7.171, 0.203
   * - slow, N = 10
     - 3.940, 0.458
     - 4.020, 0.464
     - 4.104, 0.469
   * - fast, N = 5
     - 5.485, 0.313
     - 5.671, 0.320
     - 5.852, 0.327
   * - fast, N = 10
     - 5.012, 0.592
     - 5.036, 0.604
     - 5.088, 0.613

With both inputs the bandwidth rises by 0.08 to 0.38 MHz (at most 6.7 %, fast N = 5) and the
peaking by 0.011 to 0.022 dB. This is the direction expected when the added capacitance lowers the
loop's third pole and takes a little phase margin, so the closed loop gets slightly wider and less
damped. Every figure stays inside the bandwidth row of 2 to 8 MHz and the peaking row of at most
1.5 dB. The highest bandwidth, 7.17 MHz at slow and N = 5, keeps 0.83 MHz to the limit.

These are model figures with a lumped capacitor in place of the inputs. The transistor loop bench
carries both regulators, so its runs already include the load.

The table above was made before the replica regulator's input RC was added. The same estimate on the
parameter sets of the clean-clone CI of fb15424 (extracted ring), with C2 raised by the ring input
and by the replica input's 1 MHz figure behind the RC (0.45 to 0.46 pF together), gives the figures
below. It counts the RC's capacitor in full at every frequency, so it overstates the load above the
RC's corner of about 6 MHz.

.. list-table::
   :header-rows: 1

   * - Corner and N
     - C2 as measured: bandwidth (MHz), peaking (dB)
     - with both inputs, replica behind its RC
   * - tt, N = 5
     - 6.177, 0.235
     - 6.617, 0.252
   * - tt, N = 10
     - 5.449, 0.443
     - 5.748, 0.461
   * - slow, N = 5
     - 7.061, 0.181
     - 7.126, 0.270
   * - slow, N = 10
     - 3.940, 0.458
     - 4.165, 0.474
   * - fast, N = 5
     - 5.485, 0.313
     - 5.942, 0.331
   * - fast, N = 10
     - 5.012, 0.593
     - 5.123, 0.619

Every figure stays inside the bandwidth row of 2 to 8 MHz and the peaking row of at most 1.5 dB.
