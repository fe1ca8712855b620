# Settling run: edge timing lost to the time step

The settling run of the loop bench (bench/pll.py) has a behavioural ring and divider and every other block in transistors. Its drift must be read to a fraction of a picosecond a cycle, because the run has to show the drift within 2 % of its final value.

## Cause

The first decks ran with the default truncation error control and a fixed largest time step. The transistor replica path then placed refd with an error that changed from cycle to cycle, and the pump's charge per cycle wandered with it. In 0.3 us scratch runs at tt (typed tt parameter set, band 1, trim 5), refd lay 836.1 ps after ref at the 25th cycle with a 10 ps largest step, 852.0 ps with 25 ps and up to 15 ps either way from cycle to cycle with 50 and 100 ps, and the change of C1's voltage per cycle changed sign from cycle to cycle. The settled pulse timing theta differed by up to 25 ps between these runs.

Two faults of the first deck made it worse. Its behavioural divider drew piecewise-linear edges, whose corners set no time step, so the divider's edge moved with the step that happened to straddle it. Its pump was on from the first instant, and the PFD's undefined state at the operating point put about 17 mV on vctrl in the first cycle. Its regulator also started from the preset with the ring's load switched on at once, and vring overshot by 32 mV in the first 10 ns.

## Fix

The settling run now uses `trtol=1` with a largest step of 1 ns. In the same 0.3 us scratch comparison refd then lay within 3 ps of the 10 ps run and theta within 2 ps, at about half its cost. The divider's edges are tanh-shaped, the pump is enabled half a reference period after the first reference edge, and the ring's phase is held until 2 ns before that edge, while the regulator picks up its load and the behavioural ring learns the regulator's offset.
