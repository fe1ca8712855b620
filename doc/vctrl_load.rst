Regulator load on vctrl
=======================

Two copies of slitx_ldo follow vctrl in slitx_core: the ring regulator (xldo) and the replica
regulator (xrepldo), which supplies the replica path's copy of a ring stage. Each takes vctrl on the
gate of its input pair and carries 30 fF of wire on it. The replica regulator takes vctrl through an
RC of about 90 kOhm and 0.1 pF (xrepin, xrepinc), whose capacitor is part of its load on vctrl. The
filter bench and the block measurements of the model and loop benches read C2 on a copy of
slitx_lpf loaded with both regulators, so C2 in the model's parameter set holds both inputs.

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

Loaded filter
-------------

The filter bench (``bench/lpf.sp``) and the filter run of the block measurements (``filter_run`` of
``bench/blocks.py``) hold two copies of slitx_lpf at the same codes. R1 and C1 are fitted on the
bare copy, because the regulators' inputs carry a small conductance besides their capacitance,
which the fit takes for the R1 C1 branch (C1 read 119.9 pF instead of 101.3 pF at tt in a scratch
run of the fit on the loaded node). C2 is read on the second copy, whose vctrl carries both
regulators as in the vctrl-load deck (the replica regulator behind its input RC), from the quadrature current at 10 MHz less that of the R1 C1
branch. The block measurements of the model bench (signoff sim at each corner, extracted ring, the
other cells schematics) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - C2 of the bare filter (pF)
     - 0.669
     - 0.756
     - 0.586
   * - C2 with both regulators' inputs (pF)
     - 1.012
     - 1.091
     - 0.938

These runs were made before the replica regulator's input RC was added, and their rise of 0.335 to
0.352 pF matches the sum of the two inputs without it. R1 and C1 are those of the bare filter and
did not change. With the RC in place, the filter bench (``signoff sim signoff/slitx.toml lpf
--corner X``, schematic, read at N = 5) prints ``c2_pf`` 0.662 / 0.748 / 0.581 pF for the bare
filter and ``c2_loaded_pf`` 0.923 / 0.989 / 0.866 pF at tt / slow / fast, with R1 and C1 as
before. The replica input counts less at 10 MHz behind its RC, where C2 is read.

Effect on the loop
------------------

The model bench's PLL-only figures moved as below against the clean-clone CI of fb15424, whose
block measurements read C2 without the inputs. These runs read C2 with both inputs and without the
replica regulator's input RC, so they hold slightly more load than the macro now carries. The same runs also carry the measured preset drive,
which does not touch the PLL-only response.

.. list-table::
   :header-rows: 1

   * - Corner and N
     - Bandwidth before / after (MHz)
     - Peaking before / after (dB)
   * - tt, N = 5
     - 6.177 / 6.560
     - 0.235 / 0.247
   * - tt, N = 10
     - 5.449 / 5.673
     - 0.443 / 0.457
   * - slow, N = 5
     - 7.061 / 7.171
     - 0.181 / 0.203
   * - slow, N = 10
     - 3.940 / 4.104
     - 0.458 / 0.469
   * - fast, N = 5
     - 5.485 / 5.853
     - 0.313 / 0.327
   * - fast, N = 10
     - 5.012 / 5.088
     - 0.593 / 0.614

The bandwidth rises and the peaking grows slightly, the direction expected when the added
capacitance lowers the loop's third pole and takes a little phase margin. Every figure stays
inside the bandwidth row of 2 to 8 MHz and the peaking row of at most 1.5 dB. The transistor loop
bench carries both regulators, so its runs already include the load.
