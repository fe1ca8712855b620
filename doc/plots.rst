Datasheet plots
===============

The datasheet's plots are small PNG files in ``doc/``. Each is written by a script in ``plots/``
from the folder of one signoff run, and names that run and its netlist in its title. The committed
plots come from the signoff run of the clean-clone CI of 60bbe0b. In every transistor bench of that
run slitx_ring is its extracted layout and the other cells are schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 20 38 20

   * - Plot
     - Script
     - Simulation
     - Netlist
   * - ``tuning_curves.png``
     - ``plots/tuning.py``
     - osc bench at tt, slow and fast (0.6, 0.95 and 1.3 V), with the model bench's block
       measurements at the same corners (0.85, 0.95 and 1.05 V, and 0.6 and 1.3 V on a few bands)
     - transistors
   * - ``model_lock.png``
     - ``plots/model_lock.py``
     - real-number model around slitx_ctrl in Icarus, from enable to lock at N = 10 and N = 5, on the
       parameter set that the model bench measured at tt
     - model
   * - ``phase_step.png``
     - ``plots/phase_step.py``
     - loop bench's lock run and step run at tt, slow and fast, with the model's prediction of the
       step response that the bench printed
     - transistors
   * - ``phase_noise.png``
     - ``plots/phase_noise.py``
     - noise budget (``model/noise.py``) on the model bench's parameter set, header and cell
       netlist at tt
     - transistors (.noise and impulse sensitivity), an estimate
   * - ``slitx_ring_layout.png``
     - ``layout/plot_layout.py``
     - none, drawn from the ring's GDS
     - layout

Making the plots
----------------

You regenerate every plot from a signoff run folder with:

.. code-block:: sh

   make plots RUN=build/signoff/slitx RUN_NAME="signoff run of commit abc1234"

``RUN`` is the folder that ``signoff run signoff/slitx.toml`` writes, and ``RUN_NAME`` is the text
that the titles give for it. The target needs matplotlib, which ``make setup`` installs. It takes
about 3 CPU minutes, nearly all of it in the noise budget, and runs at most two ngspice processes.

The scripts read only what the run kept, and none reruns a transistor bench:

* ``tuning.py`` reads the band lines of ``spec/osc/CORNER/command.log`` and
  ``spec/model/CORNER/command.log``. Where both benches measured a point, the osc bench's value is
  drawn.
* ``model_lock.py`` reruns the model with the run's parameter set. The testbench dumps vctrl, band,
  trim, the sequencer state and lock at each reference edge from enable when it is given
  ``+wave=1``, and prints nothing more without it.
* ``phase_step.py`` reads ``out.dat`` of ``spec/loop/CORNER/lock`` and ``spec/loop/CORNER/step``
  and the response lines of the bench's log. The edges are read at half the corner's own supply,
  taken from the bench's ``header.spice``.
* ``phase_noise.py`` reruns the noise budget, because the bench keeps its decks but not its
  spectra.

Each script fails when a log is missing, a line it reads does not parse, or a point is missing or
repeated. It also fails when its rerun or reading disagrees with what the bench printed, so that a
plot never shows figures other than those of the run it names. The checks are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Script
     - Agreement with the run's log
   * - ``model_lock.py``
     - lock time from enable within 1 ns of ``lock_time_n10_us`` and ``lock_time_n5_us``
   * - ``phase_step.py``
     - step run less lock run within 0.006 ps of every printed cycle
   * - ``phase_noise.py``
     - both jitter estimates within 0.0015 ps of the printed ones

Results in the committed plots
------------------------------

All figures below come from the signoff run of the clean-clone CI of 60bbe0b.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - lock from enable at N = 10 and N = 5, tt
     - 14.52 us
     - model
   * - first cycle after the 30 ps step at tt, transistors and model
     - -23.72 ps, -28.59 ps
     - transistors (extracted ring), model
   * - jitter estimate at tt, injection on and PLL-only
     - 3.026 ps, 3.906 ps rms
     - estimate from .noise and the impulse sensitivity (extracted ring), not simulated jitter

The model's N = 5 and N = 10 runs lock at the same time, and the plot shows both passing each
sequencer state at the same times. The tuning plot joins the points that the two benches measured
by straight lines on a log scale, and fits no curve between them.
