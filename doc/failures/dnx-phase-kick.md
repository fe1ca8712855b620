# Extra down pulse: phase kick through R1

The trim detunes the ring slow with one extra down charge of 30 fC before the pump is held. In the real-number model with that charge taken from vctrl as a 2 ns, 15 uA down pulse of the pump, the trim at N = 10 and tt ended in cal_fail (typed tt parameter set, a scratch copy of slitx_ctrl that holds the pump from the cycle of the pulse).

## Cause

A charge Q that enters vctrl passes through R1 on its way to C1. The drop across R1 while it flows retards the ring's phase by Q x R1 x Kvco, whatever the pulse's length, because the area of the drop is Q x R1. At N = 10 that is 30 fC x 5.75 kOhm x 2.92 GHz/V, or 0.5 ring cycle, on top of the 0.3 mV (about 8 ps a reference cycle) that stays on C1. The injection then pulled the ring onto the pulse from half a cycle away and locked it one ring cycle off the divider's count, so the skew at the PFD read about +1000 ps at every code and lead never changed sign.

With the pump left on after the pulse, as slitx_ctrl's KICK step does for three clk_sys cycles, the loop corrects the phase error through the same R1 and returns nearly the whole charge to C1. The ring was then 0.4 ps a cycle slow instead of 8 ps, too slow a walk for the trim's 32-cycle settling, and the search read lead from a ring still in the dead zone.

## Fix

The extra down charge must be moved across C1, from vctrl's plate to the plate above R1, so that it detunes the ring without a phase step. A sink from that lower plate to vss would not do, because it lies in parallel with R1 and gives the same kick. slitx_cp therefore draws one pump unit from vctrl and returns it to C1's lower plate (port c1b of slitx_lpf) while dnx is high, and the model moves its measured charge the same way. With the model's first 30 fC, taken there over 2 ns, the trim at N = 10, tt, sees a detune of 7.1 ps a cycle: the three pump-on cycles of KICK still return about 1 ps of the 8.2 ps that the charge gives at the lock point.
