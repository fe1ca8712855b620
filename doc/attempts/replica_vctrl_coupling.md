# Replica packets on vctrl

With the replica's ring-stage copy on its own follower (vrep), vring's 100 MHz component fell at every corner, but at fast vctrl's 100 MHz component grew from 0.57 to 0.73 mV. The likely path is the follower's own packet on vrep reaching vctrl through its input pair, which has not been checked. The row is open.

| Corner | vctrl at 100 MHz, copy on vring | vctrl at 100 MHz, copy on vrep | vring at 100 MHz, vring / vrep |
|---|---|---|---|
| tt | 0.66 mV | 0.63 mV | 1.72 / 0.46 mV |
| slow | 0.57 mV | 0.52 mV | 1.56 / 0.24 mV |
| fast | 0.57 mV | 0.73 mV | 1.46 / 0.67 mV |

These come from pairs of 200 ns whole-core scratch runs at each corner (schematic, doc/failures/replica-supply-packets.md). The slow and fast pairs ran at lock points where the ring ran 15 and 10 MHz from 1.0 GHz and was not held by the injection, and the tt pair ran before a change to the ring schematic.

## What sets the figure

vring's ripple follows vctrl, which carries the same ripple in both runs of a pair (at tt the difference vring less vctrl is 0.28 mV at 100 MHz). A larger vctrl component at fast therefore reaches the ring as frequency modulation. The fast corner is where the spur lies furthest above the sawtooth (4.6 to 6.5 dB, doc/spur_drift.rst) and where the spur has least margin (-36.7 dBc in the clean-clone CI of 76e310c, extracted ring). The follower's input pair also loads vctrl with about 0.36 pF beside C2's 0.66 pF (`vctrl_follower_load`), 0.31 pF of it gate to source.

## Attempts

No change aimed at this coupling is recorded. The follower (commit 93657e6) was the change that raised it at fast.

## Next attempt

Find the path first: rerun the fast pair with vrep's packet alone removed, by loading the follower with a kit resistor in place of the copy, and compare vctrl's 100 MHz component. A 200 ns whole-core run costs about 3 to 5 CPU minutes on the stock ngspice (13 to 25 CPU minutes a simulated microsecond), so the pair costs about 10.

Attempts recorded: 0 of 3.
