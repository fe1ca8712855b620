# Offset of the replica supply

The replica path's ring-stage copy runs on vrep, the output of a second slitx_ldo (xrepldo in slitx_core) that follows vctrl, so that its charge packets stay off the ring's supply. vrep should sit at vring, because the copy's delay must follow a ring stage's. Each regulator's output sits a few mV above vctrl, and the offset grows as the load falls, so vrep, which carries only the copy, sits above vring, which carries the ring. The row is open because that offset is measured only in scratch runs and is not held by any row.

| Corner | vrep less vring, 0.6 to 1.3 V | Near the 1.0 GHz points |
|---|---|---|
| tt | -0.2 to +6.5 mV | 3 to 4 mV |
| slow | -0.2 to +8.1 mV | 3 to 4 mV |
| fast | -0.1 to +5.7 mV | 3 to 4 mV |

These come from scratch copies of the ldo bench (schematic netlists, signoff's corner headers), with one regulator loaded by band 0's ring current at each vctrl and the other by 0.02 or 0.05 mA for the copy. In a scratch run of the regulator-up step at slow, vrep lay within 4.1 mV of vring and 11.9 to 12.4 mV above vctrl from 0.5 us after enable to the end of the 1.4 us step, with the ring regulator 8 to 9 mV above vctrl. All figures are in doc/failures/replica-supply-packets.md.

## What sets the figure

The 12 mV is the regulator's own offset at light load (10.8 to 12.4 mV at slow in the ldo bench copies). Near the lock points 3 to 4 mV changes the copy's delay by about 1 % at 2.92 GHz/V. The largest figures come at 1.3 V on band 0, above 2 GHz, where no lock point lies.

## Attempts

No change aimed at the offset is recorded. The follower itself (commit 93657e6) is what introduced it, and the figures above are its checks.

## Next attempt

Load vrep with a kit resistor or a bleeder sized so that its current density in the pass device matches the ring regulator's, and repeat the ldo bench copies at the three corners. Each copy is a short operating-point and AC run, a few CPU minutes for all three corners, but the added current raises the macro's power (the second regulator already adds 0.91 mA at tt), so the power row would be read again in a loop bench at tt (about 45 CPU minutes on the stock ngspice).

Attempts recorded: 0 of 3.
