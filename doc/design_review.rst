Design review
=============

The plan was reviewed before any circuit was designed, and a second time later, by reviewers who
read only the requirements and the plan. They worked concrete cases by hand and reported only
faults they could show. Each case below changed the design. The last column names the bench or run
that covers it; "open" means the part that will cover it is not built yet, and the case is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pump current grows with N and the oscillator gain with frequency, so with a fixed R1 the loop
       gain doubles from N = 5 to N = 10. The first values (10 kOhm, 40 pF) gave 9.3 MHz at N = 10
       and up to 2 dB of peaking at N = 5, fast corner.
     - blocker
     - R1 = 57.5 kOhm / N from four binary-weighted res_high_po legs selected by n[3:0], C1 of
       100 pF, C2 of C1/150, pump unit current made from a voltage across res_high_po so that
       Icp x R1 tracks over corners.
     - ``lpf`` bench (R1 at each N); bandwidth and peaking rows: open (model bench).
   * - R2
     - A kit flop clocked by div and sampling up reads "lead" only beyond 0.2 to 0.7 ns of skew,
       far outside the trim's reach, so every injection-assisted start would end in cal_fail.
     - blocker
     - Symmetric arbiter of cross-coupled kit NAND2 gates fed by up and dn, captured by a kit flop
       clocked from the reset-delay tap. Threshold within 10 ps of zero skew.
     - ``pfd`` bench (skew swept in 2 ps steps); ``align`` bench prints lead at codes 0 and 7.
   * - R3
     - The replica path lacked the pulse gate and driver and gave the replica converter a sharper
       edge than node 1, so the systematic offset left the trim range at the slow corner.
     - blocker
     - Replica holds copies of the pulse gate and driver loaded by a dummy injection gate, and an
       inverter on vring ahead of its converter. The whole-core alignment then showed the injected
       edge 85 ps ahead of the replica's, so the replica's delay line is fixed at code 0, not the
       middle code.
     - ``align`` bench (skew against trim codes 0 to 7, sign change between codes 1 and 6).
   * - R4
     - A sign search leaves up to one trim LSB, and the pump's balance offset is invisible to a
       trim done with the pump held. With k = 0.5 the drift reached 25 to 41 ps (-28 to -32 dBc).
     - major
     - LSB of 20 to 25 ps with a half-LSB offset during the search, pump match within 2 % and
       on-time under 0.5 ns (offset at most 10 ps), injection strength 0.2 to 0.35.
     - ``inj`` bench (LSB), ``cp`` bench (match, and the charge offset with slitx_pfd driving the
       pump, which was -42 ps before the pump's switch drivers were retuned), ``injk`` bench (k),
       ``loop`` bench (spur at the aligned code).
   * - R5
     - 20 mVpp of supply ripple through 20 dB of rejection moves the ring by 0.26 %, over the
       0.25 % limit.
     - major
     - LDO rejection of at least 30 dB at 1 MHz at the slow corner, 0.2 to 3 mA.
     - ``ldo`` bench (PSRR at 1 MHz); ripple row: open (ripple bench).
   * - R6
     - With injection on, the pump sees only part of the drift, so vctrl settles with a time
       constant of several microseconds. A 2 us run from the PLL-only state reads the spur
       optimistic.
     - major
     - Transistor runs start from the band, vctrl and trim measured at their corner and print a
       settle figure.
     - ``loop`` bench (settle figure); long settling run: open.
   * - R7
     - A missing-via fault in the drawn ring could never fail a check in a configuration of kind
       models.
     - blocker
     - A second configuration of kind analog for the drawn ring, holding the layout fault.
     - open (ring layout).
   * - R8
     - A three-window binary search never measures code 0 and keeps the lower of the two codes
       around the target, so end-of-range rules misfire (N = 10 at the slow corner needs band 0).
     - major
     - One more window on the neighbouring code, keep the nearer; cal_fail only on a measured end
       code that still misses; step timeouts of 8 windows.
     - open (logic bench).
   * - R9
     - Sampling the 100 MHz reference with the 50 MHz system clock aliases, so loss of lock fires
       while the reference runs.
     - major
     - A reference-domain flop toggling every four reference cycles, synchronised into clk_sys.
     - open (logic bench).
   * - R10
     - A write to DIV while locked kept the old band and drove vctrl out of the window.
     - major
     - Any write to CTRL, DIV or an override while enabled restarts the sequence; N outside 5 to
       10 raises cal_fail.
     - open (logic bench).
   * - C1
     - The replica's 100 ps pulse through a ring-slope inverter becomes a runt at N = 5, and a 1 %
       duty signal parks the self-biased converter at its trip point, so it switches at the foot
       of the edge (about 100 ps early at 1 GHz) and can clock the PFD on noise.
     - major
     - The replica pulse is stretched to about half a reference period, keeping its leading
       edge, before the vring inverter; the converter's coupling time constant is far above 5 ns.
     - ``inj`` bench (refd delay), ``align`` bench.
   * - C2
     - The trim step starts before C1 has settled, so with the pump held the ring runs up to
       0.7 % off and the trim measures frequency error instead of delay.
     - major
     - Acquisition uses the N = 10 values of R1 and Icp at every N, and the pump is held only
       after about seven time constants.
     - open (logic bench, model).
   * - C3
     - Injection slows the settling of C1 (about 2.4 us at N = 10, k = 0.35), so a 2 us run can
       pass the spur row before the drift has settled.
     - major
     - The loop bench extrapolates the drift to its final value and reports how far the end of
       the run lies from it.
     - ``loop`` bench (settle figure).
   * - C4
     - A pause in the reference lets dn pull vctrl to zero, which stops the replica inverter on
       vring, so refd never returns and the loop never reacquires.
     - major
     - On loss of lock the sequencer drops lock, turns the pump and injection off, presets vctrl
       to vmid and restarts when reference-monitor edges return.
     - open (logic bench).
   * - C5
     - Changing to PLL-only after a failed trim, or during one, leaves the pump off, so lock never
       comes.
     - major
     - The no-restart exception holds only in the locked state; elsewhere a change to PLL-only
       restarts the sequence and clears cal_fail.
     - open (logic bench).
   * - C6
     - A 10-count limit on an end band rejects rings that the control window could still lock
       (for example a fastest band at 1170 MHz against a 1000 MHz target at N = 10).
     - major
     - The end-band limit follows what the control window can correct (16 counts).
     - open (logic bench).
