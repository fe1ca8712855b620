# Behavioural loop: offset lost in a running integral

The behavioural reference loop (bench/loop_behav.sp) reads the divider-to-reference offset of each reference cycle from the PFD's net up-minus-down time.

## Cause

The first version integrated the net up time over the whole run and took the difference between samples one reference period apart. During the 50 MHz acquisition the integral reached about 1e5 ps. The solver's relative tolerance (1e-5) then allowed an error of about 1 ps in every sample, so no 20-cycle window stayed within 5 ps and the deck reported no lock. The same run, measured from the ref and div edge times with bench/measure.py, locked at 2.8 us.

## Fix

The integrator is now cleared once a reference cycle, halfway between reference edges, and sampled just before it is cleared. Its value stays within the offset of one cycle. With the fix the deck reports lock_ns = 2790 and step_lock_ns = 760. The ref and div edge times of the same run, dumped and measured with bench/measure.py, give 2790 ns and 760 ns.
