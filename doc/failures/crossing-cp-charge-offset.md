# Pump charge offset at the crossings

## Case

Driven by slitx_pfd at zero skew (icp = 10, vctrl held at 0.95 V), the cp bench gives a charge offset of -10.0 ps at slow_cold (ss, 1.71 V, -40 C, res and cap high) and -14.4 ps at fast_hot_low (ff, 1.71 V, 105 C, res and cap low), against the 10 ps budget of the pump. It gives +7.7 ps at ss_rclow, +0.5 ps at ff_rchigh and +3.3 ps at tt in the same pass, and -0.6 ps at the slow corner in the cell's own results. Up and down currents still match within 0.4 % at every crossing.

## Cause

ss_rclow differs from the slow corner only in its resistors and capacitors, and the pump current there is 16.1 uA instead of 12.1 uA, because it is made across res_high_po. The offset moves by 8.3 ps between the two. Read as a fixed charge Q0 plus a timing difference, offset = dt + Q0 / Icp, the two runs give Q0 of about -0.40 fC, close to the -0.38 fC per cycle that the pump's own note found at icp = 5. The zero-skew balance therefore rests on a timing difference of the steering drivers that cancels this charge at one current, and it moves whenever the current or the drivers' relative speed moves with supply and temperature. This is an inference from two runs, not a measured split.

## Fix

None is applied, because slitx_cp is not changed in this work. The fixed charge should be removed at its source (the steering switches and their local drivers) rather than cancelled by a length trim, and the cp bench then run at every corner and crossing. The pump's balance across vctrl and icp is already listed as open.

## Later runs

With the PFD's latch moved onto refd and div, the cp bench gives -13.1 ps at slow_cold, -15.0 ps at fast_hot_low and +6.9 ps at ss_rclow. The crossings then span 21.9 ps, more than the 20 ps window, so a trim that shifts them together cannot meet all of them. A longer up-side pull-up (0.65 um) met slow_cold and fast_hot_low but put ss_rclow at +14.0 ps. The attempts are recorded in doc/attempts/crossing_cp_slow_cold.md and doc/attempts/crossing_cp_fast_hot_low.md.
