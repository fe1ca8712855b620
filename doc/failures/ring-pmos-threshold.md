# Ring: standard PMOS too weak at vmid

The first ring used pfet_01v8 pull-ups (W 4, L 0.3) with nfet_01v8 pull-downs, sized for 15 fF on each node.

## Cause

At vring = 0.95 V the standard PMOS is barely above threshold. In a single-inverter run at tt (15 fF load) the output fell in about 165 ps but did not rise within 1.9 ns. In the three-stage ring each transition took about 5 ns. The standard PMOS cannot serve a ring whose supply spans 0.6 to 1.3 V.

## Fix

The pull-ups are pfet_01v8_lvt at its minimum length (0.35 um), and the pull-downs are nfet_01v8_lvt. The same single-inverter run then rose in about 100 ps and fell in about 105 ps.
