Design review
=============

The plan was reviewed before any circuit was designed, and a second time later, by reviewers who
read only the requirements and the plan. They worked concrete cases by hand and reported only
faults they could show. A third review reran the loop bench's decks after the logic and the model
had landed; its findings are rows V1 to V10. Each case below changed the design. The last column names the bench or run
that covers it; "open" means the part that will cover it is not built yet, and the case is listed
in ``signoff/pending``. Rows marked B were found by the project's own benches rather than by a
review.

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
     - ``lpf`` bench (R1 at each N); ``model`` bench (bandwidth and peaking rows at N = 5 and 10).
   * - R2
     - A kit flop clocked by div and sampling up reads "lead" only beyond 0.2 to 0.7 ns of skew,
       far outside the trim's reach, so every injection-assisted start would end in cal_fail.
     - blocker
     - Symmetric arbiter of cross-coupled kit NAND2 gates fed by up and dn, captured by a kit flop
       clocked from the reset-delay tap. Threshold within 10 ps of zero skew.
     - ``pfd`` bench (skew swept in 2 ps steps); the model bench measures the threshold at each corner.
   * - R3
     - The replica path lacked the pulse gate and driver and gave the replica converter a sharper
       edge than node 1, so the systematic offset left the trim range at the slow corner.
     - blocker
     - Replica holds copies of the pulse gate and driver loaded by a dummy injection gate, and an
       inverter on vring ahead of its converter. The whole-core alignment then showed the injected
       edge 85 ps ahead of the replica's, so the replica's delay line is fixed at code 0, not the
       middle code.
     - Block measurements of the ``model`` and ``loop`` benches (path delays of every trim code);
       ``model`` bench (lock_time_n5 at every corner, after an offset pair in the injection line
       moved the codes later); the one-code margin at the ends is open (``trim_onset_range``).
   * - R4
     - A sign search leaves up to one trim LSB, and the pump's balance offset is invisible to a
       trim done with the pump held. With k = 0.5 the drift reached 25 to 41 ps (-28 to -32 dBc).
     - major
     - LSB of 20 to 25 ps with a half-LSB offset during the search, pump match within 2 % and
       on-time under 0.5 ns (offset at most 10 ps), injection strength 0.2 to 0.35.
     - ``inj`` bench (LSB), ``cp`` bench (match, and the charge offset with slitx_pfd driving the
       pump, which was -42 ps before the pump's switch drivers were retuned), the model bench's
       c(θ) slope (k), ``loop`` bench (spur).
   * - R5
     - 20 mVpp of supply ripple through 20 dB of rejection moves the ring by 0.26 %, over the
       0.25 % limit.
     - major
     - LDO rejection of at least 30 dB at 1 MHz at the slow corner, 0.2 to 3 mA.
     - ``ldo`` bench (PSRR at 1 MHz); ``ripple`` bench (0.0084 % at slow).
   * - R6
     - With injection on, the pump sees only part of the drift, so vctrl settles with a time
       constant of several microseconds. A 2 us run from the PLL-only state reads the spur
       optimistic.
     - major
     - Transistor runs start from the band, vctrl and trim measured at their corner and print a
       settle figure.
     - ``loop`` bench (settling run and settle figure); ``make loop-long``: open.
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
     - ``logic`` bench (N = 10 at slow on band 0, a ring too slow in every band, trim offsets of -60
       and +65 ps).
   * - R9
     - Sampling the 100 MHz reference with the 50 MHz system clock aliases, so loss of lock fires
       while the reference runs.
     - major
     - A reference-domain flop toggling every four reference cycles, synchronised into clk_sys.
     - ``logic`` bench (2:1 with coincident edges, 100 ppm fast for 200 us, reference stopped high
       and low); ``tests/test_counter.py``.
   * - R10
     - A write to DIV while locked kept the old band and drove vctrl out of the window.
     - major
     - Any write to CTRL, DIV or an override while enabled restarts the sequence; N outside 5 to
       10 raises cal_fail.
     - ``logic`` bench (DIV 5 to 10 and 10 to 5 while locked, DIV = 11); sequencer slip fault.
   * - C1
     - The replica's 100 ps pulse through a ring-slope inverter becomes a runt at N = 5, and a 1 %
       duty signal parks the self-biased converter at its trip point, so it switches at the foot
       of the edge (about 100 ps early at 1 GHz) and can clock the PFD on noise.
     - major
     - The replica pulse is stretched to about half a reference period, keeping its leading
       edge, before the vring inverter; the converter's coupling time constant is far above 5 ns.
     - ``inj`` bench (refd delay); the model bench's path delays.
   * - C2
     - The trim step starts before C1 has settled, so with the pump held the ring runs up to
       0.7 % off and the trim measures frequency error instead of delay.
     - major
     - Acquisition uses the N = 10 values of R1 and Icp at every N, and the pump is held only
       after about seven time constants.
     - ``logic`` bench (lock point 50 mV under vmid at N = 5, hold drift in every lock case).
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
     - ``logic`` bench (10 us reference pause while locked).
   * - C5
     - Changing to PLL-only after a failed trim, or during one, leaves the pump off, so lock never
       comes.
     - major
     - The no-restart exception holds only in the locked state; elsewhere a change to PLL-only
       restarts the sequence and clears cal_fail.
     - ``logic`` bench (PLL-only after a failed trim and during the trim).
   * - C6
     - A 10-count limit on an end band rejects rings that the control window could still lock
       (for example a fastest band at 1170 MHz against a 1000 MHz target at N = 10).
     - major
     - The end-band limit follows what the control window can correct (16 counts).
     - ``logic`` bench (target midway between the end band and its neighbour).
   * - L1
     - Injection only removes charge from node 1, so its correction is a curve c(θ) with a dead
       zone, not a constant fraction of the error. The first alignment runs were read before the
       ring had locked, and the closed loop settled with 15 ps of drift a cycle (-31.1 dBc).
     - blocker
     - c(θ) is measured at each corner and drives the model and the settling run. The trim is made
       with the pump held after one extra down charge, so the ring locks on the advancing side.
     - ``model`` and ``loop`` benches (c(θ) sweep in the block measurements); ``logic`` bench
       (hold drift and trim cases); ``loop`` bench (ref_spur at every corner).
   * - L2
     - The plates of switched-off bank capacitors float, so the ring period drifts by about 0.2 %
       over the first 300 ns and early readings are off.
     - major
     - Each plate has a PMOS tie to its own ring node, gated by the band bit, so a switched-off
       capacitor holds no DC voltage and carries no signal current. The ring is 3 to 5 % slower.
     - ``make ring-drift`` (outside CI: period within 0.0006 % from 30 to 300 ns at tt and slow,
       against 0.13 % before); ``osc`` bench (range and overlap).
   * - L3
     - With the pump held, vctrl moved by 1.5 mV in 20 ns, worth 7 ps a cycle at 2.92 GHz/V, of
       the order of the locking range.
     - major
     - The sequencer holds the pump only after the loop has settled for six windows, and the
       extra down charge detunes the ring by about 8 ps a cycle, above the hold error.
     - ``logic`` bench (hold drift under 0.6 ps a cycle in every injection-assisted case).
   * - L4
     - The loop values were sized for 2 GHz/V, but the whole core gives 2.92 GHz/V at tt.
     - major
     - The model takes the measured band curves at each corner and recomputes bandwidth and
       peaking at N = 5 and 10.
     - ``model`` bench (bandwidth and peaking rows).
   * - L5
     - CI took 104 of its 120 minutes, because the loop bench ran whole-core settling runs and
       ``align`` and ``injk`` repeated its presets.
     - blocker
     - One script serves the ``model`` and ``loop`` benches. The loop uses the two-run form: a
       settling run with a behavioural ring and divider, then a short transistor run started in
       lock. Every command bench prints cpu_min. The loop bench measures only the N = 10 blocks
       that it reads, and the band and c(θ) runs are thinned. The settling run ends at 2.0 us,
       the transistor run is 34 reference cycles, the converters' start stops at 9 ns, CI starts
       every bench at once, the benches beside the loop run at nice 19 and the tt and slow loop
       benches at nice 4, and the free-running start that places the transistor run runs from the
       settling run's state 0.25 us before its end while that run finishes
       (``doc/failures/ci-wall-time.md``). The last clean-clone CI took 22 minutes on the stock
       ngspice, 16 of spec and 5.4 of faults.
     - CI wall time and each bench's cpu_min; ``make loop-long`` keeps the whole transistor
       settling run; the settle figure and the osc bench's CPU at fast are open
       (``loop_settle``, ``osc_bench_cpu``).
   * - L6
     - Decks run outside signoff missed its ngspice initialisation, so the ring ran 2.3 % slower
       at tt.
     - major
     - Scratch runs write signoff's initialisation beside each deck.
     - ``bench/simrun.py`` (scratch runs); the failure note on the replica offset is corrected.
   * - L7
     - The pump's charge offset moves by about -220 ps/V around vmid and is -26 ps at icp 5.
     - major
     - The model takes the offset measured at icp 5 and 10 at each corner, and the trim is made at
       the programmed N's pump current.
     - ``model`` bench (offset at icp 5 and 10); ``make spur-drift`` (Spur against drift,
       ``doc/spur_drift.rst``): the spur holds at the model's lock points at N = 5 and 10 at every
       corner, and at N = 5 with one trim step more drift; circuit fix: open
       (``pump_balance_offset``).
   * - L8
     - Band 0 runs at about 2.0 GHz at vmid at the fast corner, so the divider and the counter
       must work there.
     - major
     - The divider bench runs at 2.0 GHz at every corner, and the counter is tested at 400 MHz.
     - ``div`` bench; ``tests/test_counter.py``; flow slack: open.
   * - L9
     - The fixed steps added to 19.9 us at the slow corner.
     - major
     - C1 is preset directly, the band search uses 32-cycle windows, and the sequence is timed in
       the model.
     - ``model`` bench (lock_time rows); ``logic`` bench (14.5 us in every lock case).
   * - L10
     - A failure note named a schematic generator that the project does not hold.
     - minor
     - The note is corrected.
     - reading the tree.
   * - L11
     - The replica's ring-stage copy on vring draws a charge packet once per reference cycle, so
       vring carries 1.43 mV of 100 MHz ripple (about -33.5 dBc alone).
     - blocker
     - The copy runs on vrep, the output of a second slitx_ldo on the bias cell's ibbuf, so vring
       carries 0.46 mV at 100 MHz instead of 1.72 mV (200 ns whole-core runs at tt).
     - ``loop`` bench (spur at every corner); ``tests/test_replica_supply.py``; ``make spur-drift``
       (Spur against drift, ``doc/spur_drift.rst``): the spur against the drift at two trim codes at
       every corner, which sets the drift budget at 6.65 ps per cycle (fast corner); the drift over
       that budget is open (``drift_budget``).
   * - L12
     - Trimming at icp 10 and running at icp 5 moves θ by 29 ps.
     - major
     - The trim is made at the programmed N's icp and R1.
     - ``logic`` bench (trim at N = 5 with icp 5).
   * - L13
     - A reference that starts after enable, or pauses during calibration, ended in cal_fail.
     - major
     - The reference monitor is watched in every state, and the sequence restarts when edges
       return.
     - ``logic`` bench (reference 20 us late, gap during the trim).
   * - L14
     - The ripple bench could not run at 1.0 GHz at both ends of the middle half of the window at
       slow.
     - minor
     - The ripple bench runs at the slow corner's 1.0 GHz lock point, which it finds itself.
     - ``ripple`` bench.
   * - L15
     - The README's main command ends in a make error while rows are open, which reads as a broken
       install.
     - minor
     - The README says what the exit status means.
     - the README's two commands on a clean clone.
   * - B1
     - Under mismatch at slow the buffered duty reached 54.20 %, and with the output driver
       skewed to centre it, 44.90 %, because the minimum-size second converter inverter turned
       the slow edges of its input into a duty error that the converter's feedback does not see.
     - major
     - The second and third converter inverters are wider (I2 1.68/0.15 and 5.04/0.15 um, I3
       1.68/0.15 and 5.0/0.15 um) in every converter and in the replica's copy, and MO2N is
       3 x 2.5/0.15 um. The loop on the converged control keeps its rows with them (V2,
       ``doc/attempts/duty.md``).
     - ``duty`` bench (16 samples at every corner); ``buf`` bench.
   * - T1
     - After a 30 ps reference step the transistor run held the offset 4 to 7 ps short of its
       start, and over 40 ns at fast its step control put the ring's edges 24 ps late against
       5 ps steps.
     - major
     - Every whole-macro run takes truncation tolerance 1 and a 5 ps limit, and the step response
       is the step run less a lock run from the same start (V1, V3,
       ``doc/failures/transistor-run-timestep.md``).
     - ``loop`` bench (lock and step runs); ``make convergence``.
   * - V1
     - The transistor runs' step control was not converged: the tt lock figure read 0.98 ps with
       the default truncation tolerance and a 20 ps limit and 4.34 ps with tolerance 1 and 5 ps,
       and the band, c(θ) and path runs behind the settling run moved by 0.07 to 0.14 %, 2.4 to
       4.8 ps and 0.5 to 3.0 ps.
     - blocker
     - Every whole-macro run takes truncation tolerance 1 and a 5 ps limit, the c(θ) runs and the
       lock band's two points around the lock point 2.5 ps, the path runs 5 ps, each the control
       that halving confirmed (``doc/convergence.rst``). The other band points only choose a band
       and keep a 48th of the period. The settling run has no confirmed control
       (``settle_run_timestep``).
     - ``loop`` and ``model`` benches on these controls; ``make convergence`` for the half-step
       confirmation.
   * - V2
     - The transistor run did not start in lock: without a step its offset walked 14 to 18 ps
       over 33 cycles, so the lock figure measured a relaxation.
     - blocker
     - The handoff is made in frequency from a start with the PFD idle, the converters and the
       replica start from their settled state, the first reference edge comes when the divider
       can answer it, and the settling run and placement use the divider's delay from an
       injected fall (``doc/failures/loop-handoff-start.md``). The lock run reads its last 20 of
       35 cycles. Its offset now walks 0.38 to 0.53 ps over the window, and the transistors lock
       0.8 to 4.0 ps a cycle from the settling run's drift (``loop_handoff_walk``).
     - ``loop`` bench lock run at every corner (offset_walk_ps).
   * - V3
     - The lock window held the step's recovery and the handoff's walk, and so did the model
       comparison.
     - major
     - A lock run without a step and a step run from the same start, side by side; the
       transistors' response is the step run less the lock run, the model's its stepped run less
       its unstepped run.
     - ``loop`` bench (lock_ps from the lock run, step_error_pct from the difference).
   * - V4
     - At slow the model's first two cycles after the step were 5 to 6 ps short of the
       transistors'.
     - major
     - The model moved the fall that the pulse meets by the whole of c(θ); it now moves it by that
       fall's own measured advance (``doc/failures/model-met-fall.md``), and slow reads 15.3 %.
       On the schematic the step comparison missed at fast by 0.14 % (20.1 %), where the model's
       first cycle after the step moved 6 ps further than the transistors'; on the extracted
       ring it is met at every corner, with 0.28 % to spare at fast (``settle_met_fall`` keeps
       the cause open).
     - ``loop`` bench at every corner; ``make loop-n5`` for N = 5.
   * - V5
     - The duty row was not run in CI, because every mismatch sample repeated a band search.
     - major
     - Each sample makes one free run and one vctrl and reference-delay step from the corner's
       nominal lock point; the converter sizes of the third duty attempt are judged again on
       the converged loop.
     - ``duty`` bench, 16 samples at every corner.
   * - V6
     - The trim's extra down charge existed only in the model.
     - major
     - slitx_cp moves one unit current from vctrl onto C1's lower plate while dnx is high, with R1
       bypassed; slitx_lpf exposes that plate and slitx_core wires dnx.
     - ``cp`` bench (dnx charge per corner); ``model`` and ``logic`` benches.
   * - V7
     - The noise budget left out the injection path, divider, PFD, replica path and buffer.
     - major
     - Each source from .noise at its edge's bias point, through its own transfer from the
       model's per-cycle map, with a common delay counted once and the buffer all-pass.
     - ``model`` bench noise budget at tt; ``doc/phase_noise.png``.
   * - V8
     - Timings taken with the faster ngspice of a working shell understate CI's by 4 to 9 times.
     - major
     - CI's time and each bench's time-out come from runs with the stock build.
     - ``.ci/run`` with ``FARM_NGSPICE=0``.
   * - V9
     - The converged control costs 2 to 3 times the old one, so CI could not hold its budget
       unchanged.
     - blocker
     - Block runs in parallel, the lock and step runs side by side, the step run stopped 20
       cycles after its step, band points that only choose a band at their old control, and
       time-outs from stock-build runs. The clean-clone CI took 51 minutes on the stock build;
       the loop, model, osc and ripple benches stay over their CPU budgets (``loop_bench_cpu``,
       ``model_bench_cpu``, ``osc_bench_cpu``, ``ripple_bench_cpu``).
     - ``.ci/run`` wall time and each bench's cpu_min with the stock build.
   * - V10
     - The trim's held pump was checked only where it could not fail.
     - major
     - The block measurements read the dnx charge, the charges of the en and dnx edges and the
       held pump's current at every corner, and the model prints the error they put on vctrl
       over the trim.
     - ``cp`` bench; ``model`` bench (hold_error_mv).
   * - B2
     - The extracted ring's band 0 runs 28 % under 1.0 GHz at vmid at the slow corner (715 MHz),
       past the 8 counts that the band search allowed an end band, so every start at slow and
       N = 10 ended in cal_fail. At fast, band 7 lies 7 % over 500 MHz at vmid, so the range
       cannot be met near vmid at every corner on the drawn ring.
     - blocker
     - The band search lets an end band miss by 12 counts of 32, and acquisition moves vctrl to
       the lock point (1.02 V at slow). The layout went from three plate columns a slice to two,
       with shorter tracks.
     - ``logic`` bench (band 0 at 70 % locks, at 55 % ends in cal_fail); ``model`` and ``loop``
       benches at slow on the extracted ring.
   * - V11
     - A clean-clone CI of the drawn ring on a host of the same kind with only the stock ngspice
       spent 2.2 to 2.4 times the CPU of the landing's own CI and ran 119 minutes. The model,
       ripple and 15 duty runs passed their time-outs, and the pump fault failed as a fault
       because its row had no value without it either.
     - blocker
     - The pump fault is caught by the row pump_current on a two-point pump bench, the model
       bench measures its 500 MHz c(θ) row on 9 points, the duty bench presets its regulator and
       reads its free run earlier, and every niced bench's time-out is at least 2.5 times its
       wall time in CI (``doc/failures/ci-slow-host.md``, ``doc/ci_cost.rst``). The run still
       does not fit 60 minutes on such a host (``ci_slow_host`` in ``signoff/pending``).
     - ``.ci/run`` wall time, each bench's cpu_min and wall time (README cost table); the
       ``pump`` bench under the pump fault.
   * - B3
     - The div count's 9-bit increment missed the 2.5 ns div period (band 0 at vmid, fast corner,
       N = 5) by 0.88 ns on the slow Liberty with a 5 % derate after the stock flow's repair, so
       the flow's setup row could not be met.
     - major
     - The upper five bits step on a carry out of the low four, registered one div edge early;
       the count sequence is unchanged (``doc/failures/flow-div-count-carry.md``).
     - ``flow`` bench (setup_slow); ``logic`` bench; ``tests/test_counter.py``.
   * - B4
     - On the extracted ring one pulse removes k = 0.174 and 0.133 of the timing error at tt and
       slow, under the 0.2 that the injection device was sized for, so pull-in at slow is slower
       than planned and the jitter gain of injection is smaller.
     - major
     - None yet (``ring_injection_strength`` in ``signoff/pending``). A sharper pulse into an lvt
       injection device reaches k = 0.239 / 0.207 / 0.260, but moves the N = 5 lock point at slow
       past the last trim code, so it needs the trim's reach extended and the model and loop run
       again (``doc/failures/inj-pulse-edge.md``, ``doc/attempts/ring_injection_strength.md``).
     - ``make ring-strength``; the ``model`` bench at slow (lock_time_n5); ``loop`` and ``duty``
       benches.
   * - B5
     - The noise budget reads the injection strength at a fixed 9 ps drift, while the tt runs
       settle at 11.4 to 12.3 ps (model bench and loop lock run). Read there, k is 0.208 and the
       jitter gain 2.49 dB in place of 2.15 dB.
     - minor
     - None yet; the budget keeps 9 ps and the jitter estimate is the larger of the two.
     - ``model`` bench at tt (jitter estimates).
   * - B6
     - On the extracted ring the settling run ends at θ of −20.6 to −33.1 ps, where its
       behavioural ring moves the met fall by c(θ) while the transistors and the model move it by
       its own advance, so the lock run starts from a state the transistors do not hold.
     - major
     - The settling run's divider leaves out c(θ) less the met fall's own advance until div is
       high, θ is read against the free-running falls, and each pulse's advance is summed exactly
       (``doc/failures/loop-settle-met-fall.md``).
     - ``tests/test_pll.py`` (met row, deck); ``loop`` bench (settle_pct, offset_walk_ps,
       step_error_pct).
   * - B7
     - The trim step's balance of process against temperature through the plate level and A3's
       trip point reverses at the crossings, giving 35.1 ps at slow and cold and 16.3 ps at fast,
       hot and low supply, against 20 to 25 ps. One more step of drift puts the spur estimate over
       -35 dBc.
     - major
     - None yet. Sizing was swept without success (``doc/attempts/inj_lsb_slow.md``); a second
       compensation of A3's trip point or a calibrated step is needed.
     - ``inj`` bench at the crossings (``make crossings``); the model at the crossings has not been
       run.
   * - B8
     - slitx_buf's AC-coupled converter gives extra divclk edges on a ring under about 5 MHz
       (bands 1 to 3 at 0.6 V, slow and cold), so a loop whose vctrl fell that far would see a fast
       ring and pump further down.
     - moderate
     - None yet (``crossing_osc_slow_cold`` in ``signoff/pending``). A hold resistor met the osc
       rows at slow and cold but moved the duty to 44.6 to 57.6 %, and Schmitt stages added delay
       or failed at 1.0 GHz (``doc/attempts/crossing_osc_slow_cold.md``). The band search runs at
       vmid, where the slowest band runs near 177 MHz, so the sequencer never counts these edges.
     - ``osc`` bench at slow and cold.
   * - B9
     - The preset took 2.3 us at tt and 8.98 us at slow and cold to bring vctrl within 20 mV of
       vmid, against the 1.4 us regulator-up step, because R1 C1 and a standard transmission gate
       near mid-rail slowed it.
     - major
     - The preset now bypasses R1 with an NMOS to vss on c1b and drives vctrl through an lvt
       transmission gate: 0.82 / 1.16 / 0.59 us at tt / slow / fast and at most 1.05 us at the
       crossings, with the bias running (``doc/attempts/vmid_preset_time.md``).
     - ``bias`` bench (vmid_charge_us); ``cp`` bench.
   * - B10
     - The PFD's lead latch, fed from the flop outputs, spread its threshold by about 10 ps rms
       under mismatch and put a gate on upq and dnq, so the on-time at slow was 503 to 507 ps.
     - major
     - The latch takes refd and div directly with nand2_4 gates: on-time 494 ps at slow and 16
       mismatch samples at tt within -4.4 to +5.9 ps. It must see both inputs low before each
       comparison, which holds near lock, where the sequencer reads it.
     - ``pfd`` bench; lead threshold and on-time in the ``model`` bench's block measurements.
   * - B11
     - The band runs of the block measurements and the osc bench read a ring whose converter inputs
       were still settling with a 30 to 45 ns time constant, so band figures lay up to 0.09 % off
       and moved with the reading window, more than the 0.005 % band tolerance.
     - minor
     - The converter inputs are preset from the seed band's run, and the timing runs read from
       20 ns (``doc/failures/band-run-converter-start.md``).
     - Band part of ``make convergence``; the period change that the ``model`` and ``loop`` benches
       print for each band run; ``osc`` bench.
   * - B12
     - The replica supply sat 3 to 5 mV above vring at light load, and the copy's packets on vrep
       reached vctrl through the replica regulator's input pair, raising vctrl's 100 MHz component
       by 60 % at fast, where the spur has least margin.
     - moderate
     - A diode load on vrep (xrepload) that draws the ring's current density, and an RC of about
       90 kOhm and 0.1 pF ahead of the replica regulator's input (xrepin, xrepinc)
       (``doc/failures/replica-supply-packets.md``).
     - ``tests/test_replica_supply.py``; ``loop`` bench (spur at every corner, power at tt).
   * - B13
     - The model's out ran at the free-running ring's frequency, 0.12 to 0.21 % below N times the
       reference, its preset was a budget source rather than the measured drive, and its C2 left out
       the two regulators' inputs on vctrl.
     - minor
     - out rises a measured path after each corrected fall of the ring, the preset follows the
       measured drive curve, and C2 is read on a filter copy loaded with both regulators.
     - ``tests/test_model.py`` (out, preset); ``lpf`` bench (c2_loaded_pf); ``model`` bench.
   * - B14
     - The buf bench failed its own tuning at slow and cold, because the extracted ring runs near
       500 MHz at 0.95 V there and showed too few rises in the tuning window.
     - minor
     - A tuning run with too few rises raises the ring supply and goes on; the final run's checks
       still fail a ring that cannot reach 1 GHz.
     - ``buf`` bench at slow and cold (``make crossings``).
