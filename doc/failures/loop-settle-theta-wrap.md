# Settling run stalled by a phase wrap on the fall of p1

The loop bench's settling run at the slow corner stopped 101 ns into the run with "Timestep too small" on the behavioural divider's source (schematic, `signoff sim signoff/slitx.toml loop --corner slow`), after the injection path gained its offset pair and the replica copy its own supply. The same deck had run at every corner before.

## Cause

The behavioural ring kept its phase in two nodes: the fraction of a ring cycle since the last fall of p1, wrapped with floor() exactly on that fall, and the pulse timing theta, wrapped again at -570 ps. With the offset pair the slow corner's pulse arrives within a few picoseconds of the fall of p1, so the injection's kick moved the phase across the first wrap while the solver was iterating. The value of theta stays continuous across that wrap, but its derivatives do not, and Newton's method did not converge. Scratch copies of the deck to 150 ns failed at the same pulse with the trap and gear methods, with a 0.2 ns largest step, with `trtol` of 2 and 3, with the divider's edges twice as wide, and with the start phase moved by 0.05 cycle (the failure moved to the next pulse). Only `trtol=7` passed, at a loss of timing precision that the settling run cannot afford.

## Fix

theta is now computed from the unwrapped phase with the single wrap at -570 ps, one ring period away from the steepest part of c(theta), where no pulse lands. The fraction node is gone. The values are the same as before, because the two wraps cancelled wherever the old deck converged. The slow deck then ran through 400 ns with `trtol=1` (scratch copy of the failed deck).
