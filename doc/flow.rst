Place and route of the logic
============================

slitx_ctrl and the modules under ``rtl/`` go through the stock OpenROAD flow scripts (ORFS) for the
sky130hd platform. The flow is driven by five small files in ``flow/``: ``run.sh`` calls the
flow's make, ``config.mk`` holds the design's settings, ``slitx_ctrl.sdc`` holds its constraints,
``post_cts.tcl`` repairs timing once the clock tree is built and ``conb_padding.tcl`` pads the tie
cells before each legalisation. The ``flow`` bench of
signoff/slitx.toml runs the same script and prints the routed block's figures.

Running the flow
----------------

You need OpenROAD, OpenSTA, Yosys with its built-in slang front end, and ORFS under
``FLOW_HOME`` (``/opt/orfs/flow`` by default). ``make setup`` checks that they are there.

To place and route the logic into ``build/flow``, run::

   make flow

The script takes the run folder as its argument, and every output of ORFS (``logs``,
``objects``, ``reports`` and ``results``) is written under that folder, so runs never share
files. You can also run it into a folder of your own, or stop at one ORFS target::

   flow/run.sh build/flow_try
   flow/run.sh build/flow_try synth

The bench runs the flow in its own signoff folder and times the routed netlist with OpenSTA, one
corner at a time::

   signoff sim signoff/slitx.toml flow

It prints these figures as ``key = value`` lines. A failed flow step, a missing report or a line
that it cannot read ends the bench with an error, never with a figure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - route_violations
     - last ``DRT-0199`` count in the detailed router's log (5_2_route.log)
   * - setup_slack_slow_ns, hold_slack_slow_ns
     - OpenSTA on 6_final.v and 6_final.spef with the slow Liberty alone
   * - setup_slack_fast_ns, hold_slack_fast_ns
     - OpenSTA on 6_final.v and 6_final.spef with the fast Liberty alone
   * - cells, area_um2
     - final metrics of the flow, well taps and fill cells left out
   * - cpu_min
     - CPU minutes of the bench and the flow together

The slack is read in a session of its own for each corner because the flow's session loads both
corners, and a propagated clock's latency then mixes them. Recovery and removal checks of the
asynchronous clears are part of the setup and hold slack. The SPEF comes from the flow's OpenRCX
extraction with the platform's nominal rules, so both corners use the same parasitics.

Corners and settings
--------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Liberty
     - Specification corner
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - ss, 1.71 V, 105 C
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - ff, 1.89 V, -40 C

The kit has no standard-cell Liberty at the specification's slow and fast supplies. The nearest
views are used, each on the pessimistic side for the check that it binds: 1.60 V for setup and
1.95 V for hold. Synthesis maps to the typical view.

The flow repairs both corners in one run (``CORNERS = slow fast``) with a 50 ps setup and hold
margin. Its own repair after the clock tree is replaced by ``post_cts.tcl``, which reads the SDC
again with ``::clock_tree_built`` set, so that the clocks are propagated, then repairs timing and
legalises the placement. The die is 210 um square with a 190 um core. Note that the core width is
seven pitches of the met4 power straps, which keeps the outer straps away from the pins on the
die edge. Every legalising step pads the tie cell (conb_1) by one site on each side, because it
breaks the kit's npc.2 rule next to some cells. The flow uses two threads
(``NUM_CORES = 2``) because it runs beside the transistor benches in CI.

Clocks and constraints
----------------------

Every path is derated by 5 % early and late (``set_timing_derate -early 0.95 -late 1.05``), on
cell and net delays.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Clock
     - Period
     - Source
   * - clk_sys
     - 20 ns
     - 50 MHz chip clock
   * - refclk
     - 10 ns
     - 100 MHz reference
   * - div
     - 2.5 ns
     - divider output at its fastest, band 0 at vmid at the fast corner with N = 5 (about 400 MHz)

The register bus inputs (cfg_addr, cfg_wdata, cfg_we) are synchronous to clk_sys, with an input
delay of 1 ns (min) to 4 ns (max). Every output is a slow static control or read data, with an
output delay of 0 ns (min) to 4 ns (max) against clk_sys. Inputs are driven by a buf_2 and outputs
carry 10 fF.

The three clocks are unrelated. Each crossing below keeps a bound on its data path without clock
latency (``set_max_delay -ignore_clock_latency``) and has no hold check (``set_false_path
-hold``). OpenSTA has no ``-datapath_only`` option, and this pair of commands is its equivalent.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Crossing
     - Bound
     - Reason
   * - clk_sys to refclk
     - 10 ns
     - request enters a two-flop synchroniser. kind_held is taken without one because it settles
       at least two reference edges before request_ref moves.
   * - refclk to clk_sys
     - 10 ns
     - acknowledge and the reference monitor's toggle enter two-flop synchronisers. lead_total is
       read directly because it stopped changing a tail of four reference cycles and two
       synchroniser stages before the acknowledge arrives.
   * - refclk to div
     - 2.5 ns
     - gate enters a two-flop synchroniser. count_clear_n is the count's asynchronous clear, and it
       is released while the gate is shut, so the count holds zero across the release.
   * - div to clk_sys
     - 2.5 ns
     - the count crosses in Gray code through a two-flop synchroniser, which holds only while its
       bits arrive within one div period of each other.
   * - rst_n
     - 5 ns
     - asynchronous reset. It asserts at once and is released through a reset synchroniser in
       each domain, so it has no hold relation to any clock.
   * - lead
     - 2 ns
     - output of the macro's arbiter, which can change at any time. Two flops on refclk sample it,
       and the bound keeps it a short wire into the first.

Results
-------

The figures below come from the routed layout of one run of ``signoff sim signoff/slitx.toml
flow`` on the sources that this page was written with, timed with the SPEF that the flow
extracted from that layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 0.288 ns
     - at least 0
   * - hold_slack_slow_ns
     - 0.087 ns
     - at least 0
   * - setup_slack_fast_ns
     - 1.807 ns
     - at least 0
   * - hold_slack_fast_ns
     - 0.052 ns
     - at least 0
   * - cells
     - 1388
     -
   * - area_um2
     - 13,737 um2
     -
   * - cpu_min
     - 8.43
     -

The block holds 239 flip-flops, 26 clock buffers and 96 repair buffers among its 1388 cells.
With the 461 well taps the cells fill 40 % of the core (35,569 um2), and the die is 44,100 um2.
The worst setup path at the slow corner runs from low_full to binary_div[8] in the div domain.
The bench took 5.8 minutes of wall time at nice 19 on a shared host.
