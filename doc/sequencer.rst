Start-up sequence and modes
===========================

slitx_ctrl runs on clk_sys (50 MHz, asynchronous to the reference) and drives the analog macro's
enables and codes. It is not built yet. This page holds the rules it must follow, so that its
logic bench can check them.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Budget
   * - Regulator up
     - Bias and LDO on, preset holds vctrl at vmid, pump and injection off.
     - 1.3 us
   * - Band search
     - Binary search over band[2:0] at vmid, then one more window on the neighbouring code, and
       the nearer of the two is kept.
     - 4.2 us
   * - Loop closed
     - Preset released, pump on with the N = 10 values of R1 and Icp whatever N is, so every N
       acquires with the same loop gain and half the time constant of N = 5. Two windows within
       one count, then a further wait of seven filter time constants (timeout 8 windows).
     - 3.0 us
   * - Injection on, trim
     - Pump held, injection on, binary search over trim[2:0] on accumulated lead samples with a
       half-LSB offset in the lead path, then one window on the neighbouring code.
     - 3.2 us
   * - Locked
     - R1 and Icp set for the programmed N, pump on, two windows within one count raise lock.
     - 1.3 us

Faults and restarts
-------------------

cal_fail is raised, with the pump and injection off, by an N outside 5 to 10, by a measured end
band that still misses the target by more than 16 counts of the 64-cycle window, by a trim whose
sign never changes over the measured end codes, or by a step timeout. The 16-count limit follows
from what the 0.6 to 1.3 V control window can correct, so a ring whose target lies between the end
band and its neighbour still locks.

Loss of lock is a window that misses by two counts, or no reference-monitor edge for eleven clk_sys
cycles. On loss of lock the sequencer drops lock, turns the pump and injection off and presets vctrl
to vmid. It restarts from the band search when reference-monitor edges return, because with vctrl
at zero the replica inverter on vring would pass no refd edge and the loop could not recover alone.

A write to CTRL, DIV or an override while enabled restarts the sequence. The one exception is a
change from injection-assisted to PLL-only in the locked state, which only drops injection. In every
other state a change to PLL-only restarts the sequence and clears cal_fail.
