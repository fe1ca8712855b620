Integrating Slitx
=================

Slitx reaches your chip as two parts, the analog macro slitx_core and its start-up logic slitx_ctrl,
which you synthesise with the rest of your logic and place beside the macro. The macro takes its
codes and enables from slitx_ctrl and returns the divider output and the lead bit. Your chip
supplies one 1.8 V rail, the 100 MHz reference, a 50 MHz clk_sys and a register bus, and it takes
the transmit clock from out. The pins, registers and figures are in the Slitx datasheet. Figures
here come from the clean-clone CI of 60bbe0b (the signoff run of ``signoff/slitx.toml``) unless the
text names another run.

Placement and wiring
--------------------

Only the ring of the macro is drawn, so the macro's outline and pin positions are not fixed yet. The
wire loads that the schematics carry set what you may hang on each pin, and the table gives them.
Place slitx_ctrl within about 200 um of the macro's div and lead pins.

.. csv-table::
   :header: Signal, From, To, What the macro allows for
   :widths: 22, 14, 22, 42

   ref, your reference driver, "macro ref, slitx_ctrl refclk", "See Reference below. The macro's own route is 30 fF."
   div, macro, slitx_ctrl div, "30 fF of route (200 um) and two kit flop clock pins, one of them the PFD's"
   lead, macro, slitx_ctrl lead, "30 fF of route (200 um) and one logic input"
   out, macro, serializer, "100 fF in total, route included"
   "codes, enables, rstb", slitx_ctrl, macro, "Change on clk_sys edges. Benches drive them with 100 ps edges, and none times them against each other."
   dnx, slitx_ctrl, macro, "One clk_sys cycle wide, kept that width"

div needs the most care. Its edge reaches the PFD through the same net that goes to slitx_ctrl, and
the replica path that makes refd carries a copy of the divider's output flop loaded with exactly the
same 30 fF and two flop clock pins. Any load above that budget delays div against refd and moves the
loop's working point on the injection curve, which the trim can only partly take back. The
synthesised slitx_ctrl clocks several flops from div (a reset synchroniser and the 9-bit counter
with its Gray copy), so you must insert one minimum-size buffer at the end of the 200 um route and
let it drive slitx_ctrl's div net. lead goes to a single flop in slitx_ctrl, the first of its two
sampling flops, which is the load that the macro allows for. Keep synthesis from adding more to it.
No run has simulated the macro with a synthesised slitx_ctrl and its real routes on these pins.

dnx requests one extra down charge, which the pump takes from C1 while dnx is high. The model
bench's block measurements (transistors) gave 28.6, 23.0 and 35.7 fC at tt, slow and fast for the 20
ns pulse that slitx_ctrl gives at 50 MHz. The charge grows with the pulse's width, so do not retime
or stretch dnx on its way to the macro.

ref, div, lead and out carry fast edges. Keep them away from the macro's analog area and from each
other, and shield ref and out. vctrl, vring, vmid and the replica's supply are internal and have no
pins. While the pump is held during the trim, vctrl must stay within a fraction of a millivolt,
because 1 mV moves the ring by about 30 ps a reference cycle at 1.0 GHz (3046 MHz/V at tt, model
bench, transistors). Route no chip signal over the macro.

Supply
------

The macro runs from one 1.8 V supply (vdd, vss) within 5 % either way, and draws 7.46 mW at 1.0 GHz
and tt (about 4.1 mA) when locked with injection on (loop lock run, transistors). The ring runs on
its own regulator (slitx_ldo), which follows vctrl. Supply noise reaches the ring through that
regulator's rejection, and also through vctrl, which carries part of the ripple. The ripple bench
applied 22.3 mVpp at 1 MHz to vdd at the slow corner's 1.0 GHz lock point and measured 0.54 mVpp
on vring and a peak frequency deviation of 0.0072 %, against the specification's 0.25 % for
20 mVpp (transistors). That bench holds the bias, the parked pump, the filter, the ring's
regulator, the ring and the buffer, but not the replica supply that slitx_core also hangs on vctrl,
nor slitx_inj, so 0.0072 % is the figure without the replica supply. With the replica supply in
place the deviation is larger; the whole core has not been run on this bench.

Every bench drives vdd from an ideal source, so no decoupling, package or grid impedance has been
simulated, and the jitter estimate leaves out noise on vdd. Ripple at other frequencies, supply
steps and the macro's own current pulses on a real grid have not been run. Decouple vdd at the macro
and keep it apart from the serializer's switching supply.

Reference
---------

The reference must be a 100 MHz, 50 % duty clock at 1.8 V levels. It drives the injector's input and
the replica path inside the macro, and slitx_ctrl's reference domain. Every bench drives ref through
the clock driver of ``bench/clkdrv.spice``: an ideal source with 100 ps edges into two inverters on
vdd, the second of which has an NMOS of 2/0.15 um and a PMOS of 4/0.15 um. That driver sets the
source impedance with which every figure was made. Your reference buffer at the macro should be at
least that strong.

.. csv-table:: Edges at the macro's ref pin, 20 to 80 %, in the loop lock run (transistors)
   :header: Edge, tt, slow, fast, Unit

   rise, 95, 111, 81, ps
   fall, 62, 83, 49, ps

These edges were read from the lock run's saved waveform by a one-off script, not by a bench of the
project. The reference's noise passes to out one for one below the loop bandwidth. The jitter
estimate assumes a flat floor of −150 dBc/Hz at 100 MHz, so a noisier reference raises out's jitter
above the datasheet's estimate. No run has used a reference other than 100 MHz or a duty other than
50 %.

clk_sys and the clock domains
-----------------------------

slitx_ctrl runs on clk_sys at 50 MHz, asynchronous to the reference. It works in three domains:
clk_sys, the reference and div. Every crossing goes through a two-flop synchroniser, and the
counter's result crosses as a Gray code, so no phase relation between clk_sys and the reference is
needed. The logic bench covers clk_sys at exactly half the reference with coincident edges, and 100
ppm fast for 200 us, and the reference stopping high and low and pausing. rst_n asserts at once in
every domain and is released through a synchroniser in each. The div domain stays in reset until the
divider runs, which is intended.

The regulator-up step (70 cycles) and the reference monitor (missing after 6 quiet cycles of a flop
that toggles every four reference cycles) are counted in clk_sys cycles. They were sized and
simulated at 50 MHz only. Another clk_sys frequency changes the regulator-up time and the monitor's
margin, and it has not been simulated.

Bringing it up
--------------

Release rst_n with clk_sys running, and wait at least three clk_sys cycles for the reset
synchronisers. The register writes below then start the IP. The reference may start late or pause.
The sequencer then waits in its reference wait state (STATUS state 9, bit 3 set) and starts again
from regulator up when edges return.

.. csv-table:: Writes for injection-assisted mode
   :header: Step, Address, Register, "N = 10, 1.0 GHz", "N = 5, 500 MHz"
   :widths: 10, 10, 14, 33, 33

   1, 1, DIV, 0x0A, 0x05
   2, 0, CTRL, "0x01 (enable, mode 0)", "0x01 (enable, mode 0)"
   3, 5, STATUS, "poll until bit 0 (lock) or bit 2 (cal_fail) is set", same

Leave ICP, BAND and TRIM at their reset values, with their override bits clear. In lock, with lol
clear, STATUS reads 0x81, and RESULT holds the band and trim that were found with both valid bits
set. In the model bench the model locked 14.52 us after the CTRL write at tt for both N, and 13.98
to 15.36 us over the three corners. Every step before lock ends in the next step or in cal_fail
within its own window limits, except the reference wait, which lasts as long as the reference is
missing. Treat a lock that has not come 20 us after the write as a fault, and read STATUS bits 7:4
and COUNT to see where the sequence stands.

For PLL-only mode write CTRL = 0x03, and for reference bypass CTRL = 0x05. To leave injection-
assisted mode for PLL-only without losing lock, write CTRL = 0x03 while locked. Any other mode
change restarts the sequence, and so does any write to DIV, ICP, BAND or TRIM while enabled.

Loss of lock
~~~~~~~~~~~~

In lock, a counter window that misses its target by two counts, or a missing reference, drops lock,
sets lol (STATUS bit 1) and restarts the sequence from regulator up on its own, once the reference
is present. You need not write anything. Wait for lock again, then clear lol by writing STATUS (any
value, for example 0x00). lol stays set until you do, so it records every loss between two reads.

Calibration failure
~~~~~~~~~~~~~~~~~~~

cal_fail (STATUS bit 2, state 10) leaves the preset on and the pump and injection off, and the
sequencer waits for a register write. These are the causes, and what you can do:

.. csv-table::
   :header: Cause, What RESULT and COUNT show, What to do
   :widths: 34, 30, 36

   "N outside 5 to 10", "Both valid bits clear", "Write DIV with a value from 5 to 10"
   "End band misses by more than 12 counts of 32", "Band found 0 or 7, COUNT far from 32", "Check the reference frequency. The ring cannot reach the target."
   "Trim's lead never changes sign over the end codes", "Band valid, trim not valid", "Run PLL-only (CTRL = 0x03), or set a trim with TRIM = 0x80 + code"
   "A step runs out of windows, or a window never ends", "COUNT of the last window", "Check div and lead wiring, then restart with CTRL = 0x01"

The logic bench checks that PLL-only locks after a failed trim. A restart with the same settings
runs the same search again, so it helps only where the cause was transient.

Model in a top-level simulation
-------------------------------

The model is ``model/slitx_core_model.sv``, a real-number model of the macro with the logic pins of
slitx_core and a real output vctrl. ``model/slitx_model.sv`` places it under the real slitx_ctrl,
with the ports clk_sys, rst_n, refclk, cfg_addr, cfg_wdata, cfg_we, cfg_rdata, out, lock, lol,
cal_fail and vctrl. Instantiate slitx_model in your testbench, or slitx_core_model beside your own
copy of slitx_ctrl. Both run in Icarus Verilog with ``-g2012`` and a timescale of 1 ps / 1 fs. No
other simulator has been used.

The model reads one corner's parameter set from ``slitx_params.svh``, which ``model/run.py`` writes
from a parameter set in JSON. The model bench measures that set at its corner and prints where it
wrote it (``blocks: parameter set written to ...``), so ``signoff sim signoff/slitx.toml model
--corner tt`` gives you the tt set of your tree (22 CPU minutes in the clean-clone CI).
``tests/cases/params_<corner>_measured.json`` hold the sets that the model bench measured in the
clean-clone CI of 60bbe0b, with the ring's extracted layout and every other cell's schematic, and
``params_<corner>_typed.json`` sets typed in for the tests.

.. code-block:: sh

   mkdir -p build/mysim
   python3 -c "from model import run, params; \
       run.write_include(params.load('params.json'), 'build/mysim/slitx_params.svh')"
   iverilog -g2012 -I build/mysim -o build/mysim/sim.vvp model/slitx_core_model.sv \
       model/slitx_model.sv rtl/*.sv my_top.sv
   vvp -n build/mysim/sim.vvp +slitx_no_out

These commands, with ``model/slitx_tb.sv`` as the top (which also needs ``+n``, ``+mode`` and
``+limit_us``), compiled in about a second on ``tests/cases/params_tt_measured.json`` and locked in
mode 0 at N = 5 and 10, with no assertion failing.

The model takes one plusarg, ``+slitx_no_out``, which stops out from toggling outside bypass and
makes a run faster. ``model/slitx_tb.sv``, the model's own testbench, also reads ``+n``, ``+mode``,
``+limit_us``, ``+settle_us`` and ``+trace``, which your testbench does not need. Every failed
assertion prints a line that begins with ``ASSERTION`` and counts in ``assertion_failures`` of
slitx_model and of its core instance. Check both counters at the end of your run. The assertions
hold vctrl inside 0.6 to 1.3 V in lock, lock only at a frequency error under one count, band changes
only with the pump off, preset and pump never on together, and no div edge placed late.

Know the model's limits before you rely on it:

* out rises a measured path after each fall of the ring, injection's corrections included, so in
  lock it runs at exactly N times the reference and keeps its place against div. Its duty cycle is
  50 % by construction, not a measured figure.
* The model is noiseless, has no supply pin and takes ideal reference edges, so it shows no jitter,
  spur or supply effect.
* The preset drives vctrl with the vmid buffer's current against vctrl, swept at the corner by the
  block measurements, and charges C1 and C2 together as one capacitor. The transistor preset, with
  R1 bypassed, takes vctrl from 0.25 V to within 20 mV of vmid in 0.82 / 1.16 / 0.59 us at
  tt / slow / fast (bias bench, schematic), with the bias already running. From the off state the
  bias starts with the preset, so at the slow corner vctrl is still below vmid when the first band
  window opens. The model's preset starts from a running bias and does not show this.
* The divider's delay is one figure for every pulse timing, while the transistors' delay grows by
  1.9 to 3.3 ps when the pulse comes later after the ring's fall (transistor runs of the convergence
  study, schematic). This sets the model's largest per-cycle difference from the transistors after a
  phase step (18.4 % at fast, loop step run).
* The settle step ends after a fixed run of windows, so the model's lock time follows the window
  count, and many runs give the same 14.52 us.
