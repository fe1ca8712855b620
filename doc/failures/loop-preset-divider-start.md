# Loop presets: ring frequency read while the divider started

The loop bench first measured the ring's free-running frequency in the whole core with the divider running from the operating point. It read 1000 MHz at vctrl = 0.9448 V at tt, while the same deck with the divider held in reset until 80 ns read 983 MHz there and 1000 MHz at 0.9506 V.

## Cause

A divider that runs from the operating point gives the PFD arbitrary phase errors from the first cycle. With the pump disabled its switches still toggle, and their charge moved vctrl by about 1 mV, so the ring period wandered from 955 to 1023 ps over the first 150 ns. The average over that window happened to read 1000 MHz.

## Fix

The free-running runs hold the divider in reset until 80 ns, as the alignment and closed-loop runs do, and read the frequency from 60 ns on. The period is then steady within 1 ps from 50 ns to 390 ns.
