Slitx datasheet
===============

Slitx is an injection-locked ring PLL for SKY130 at 1.8 V. It multiplies a 100 MHz reference by an
integer N from 5 to 10 and gives a 500 MHz to 1.0 GHz transmit clock for a serializer. A charge-pump
PLL holds the free-running frequency of a three-inverter ring, and a short pulse made from each
reference edge turns on an NMOS in parallel with the pull-down of the first stage, so the ring's
edge is pulled back into line once per reference cycle. You receive it as an analog macro
(slitx_core), its start-up logic in synthesisable SystemVerilog (slitx_ctrl), and a real-number
model of the macro for top-level simulation. The document Integrating Slitx tells you how to place,
connect and bring it up.

Features
--------

* Output of 500 MHz to 1.0 GHz from a 100 MHz reference, N = 5 to 10, into 100 fF.
* Injection-assisted, PLL-only and reference bypass modes, chosen in one register.
* Start-up with band search and delay trim run by slitx_ctrl, lock within 15.4 us of enable in the
  model at every corner.
* Ring on its own regulator, one 1.8 V supply.
* Lock, sticky loss of lock, calibration failure and the found band and trim readable over an 8-bit
  register bus on a 50 MHz clock.
* Overrides for the band, the delay trim and the pump current.

Where the figures come from
---------------------------

Unless a row says otherwise, every figure here comes from the clean-clone CI of 60bbe0b, which is
the signoff run of ``signoff/slitx.toml`` at the tt, slow and fast corners on the stock ngspice. The
source column names the bench and says what was simulated:

* *model* is the real-number model around slitx_ctrl, on block measurements that the same bench made
  at the same corner.
* *transistors* is the schematic netlists of every block, with the ring's extracted layout in place
  of its schematic. The ring, its injection device and its bank are the only drawn block.
* *estimate* is the noise budget, built from .noise and the ring's impulse sensitivity. ngspice
  simulates no device noise in a transient, so no figure here is a simulated random jitter.

.. csv-table:: Corners
   :header: Corner, Process, vdd, Temperature, Resistors and capacitors

   tt, tt, 1.80 V, 27 °C, typical
   slow, ss, 1.71 V, 105 °C, high
   fast, ff, 1.89 V, −40 °C, low

Blocks
------

.. csv-table::
   :header: Block, Function, Netlist
   :widths: 14, 64, 22

   slitx_bias, "Pump unit current, regulator and buffer bias, vmid of about 0.95 V with its preset buffer", schematic
   slitx_inj, "Reference inverter, delay line with the 3-bit trim, pulse gate and driver into the injection device, and the replica path to refd", schematic
   slitx_pfd, "Tristate PFD with the lead arbiter", schematic
   slitx_cp, "Current-steering pump with replica amplifier, Icp = icp × 1.5 uA, the trim's extra down pulse (dnx) and the preset", schematic
   slitx_lpf, "Series R1 C1 with shunt C2, R1 = 57.5 kOhm / rsel", schematic
   slitx_ldo, "Two-stage regulator, unity gain from vctrl to the ring supply vring (a second copy supplies the replica)", schematic
   slitx_ring, "Three stages, injection NMOS on node 1, eight bands of MIM capacitors on every node", drawn and extracted
   slitx_div, "TSPC divider, N = 5 to 10", schematic
   slitx_buf, "Level converters on the three ring nodes, divider clock, bypass mux and output chain", schematic
   slitx_ctrl, "Registers, sequencer, frequency counter, lead accumulator, reference monitor", SystemVerilog

The reference drives the injector and, through the replica path, the PFD as refd. The divider's
output div closes the loop at the PFD and also goes to slitx_ctrl, which counts it against the
reference. The PFD's lead output tells slitx_ctrl which of refd and div came first. vctrl, vring and
vmid stay inside the macro.

Pins of slitx_core
------------------

The pins are listed in the order of the subcircuit. Every logic input other than ref is a 1.8 V
level from slitx_ctrl, and the codes change only at the steps of the start-up sequence.

.. csv-table::
   :header: Pin, Direction, Domain, Description
   :widths: 18, 10, 14, 58

   vdd, supply, , 1.8 V supply of every block
   vss, supply, , Ground
   ref, in, reference, "100 MHz reference. Also passed to out in bypass."
   rstb, in, clk_sys, "Divider reset, active low"
   "en_bias, en_ldo", in, clk_sys, "Bias and regulator enables"
   en_cp, in, clk_sys, "Pump enable. Low holds the pump with both currents in its dummy branch."
   preset, in, clk_sys, "Drives vctrl and C1 to vmid with R1 bypassed"
   en_inj, in, clk_sys, "Injection enable"
   en_buf, in, clk_sys, "Level converters and output enable. Low holds out low."
   bypass, in, clk_sys, "Selects ref at out"
   dnx, in, clk_sys, "One extra down charge on C1, one clk_sys cycle wide"
   n3 to n0, in, clk_sys, "Divide ratio, 5 to 10"
   r3 to r0, in, clk_sys, "R1 select (rsel of slitx_ctrl)"
   icp3 to icp0, in, clk_sys, "Pump current code"
   band2 to band0, in, clk_sys, "Ring band, 0 is the fastest"
   trim2 to trim0, in, clk_sys, "Injection delay trim, a higher code delays the pulse"
   out, out, ring, "Buffered clock into 100 fF"
   div, out, div, "Divider output, 100 MHz in lock"
   lead, out, reference, "High when refd came before div in the last comparison"

Ports of slitx_ctrl
-------------------

Every output except cfg_rdata comes straight from a flop on clk_sys.

.. csv-table::
   :header: Port, Direction, Domain, Description
   :widths: 26, 10, 14, 50

   clk_sys, in, , "50 MHz chip clock, asynchronous to the reference"
   rst_n, in, async, "Reset, active low, released through a synchroniser in each domain"
   refclk, in, reference, "The reference, from the same net as the macro's ref"
   div, in, div, "From the macro's div"
   lead, in, reference, "From the macro's lead"
   "cfg_addr[2:0], cfg_wdata[7:0], cfg_we", in, clk_sys, "Register write, taken on the rising edge of clk_sys"
   cfg_rdata[7:0], out, clk_sys, "Read data, decoded from cfg_addr without a flop"
   "en_bias, en_ldo, en_cp, preset, en_inj, en_buf, bypass, rstb, dnx", out, clk_sys, "To the macro's pins of the same name"
   "n[3:0], rsel[3:0], icp[3:0], band[2:0], trim[2:0]", out, clk_sys, "To n, r, icp, band and trim of the macro"
   "lock, lol, cal_fail", out, clk_sys, "Lock, sticky loss of lock, calibration failure"

Registers
---------

The bus is eight 8-bit registers. Unlisted bits read as zero and ignore writes.

.. csv-table::
   :header: Address, Register, Bits, Field, Reset, Access, Description
   :widths: 8, 10, 6, 12, 7, 12, 45

   0, CTRL, 0, enable, 0, read/write, "Starts the sequence when set, turns everything off when cleared"
   , , 2:1, mode, 0, read/write, "0 injection-assisted, 1 PLL-only, 2 reference bypass (3 acts as 2)"
   , , 3, restart, 0, write, "Forces a restart where a mode change would keep lock. Reads 0."
   1, DIV, 3:0, n, 10, read/write, "Divide ratio, 5 to 10"
   2, ICP, 3:0, icp, 10, read/write, "Pump code used while the override is set"
   , , 7, override, 0, read/write, "When clear, icp follows N"
   3, BAND, 2:0, band, 4, read/write, "Band used while the override is set. The band search is then skipped."
   , , 7, override, 0, read/write,
   4, TRIM, 2:0, trim, 4, read/write, "Trim used while the override is set. The kick and the trim search are then skipped."
   , , 7, override, 0, read/write,
   5, STATUS, 0, lock, 0, read,
   , , 1, lol, 0, "read, write clears", "Set when a held lock is lost. Any write to STATUS clears it."
   , , 2, cal_fail, 0, read,
   , , 3, ref_missing, 1, read, "No reference edge seen by the monitor"
   , , 7:4, state, 0, read, "Sequencer state, see below"
   6, RESULT, 2:0, band found, 0, read, "Band chosen by the last band search"
   , , 3, valid, 0, read, "Cleared when a sequence starts"
   , , 6:4, trim found, 0, read, "Trim chosen by the last trim search"
   , , 7, valid, 0, read, "Cleared when a sequence starts"
   7, COUNT, 7:0, count, 0, read, "Count of the last counter window, 255 when higher"

STATUS reads 0x08 after reset (state off, reference missing) and 0x81 in lock. A write to CTRL, DIV,
ICP, BAND or TRIM while enabled restarts the sequence from regulator up and clears cal_fail. The one
exception is a write that changes the mode from injection-assisted to PLL-only while locked, with
restart clear. It only turns injection off, and lock stays up.

Start-up sequence
-----------------

slitx_ctrl runs the steps below after you set enable. Frequency decisions use counter windows of the
divider output against the reference. A window of W reference cycles counts W div edges when the
ring runs at exactly N × 100 MHz. The durations are those of the shortest sequence, in which every
step ends at its first chance. They come from the logic bench on the typed parameter sets (Start-up
sequence and modes, section Normal operation).

.. csv-table::
   :header: Code, State, What it does, "Injection-assisted (us)", "PLL-only (us)"
   :widths: 6, 14, 56, 12, 12

   0, off, "Everything off, divider in reset", , 
   1, regulator up, "Bias and regulators on, preset charges C1 towards vmid, pump and injection off (70 clk_sys cycles)", 1.40, 1.40
   2, band search, "Binary search over band[2:0] at vmid on 32-cycle windows, then one window on the neighbouring code", 2.16, 2.16
   3, acquire, "Pump on at the N = 10 values of R1 and Icp until a window is within one count", 0.84, 0.84
   4, settle, "Five more windows at the N = 10 values, then one at the programmed N's values", 5.04, 0.84
   5, kick, "One extra down pulse (dnx), so the ring runs slow by a known amount", 0.08,
   6, trim, "Pump held, injection on, binary search over trim[2:0] for the code where lead changes sign", 3.28,
   7, locking, "Pump on, two windows in a row within one count raise lock", 1.68, 1.68
   8, locked, "Windows back to back. A miss by two counts is loss of lock.", ,
   9, reference wait, "Reference missing. Preset on, pump and injection off, no timer running.", ,
   10, calibration failed, "Preset on, pump and injection off, waits for a register write", ,
   11, bypass, "Ring and regulator off, reference at out", ,
   , , "Total from the write to CTRL, with the first output flop", 14.52, 6.96

The lock time that the specification limits is measured by the model bench at each corner.

.. csv-table:: Lock from enable, band search and trim included
   :header: Condition, tt, slow, fast, Unit, Source
   :widths: 40, 10, 10, 10, 8, 22

   "N = 5, injection-assisted", 14.52, 14.52, 13.98, us, "model bench, model"
   "N = 10, injection-assisted", 14.52, 15.36, 14.52, us, "model bench, model"

The specification's limit is 20 us, and the sequence was budgeted at 15 us. At slow and N = 10 the
acquire step took two lock windows instead of one, which puts that case 0.84 us over the shortest
sequence and 0.36 us over the budget. Band 0 runs well under 1.0 GHz at vmid there, so acquisition
has to pull vctrl from 0.904 to 1.019 V. The step count was read from a rerun of the model on the
same run's slow parameter set with the sequencer's state traced, which locked at the same time.

Modes
-----

You select the mode in CTRL bits 2:1 with enable set.

Injection-assisted (mode 0) is the normal mode. The sequence runs in full, and the locked loop keeps
injection on with the trim code that the search found.

PLL-only (mode 1) skips the kick and the trim and never turns injection on. The loop is then a plain
charge-pump PLL with the bandwidth and peaking given below, its jitter estimate is higher, and the
shortest sequence locks 7.56 us sooner. Changing from mode 0 to mode 1 while locked keeps lock.

Reference bypass (mode 2) turns off the bias, the regulators and the ring, and the output buffer
passes the reference to out. The reference monitor is ignored in bypass.

The band, trim and pump overrides work in modes 0 and 1. A band override skips the band search, and
a trim override skips the kick and the trim search.

Electrical characteristics
--------------------------

Figures at 1.0 GHz are at N = 10 with injection on after the trim, unless the condition says
otherwise.

.. csv-table::
   :header: Parameter, Condition, tt, slow, fast, Unit, Source
   :widths: 24, 22, 9, 9, 9, 6, 21

   Lowest frequency, "any band, vctrl 0.6 V", 29.3, 27.9, 40.4, MHz, "osc, transistors"
   Highest frequency, "any band, vctrl 1.3 V", 2124, 1647, 2822, MHz, "osc, transistors"
   Least overlap of adjacent bands, vctrl 0.6 to 1.3 V, 1431, 1052, 1511, %, "osc, transistors"
   Band 0 / band 7 frequency, vctrl 0.95 V, 1069 / 321, 838 / 234, 1440 / 469, MHz, "osc, transistors"
   "Lock point, 1.0 GHz", band and vctrl, "0, 0.927", "0, 1.019", "2, 0.987", V, "model bench, transistors"
   "Lock point, 500 MHz", band and vctrl, "3, 0.925", "2, 0.963", "6, 0.940", V, "model bench, transistors"
   Oscillator gain at the 1.0 GHz lock point, , 3051, 2356, 2704, MHz/V, "model bench, transistors"
   "PLL-only -3 dB bandwidth", N = 5 / N = 10, 6.50 / 5.63, 7.18 / 4.06, 5.79 / 5.07, MHz, model bench
   PLL-only peaking, N = 5 / N = 10, 0.24 / 0.45, 0.19 / 0.47, 0.32 / 0.61, dB, model bench
   "Integrated jitter, 10 kHz to 50 MHz", injection on / PLL-only, 3.03 / 3.91, , , ps rms, "model bench, estimate"
   "Divider-to-reference offset, peak to peak", "last 20 of 35 cycles, noiseless", 0.04, 0.05, 0.08, ps, "loop lock run, transistors"
   Reference spur, , −37.3, −39.5, −37.6, dBc, "loop lock run, transistors"
   Ring drift per reference cycle held by injection, , 13.0, 9.6, 12.9, ps, "loop lock run, transistors"
   Supply power, locked, 7.46, 6.74, 10.00, mW, "loop lock run, transistors"
   Model against transistors after a 30 ps reference step, largest per-cycle difference, 16.2, 11.1, 16.6, % of step, "loop step run, transistors and model"
   Ring frequency deviation, "20 mVpp, 1 MHz on vdd", , 0.0072, , %, "ripple, transistors (2)"
   "Output duty, worst cycle of each sample", "16 mismatch samples, no trim", 48.1 to 51.6, 49.0 to 52.8, 47.7 to 50.5, %, "duty, transistors"
   "Output edges, 20 to 80 %", "rise / fall, 100 fF", 71 / 50, 94 / 71, 54 / 36, ps, "loop lock run of 76e310c, transistors (1)"
   Pump up current, "icp 10, 0.95 V", 14.96, 12.12, 18.66, uA, "pump, transistors"
   Pump charge offset under slitx_pfd, icp 10 / icp 5, +2.7 / −22.6, −0.6 / −41.6, +1.3 / −14.0, ps, "model bench, transistors"
   PFD on-time at zero skew, , 347, 489, 253, ps, "model bench, transistors"
   Lead threshold, skew div − refd, −0.31, −0.31, −0.31, ps, "model bench, transistors"
   R1, N = 5 / N = 10, 11.51 / 5.75, 13.60 / 6.80, 9.61 / 4.81, kOhm, "model bench, transistors"
   C1 / C2 with the regulators' inputs, , 101.3 / 0.930, 112.2 / 0.996, 89.9 / 0.871, pF, "model bench, transistors"
   Regulator unity-gain bandwidth, at the 1.0 GHz lock point's load, 91.6, 63.6, 167.4, MHz, "model bench, transistors"
   Injection pulse width, , 108, 127, 100, ps, "model bench, transistors"
   "Reference to pulse delay, trim 0 to 7", , 398 to 553, 536 to 683, 303 to 459, ps, "model bench, transistors"
   Trim code found, N = 10, 1, 3, 1, , model bench
   Held pump's error on vctrl over the trim, , −0.012, −0.009, +0.019, mV, model bench

The regulator loads at the 1.0 GHz lock point are 0.509, 0.589 and 0.834 mA at tt, slow and fast.
The offset figure is the lock figure of a noiseless transient. It shows how still the loop sits, and
it is not random jitter. The jitter figures are estimates of the noise budget, which counts the
ring, regulator, R1, pump, injection path, divider, PFD, replica path and output buffer, with the
reference taken as a flat floor of −150 dBc/Hz. It leaves out noise on vdd. The budget's largest
terms at tt with injection on are R1 (2.27 ps), the pump (1.29 ps), the regulator (1.13 ps) and the
ring (0.98 ps).

(1) The output edges were read from the lock run's saved waveform by a one-off script, not by a
bench of the project, and no row judges them.

(2) The ripple bench holds the ring's regulator, ring, buffer, filter, parked pump and bias, but not
the replica supply that slitx_core also hangs on vctrl, nor slitx_inj. Ripple also reaches the ring
through vctrl, and with the replica supply in place the deviation is larger than this figure.

At 500 MHz the loop bench has been run outside CI at N = 5 (``make loop-n5``, schematic ring, not
the extracted one), which gave a spur of −45.3, −45.2 and −42.1 dBc and a power of 5.73, 4.55 and
7.25 mW at tt, slow and fast.

Power
-----

The macro draws 7.46 mW at 1.0 GHz and tt from the 1.8 V supply, locked with injection on, into the
100 fF load (loop lock run, transistors). About 0.9 mW of it is the replica supply's diode load,
which draws the ring's current so that vrep sits at vring. That is the only operating point at which
CI measures power. Power in PLL-only mode, in bypass, during start-up and with the macro disabled has not been
simulated.

Area
----

Only the ring, its injection device and its bank are drawn. That cell is 43.5 × 56.5 um (2458 um²,
the ``slitx_ring.area_um2`` figure of the same CI's run of ``signoff/slitx_ring.toml``, which also
passed DRC, LVS and extraction). The rest of the macro is not drawn, so its area, outline and pin
positions are not known yet.

Logic implementation
--------------------

slitx_ctrl is placed and routed by the stock OpenROAD flow on sky130hd (``flow/``, described in
the flow's own page). The table gives the ``flow`` bench's figures, from OpenSTA on the routed
netlist and its extracted parasitics with a 5 % derate, clk_sys at 50 MHz, the reference at
100 MHz and div at 400 MHz (``signoff sim signoff/slitx.toml flow`` on the tree that added the
flow). The kit has no standard-cell library at the specification's slow and fast supplies, so the
slow corner is timed on ss at 100 °C and 1.60 V and the fast corner on ff at −40 °C and 1.95 V,
each beyond the corner it stands for.

.. csv-table::
   :header: Figure, Value

   Cells (without taps and fill), 1388
   Cell area, "13,737 um²"
   Die, "210 × 210 um"
   Routing violations, 0
   "Setup slack, slow / fast", "0.288 / 1.807 ns"
   "Hold slack, slow / fast", "0.087 / 0.052 ns"

Open items
----------

These are the items that the project's pending list (``signoff/pending``) holds as not met or not
yet checked, with the attempts recorded in ``doc/attempts/``. Figures give tt / slow / fast where
three are listed, name their run, and come from the schematic with the extracted ring unless the
run says otherwise. A figure that names no run comes from the clean-clone CI named above.

.. csv-table::
   :header: Item, Status, Best figure and run, Attempts, What is open
   :widths: 16, 9, 33, 8, 34

   "loop_settle", "open", "0.48 / 0.49 / 10.06 % (loop settling run)", "3 of 3", "The settling run's drift figure wanders from run to run and passed 2 % at fast in this run"
   "settle_run_timestep", "open", "θ moves 2.1 ps from 1 to 0.5 ns at tt (make convergence)", "3 of 3", "No step limit of the settling run holds under halving"
   "converter_settling", "open", "Injected fall −8.3 / +1.5 / +0.4 ps from the free-running one (loop bench, CI of 76e310c)", "3 of 3", "The level converters settle over about 40 ns, so the divider's delay is extrapolated"
   "trim_onset_range", "open", "Codes 1 / 3 / 1 at N = 10 (model bench)", "3 of 3", "The trim ends near the end of its range at some corners"
   "settle_end_measured", "open", "15.36 us at slow N = 10 (model bench)", "3 of 3", "The settle step is a fixed run of windows, not a measured condition"
   "noise_budget_sources", "open", "3.03 ps rms estimate (model bench)", "3 of 3", "vdd noise is not counted and the reference is an assumed floor"
   "jitter_gain_stretch", "unmet, stretch", "2.22 dB estimate against 3 dB (model bench)", "3 of 3", "PLL-only is not 3 dB worse than injection-assisted in the estimate"
   "pump_balance_offset", "unmet", "−24.2 / −41.4 / −15.8 ps at icp 5 (scratch PFD-driven deck)", "3 of 3", "The pump's charge offset exceeds 10 ps at icp 5 and at the window's ends"
   "pfd_threshold_mismatch", "unmet", "−4.4 to +5.9 ps over 16 samples at tt (pfd bench)", "3 of 3", "No CI row runs the threshold under mismatch"
   "inj_lsb_slow", "unmet", "19.6 to 25.5 ps at slow (inj bench)", "3 of 3", "Trim steps outside 20 to 25 ps"
   "crossing_cp_slow_cold", "unmet", "−13.1 ps (cp bench, slow at −40 °C)", "3 of 3", "Charge offset over 10 ps"
   "crossing_cp_fast_hot_low", "unmet", "−15.0 ps (cp bench, fast at 105 °C and 1.71 V)", "3 of 3", "Charge offset over 10 ps"
   "crossing_inj_slow_cold", "unmet", "35.1 ps trim step, 166.5 ps pulse (inj bench, slow at −40 °C)", "3 of 3", "Trim step and pulse width"
   "crossing_inj_fast_hot_low", "unmet", "16.3 ps trim step (inj bench)", "3 of 3", "Trim step"
   "crossing_inj_ss_rclow", "unmet", "19.6 to 25.5 ps (inj bench)", "3 of 3", "Trim steps, as at slow"
   "crossing_osc_slow_cold", "unmet", "Band 1 at 0.6 V not read (osc bench, slow at −40 °C)", "5", "The buffer's converter switches several times a cycle on a ring under about 5 MHz"
   "model_bench_cpu", "unmet", "21.1 / 18.4 / 19.4 CPU minutes (CI of 3133f88)", "3 of 3", "Over the bench's 10-minute budget"
   "loop_bench_cpu", "unmet", "42.5 / 41.9 / 45.8 CPU minutes (CI of 3133f88)", "3 of 3", "Over the bench's 30-minute budget"
   "ci_slow_host", "unmet", "42 minutes here, about 100 on a 2.39 times slower host (CI of 3133f88)", "4", "Over the 60 minutes asked of such a host"
   "drift_budget", "open", "Drift 13.0 / 9.6 / 12.9 ps at −37.3 / −39.5 / −37.6 dBc (loop lock run)", "3 of 3", "The spur-against-drift budget has not been measured on the extracted ring"
   "divider_path_theta", "open", "1.9 to 3.3 ps (convergence study, schematic)", "3 of 3", "The divider's delay moves with the pulse's timing, and the model takes one delay"
   "ring_injection_strength", "unmet", "k = 0.174 / 0.133 / 0.217 (make ring-strength, extracted ring)", "3 of 3", "Under the 0.2 that the injection device was sized for at tt and slow"

