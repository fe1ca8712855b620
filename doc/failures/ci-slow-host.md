# Benches timed out on a slower host

A clean-clone run of `.ci/run` on the drawn ring's landed tree, on another host of the same kind with only the stock ngspice, failed after 119 minutes. The figures that finished were the same as those of the landing's own CI, but that host spent 2.2 to 2.4 times the CPU minutes on each bench (the loop bench 114 / 111 / 123 CPU minutes at tt / slow / fast against 49.2 / 51.1 / 51.8, and 1807 s of wall time for the tt lock run). The model bench at all three corners ran past its 75-minute time-out, the ripple bench past its 45 minutes, and 15 of the 48 duty samples past their 15 minutes. The planted pump fault failed as a fault, because bandwidth_n5 had no value without it either.

## Cause

- The time-outs were sized at 1.5 to 2 times the landing host's wall times. The model, osc, ripple and duty benches run at nice 19 beside the loop benches, so their wall time grows with the host's slowness and with the load beside them, not with their own work, and a slower host takes them past their time-outs.
- The spec phase was bound by the machine's CPU, not by the loop bench's serial runs: about 360 CPU minutes on eight cores, of which the loop benches took 152, the model benches 94 and the duty samples 90.
- The pump fault was caught on the model bench's bandwidth row, so the faults phase ran the whole model bench at three corners, about 90 CPU minutes, for one fault.

## Fix

- The pump fault is caught by `pump_current`, a row on the pump's up current at icp = 10 (10 to 20 uA) read by a short bench of two operating points (`bench/pump.sp`), at every corner (28.7, 23.3 and 36.0 uA under the fault).
- The model bench measures its 500 MHz c(theta) row, which serves only the model's lock at N = 5, on 9 points in place of 21, with the same model figures (`doc/ci_cost.rst`).
- The duty bench presets its ring regulator at the settled gate voltage and reads its free run from 26 ns in place of 70 ns, which takes about 13 % off each sample with every worst duty within 0.08 points.
- Each niced bench's time-out is at least 2.5 times its wall time in the clean-clone CI that the README's cost table gives: model 110, ripple 90, osc 60 and 40 minutes a duty sample.

## What is left

The clean-clone CI with these changes took 38 minutes on the host where the project's CI runs, against 59 for the drawn ring's landing: 35.3 minutes of spec and 2.2 of faults, in place of 45.3 and 12.9. The benches printed 295 CPU minutes. Its tt lock run took 685 s, so the slower host is 2.64 times slower than this one and would take about 100 minutes, inside CI's 120 but not within the 60 that the project asks of it.

The rest is the loop bench. Its three corners take 133 of the 279 CPU minutes of the spec phase, and each corner's chain of block measurements, starts, settling run and 35-cycle lock run takes 26 to 28 minutes of wall time here, about 72 minutes on the slower host, before any other part of the run. The proof's runs and step controls are unchanged, so the 60 minutes cannot be reached on such a host without a shorter proof (`ci_slow_host` in `signoff/pending`, `doc/ci_cost.rst`).
