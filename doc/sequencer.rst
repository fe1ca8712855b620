Start-up sequence and modes
===========================

slitx_ctrl brings the analog macro from power-up to lock and keeps it there. It runs on clk_sys,
a 50 MHz clock of the chip that is asynchronous to the reference, and it drives every enable and
code of the macro. You control it through eight registers and read its progress in STATUS. The
logic is synthesisable SystemVerilog under ``rtl/``: the sequencer and register block
(slitx_ctrl), the frequency counter and lead accumulator (slitx_counter), the reference monitor
(slitx_refmon) and two synchronisers.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk_sys
     - in
     - 50 MHz chip clock, asynchronous to the reference
   * - rst_n
     - in
     - Asynchronous reset, active low. Each clock domain releases it through its own synchroniser.
   * - refclk
     - in
     - 100 MHz reference (the macro's ref pin)
   * - div
     - in
     - Divider output of the macro
   * - lead
     - in
     - Arbiter output of the macro, high while the skew div minus refd is above its threshold
   * - cfg_addr[2:0], cfg_wdata[7:0], cfg_we
     - in
     - Register bus, written on the rising edge of clk_sys
   * - cfg_rdata[7:0]
     - out
     - Register read data, a direct decode of cfg_addr
   * - en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass
     - out
     - Macro enables (see the state table)
   * - rstb
     - out
     - Divider reset, active low
   * - dnx
     - out
     - Request for one fixed extra down pulse, high for one clk_sys cycle
   * - n[3:0]
     - out
     - Divide ratio
   * - rsel[3:0]
     - out
     - R1 select of the filter, R1 = 57.5 kOhm / rsel
   * - icp[3:0]
     - out
     - Pump current code, Icp = icp x 1.5 uA
   * - band[2:0], trim[2:0]
     - out
     - Ring band (0 is the fastest) and injection delay trim
   * - lock, lol, cal_fail
     - out
     - Lock, sticky loss of lock, calibration failure

Every output except cfg_rdata comes straight from a flop clocked by clk_sys, so the enables and
codes change on clk_sys edges and never glitch.

Normal operation
----------------

Write DIV with the divide ratio first, then write CTRL with enable set and the mode you want. The
sequence starts on the write to CTRL and runs the steps below. Frequency decisions use windows of
the frequency counter, which counts div edges over a fixed number of reference cycles. A window of
W reference cycles counts W edges when the ring runs at exactly N x 100 MHz, whatever N is.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Step
     - Action
     - Duration
   * - Regulator up
     - Bias and LDO on, preset charges C1 towards vmid, pump and injection off, divider held in reset.
     - 70 clk_sys cycles (1.4 us), sized for the slow corner with the bias already running
   * - Band search
     - Binary search over band[2:0] at vmid on band windows, from code 4 down the bits. One more
       window is then taken on the neighbour of the last code, on the side the last decision
       points to, and the code whose count is nearer the target is kept (the faster code on a
       tie).
     - 4 band windows (about 2.2 us)
   * - Acquire
     - Preset released, pump on with rsel = 10 and icp = 10 at every N, until a window is within
       one count of the target.
     - 1 to 8 lock windows
   * - Settle
     - rsel = 10 and icp = 10 held for 5 more windows while C1 settles, then one window on
       rsel = N and the programmed icp. Every window must be within one count, and a window that
       misses starts the run of 5 again. PLL-only mode and the trim override take only the last
       window.
     - 6 lock windows (5.0 us), at most 13
   * - Kick
     - dnx high for one cycle with the pump still on. The pump stays on for 4 clk_sys cycles so the
       extra down pulse is delivered before the hold.
     - 4 clk_sys cycles (80 ns)
   * - Trim
     - Pump held (en_cp low), injection on, rsel and icp of the programmed N. Binary search over
       trim[2:0] for the code where lead changes sign, then one more window on the neighbouring
       code, as in the band search. Of the two codes, the one whose lead count is nearer half its
       samples is kept. On a tie the code nearer the end of the range is kept (the lower code for
       the pairs 0 and 1 up to 3 and 4, the higher for 4 and 5 up to 6 and 7), so that both end
       codes can be reached.
     - 4 trim windows (about 3.3 us)
   * - Locking
     - Pump on, injection on. Two windows in a row within one count raise lock.
     - 2 to 8 lock windows
   * - Locked
     - Windows run back to back. A window that misses the target by two counts or more is loss
       of lock.
     - until a fault or a register write

PLL-only mode goes from settle straight to locking and never turns injection on. With the trim
override set, injection-assisted mode also skips the kick and the trim and runs with the trim
code of the TRIM register. With the band override set, the band search is skipped and the band
code of the BAND register is used.

The shortest sequence, with every step ending on its first chance, takes the times below,
counted from the write to CTRL. They were read from the logic bench (``python3 bench/logic.py``,
slitx_ctrl around the real-number model on the typed parameter sets), and every injection-assisted
case of that run locked 13.98 to 14.52 us after the write at the three corners. The lock time that
the specification limits is the one measured by the model bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Injection-assisted (us)
     - PLL-only (us)
   * - Regulator up
     - 1.40
     - 1.40
   * - Band search
     - 2.16
     - 2.16
   * - Acquire
     - 0.84
     - 0.84
   * - Settle
     - 5.04
     - 0.84
   * - Kick
     - 0.08
     -
   * - Trim
     - 3.28
     -
   * - Locking
     - 1.68
     - 1.68
   * - Total, with the write and the first output flop
     - 14.52
     - 6.96

Settle before the trim
----------------------

The trim holds the pump, so the ring then runs on C1 alone, and whatever error C1 still carries
adds to the detuning of the kick. At 2.92 GHz/V, 0.1 mV on C1 moves the ring by about 3 ps a
reference cycle, which is a third of the kick's detuning. While the pump runs, the loop is
frequency-locked and a C1 error only shows as a phase offset at the PFD that decays with it, so the
counts do not see it. With the pump held, a drift of 3 ps a cycle would need about 3300 reference
cycles to change a count by one. Lead does not measure the error either. The settled skew lies at
minus the pump's charge offset, a few ps off the arbiter's threshold at icp 10 and 26 ps off at icp
5 (tt), and C1 settles from one side without overshoot. Lead holds one value in every window and
changes only if the threshold happens to lie between the skew's start and its settled value, by
which time the error is already below 0.03 mV in the typed parameter sets. The settle step is
therefore a fixed run of windows on the acquisition values, whose R1 C1 is the shortest of any N
(0.75 us at the slow corner).

Counted from the release of the preset, the acquire window and the 5 settle windows give 5.0 us, or
6.8 R1 C1 at the slow corner. The last window, on the programmed N's values, lets the loop take up
the step in the pump's charge offset between icp 10 and the programmed icp. At N = 5 that step
moves the skew by 25 to 30 ps, and it settled within 0.2 us at tt and slow (the logic bench's N = 5
cases with a probe of the skew added).

In the logic bench run above, the ring's free-running drift when the kick was requested stayed
within 0.54 ps a reference cycle in every injection-assisted case. The worst was the case with
1.0 GHz midway between bands 0 and 1 at the slow corner, whose lock point lies 62 mV under vmid.

Counter windows
---------------

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Window
     - Settle (reference cycles)
     - Gate (reference cycles)
     - Target count
     - Used in
   * - band
     - 4
     - 32
     - 32
     - band search
   * - lock
     - 2
     - 64
     - 64
     - acquire, settle, locking, locked
   * - trim
     - 32
     - 32
     - 32 lead samples
     - trim

Each window also carries about 18 reference cycles for the handshake. The sequencer raises a
request, which reaches the reference domain through a two-flop synchroniser. There the counter is
cleared, the settle cycles pass, and the gate opens for the gate cycles. The div domain sees the
gate through its own two-flop synchroniser and counts div edges into a 9-bit binary counter with a
Gray-coded copy. The upper five bits step on a carry out of the low four that is registered one
div edge early, so that the counter meets the 2.5 ns div period at the slow corner. Four reference cycles after the gate closes, the reference domain returns an
acknowledge, and the sequencer takes the Gray count through a two-flop synchroniser. The count
cannot wrap, because it would need div above 800 MHz, twice what the divider reaches at N = 5.
The count is cleared asynchronously from the reference domain, so a ring that does not run reads
zero.

Lead is sampled on every rising edge of refclk through two flops and accumulated over the gate. In
the trim, a code is taken as late when more than half of its 32 samples are high.

The band search counts a band as fast when its count is at least the target. The trim search
takes a code as early when lead is low for most of its samples. Because band 0 is the fastest
band, and a higher trim code delays the injection pulse, both searches move to the higher code
after a fast or early decision.

Reference monitor
-----------------

A flop in the reference domain toggles every four reference cycles, and clk_sys sees its edges
through a two-flop synchroniser. The reference counts as missing after 6 clk_sys cycles with no
edge, so a reference that stops high or low is flagged at most 10 clk_sys cycles after its last
edge. In normal operation an edge arrives every 2 clk_sys cycles, or 3 when a synchroniser
resolves late, so a reference at exactly twice clk_sys with coincident edges, or 100 ppm away, is
never flagged. After reset the reference counts as missing until the first edge arrives.

States
------

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 8 8 8 8 8 8 14

   * - Code
     - State
     - en_bias
     - en_ldo
     - preset
     - en_cp
     - en_inj
     - en_buf
     - bypass
     - rstb
     - rsel, icp
   * - 0
     - off
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - N
   * - 1
     - regulator up
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
     - N
   * - 2
     - band search
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - N
   * - 3
     - acquire
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 10
   * - 4
     - settle
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 10, then N
   * - 5
     - kick
     - 1
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - N
   * - 6
     - trim
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - N
   * - 7
     - locking
     - 1
     - 1
     - 0
     - 1
     - mode 0
     - 1
     - 0
     - 1
     - N
   * - 8
     - locked
     - 1
     - 1
     - 0
     - 1
     - mode 0
     - 1
     - 0
     - 1
     - N
   * - 9
     - reference wait
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - N
   * - 10
     - calibration failed
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1
     - N
   * - 11
     - bypass
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
     - N

The outputs follow the state one clk_sys cycle later. In the rsel, icp column, N stands for rsel =
N and icp = N, or the ICP register's code when its override is set. dnx is high only in the first
cycle of the kick. lock is high in the locked state, and cal_fail in the calibration failed state.
n, rsel and icp take a new N or ICP code only when the sequence starts, while the divider is held
in reset.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 40 16 16

   * - Address
     - Name
     - Bits
     - Field
     - Access
     - Reset
   * - 0
     - CTRL
     - 0
     - enable
     - read, write
     - 0
   * -
     -
     - 2:1
     - mode: 0 injection-assisted, 1 PLL-only, 2 reference bypass, 3 acts as bypass
     - read, write
     - 0
   * -
     -
     - 3
     - restart, reads 0
     - write
     - 0
   * - 1
     - DIV
     - 3:0
     - n, divide ratio 5 to 10
     - read, write
     - 10
   * - 2
     - ICP
     - 3:0
     - icp code used when the override is set
     - read, write
     - 10
   * -
     -
     - 7
     - override
     - read, write
     - 0
   * - 3
     - BAND
     - 2:0
     - band code used when the override is set
     - read, write
     - 4
   * -
     -
     - 7
     - override
     - read, write
     - 0
   * - 4
     - TRIM
     - 2:0
     - trim code used when the override is set
     - read, write
     - 4
   * -
     -
     - 7
     - override
     - read, write
     - 0
   * - 5
     - STATUS
     - 0
     - lock
     - read
     - 0
   * -
     -
     - 1
     - lol, sticky. Any write to STATUS clears it.
     - read, write to clear
     - 0
   * -
     -
     - 2
     - cal_fail
     - read
     - 0
   * -
     -
     - 3
     - reference missing
     - read
     - 1
   * -
     -
     - 7:4
     - state code (see States)
     - read
     - 0
   * - 6
     - RESULT
     - 2:0
     - band found by the last band search
     - read
     - 0
   * -
     -
     - 3
     - band found is valid
     - read
     - 0
   * -
     -
     - 6:4
     - trim found by the last trim search
     - read
     - 0
   * -
     -
     - 7
     - trim found is valid
     - read
     - 0
   * - 7
     - COUNT
     - 7:0
     - count of the last window of any kind, 255 when it is higher
     - read
     - 0

Unlisted bits read as zero and ignore writes. When the ICP override is clear, icp follows N. The
valid bits of RESULT clear when a sequence starts.

Restarts and modes
------------------

A write to CTRL, DIV, ICP, BAND or TRIM while enabled restarts the sequence from regulator up and
clears cal_fail. A write to CTRL with enable clear turns everything off at once. The one write that
does not restart is a change from injection-assisted to PLL-only mode in the locked state, with
restart clear, which only turns injection off and keeps lock. Leaving injection-assisted mode in
any other state restarts the sequence like any other write.

In reference bypass the ring and LDO are off and the buffer passes the reference to out. The
reference monitor is ignored there.

Loss of lock and reference loss
-------------------------------

The reference monitor is watched in every step of the sequence. While the reference is missing,
the sequencer waits in the reference wait state with preset on, the pump and injection off and no
step timer running. When edges return it restarts from regulator up, because vctrl must be back at
vmid before a band window means anything. A reference that starts late, or pauses during a
calibration, therefore never ends in cal_fail.

In the locked state, a window that misses by two counts or more, or a missing reference, is loss
of lock. lock falls, lol is set and stays set until you write STATUS, the pump and injection turn
off and the preset takes vctrl back to vmid. The sequence then restarts from regulator up, or from
the reference wait while the reference is still missing. lol is set only for the loss of a lock
that was held.

Calibration failure
-------------------

cal_fail rises, with the pump and injection off and the preset on, in any of these cases:

* N outside 5 to 10 when the sequence starts.
* The band search ends on band 0 with a count more than 12 below the target (the ring is too slow
  in every band), or on band 7 with a count more than 12 above it. The drawn ring cannot bring
  both ends of the range near vmid at every corner: at slow, band 0 runs 28 % under 1.0 GHz at
  vmid and locks at 1.02 V, and at fast band 7 runs 7 % over 500 MHz. Acquisition moves vctrl to
  such a lock point, so an end band may miss by up to 12 counts of 32.
* The trim ends on code 0 with lead late at both measured codes, or on code 7 with lead early at
  the measured end code. The trim fails only on a sign that never changes over measured end codes.
* Acquire or locking runs 8 windows without meeting its condition, or the settle step runs 13.
* A window does not end within 255 clk_sys cycles while the reference is present.

The sequencer then waits. A write to CTRL, DIV, ICP, BAND or TRIM starts it again.

Checks
------

``make rtl`` lints the logic with Verilator (``-Wall``) and synthesises it with Yosys, and fails on
any warning of the lint, any latch or any error. The only waiver is for bits 6:4 of cfg_wdata,
which carry no register field.

The reset test (``python3 bench/reset.py``, the ``reset`` bench) runs ``bench/reset_tb.sv`` in
Icarus. It holds rst_n low with clk_sys and refclk running and releases it, then checks all 17
outputs other than cfg_rdata, and cfg_rdata at each of the 8 addresses, for any x or z bit, both in
reset and 40 clk_sys cycles after release. It prints ``unknown_outputs``, the number of those 25
that were unknown at either time. ``tests/test_reset.py`` tests the script.

``tests/test_counter.py`` runs the frequency counter and the reference monitor in Icarus on known
inputs: div at 80, 100, 125 and 400 MHz, a stopped ring, lead high, low and alternating, clk_sys at
exactly half the reference with coincident edges and 100 ppm either way, and the reference stopped
high and low at four phases of its cycle.
