# PFD bench crossing error

## Cause

The bench first gathered the four crossing errors with `compose edges values $&sur $&suf $&sdr $&sdf`. compose parses its values as one expression list, so a negative value after a positive one was read as a subtraction and the two merged. At the slow corner the bench printed complement_skew_ps = 8.73, which is 11.18 - 2.44, instead of the 11.18 ps of the dn rising edge.

## Fix

The widths, set times and crossing errors are now written into vectors element by element (`let edges[2] = sdr`) before vecmin, vecmax and abs are applied. The deck was then run on a stand-in cell with known crossing errors of +3 ps and -7 ps and printed 7.
