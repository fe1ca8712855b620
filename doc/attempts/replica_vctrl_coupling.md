# Replica packets on vctrl

With the replica's ring-stage copy on its own follower (vrep), vring's 100 MHz component fell at every corner, but at fast vctrl's 100 MHz component grew from 0.57 to 0.73 mV. The row was opened on these figures, measured before any attempt:

| Corner | vctrl at 100 MHz, copy on vring | vctrl at 100 MHz, copy on vrep | vring at 100 MHz, vring / vrep |
|---|---|---|---|
| tt | 0.66 mV | 0.63 mV | 1.72 / 0.46 mV |
| slow | 0.57 mV | 0.52 mV | 1.56 / 0.24 mV |
| fast | 0.57 mV | 0.73 mV | 1.46 / 0.67 mV |

These come from pairs of 200 ns whole-core scratch runs at each corner (schematic, failure note "Replica charge packets on the ring supply"). The slow and fast pairs ran at lock points where the ring ran 15 and 10 MHz from 1.0 GHz and was not held by the injection, and the tt pair ran before a change to the ring schematic.

## What sets the figure

vring's ripple follows vctrl, so a larger vctrl component reaches the ring as frequency modulation. The fast corner is where the spur lies furthest above the sawtooth (4.6 to 6.5 dB, see "Spur against drift") and where the spur has least margin (-36.5 dBc in the clean-clone CI of fb15424, extracted ring).

## How the runs were made

Every figure below comes from a 200 ns whole-core scratch run: the deck of bench/core.py with signoff's corner header and start-up lines, the cell netlists of the clean-clone CI of fb15424 (extracted ring), N = 10, injection on and the pump held. Each run starts at that CI's lock point of its corner (tt: band 0, trim 1, vctrl 0.9266 V; fast: band 2, trim 1, vctrl 0.9867 V), where the injection holds the ring and the divider-to-refd skew stays within 0.5 ps over the last cycles. A component is the amplitude of the Fourier component over the ten reference periods from 99 to 199 ns. A run costs 4 to 5 CPU minutes on the stock ngspice.

## Finding the path

The first pair at fast repeated the runs that opened the row, on the schematic at band 2, trim 3 and 0.935 V (the ring now runs about 30 MHz from 1.0 GHz there). vctrl's component was 0.467 mV with the copy on vrep. With the copy moved to a still DC source at vrep's level, for this diagnosis only, and the follower loaded by a kit resistor (res_high_po_0p35, L = 20 um) in place of the copy, it fell to 0.169 mV.

At the fast lock point the same split gives:

| Run at fast | vctrl | vring | vrep | Supply current |
|---|---|---|---|---|
| copy on vring | 0.251 mV | 1.203 mV | 0.226 mV | 4.470 mA |
| copy on vrep (before the attempts) | 0.401 mV | 0.349 mV | 2.094 mV | 4.469 mA |
| copy on a still source, follower under a kit resistor | 0.037 mV | 0.060 mV | 0.035 mV | 4.508 mA |

Nearly all of vctrl's 100 MHz component is the copy's packet coming back through the input pair of whichever regulator supplies the copy. In each case vctrl carries about a fifth of that regulator's output ripple (0.21 with the copy on vring, 0.19 on vrep). The pair's tail follows its feedback input, and the gate capacitance of the vctrl device carries the tail's ripple onto vctrl. vrep carried more ripple than vring had with the copy on it (2.09 against 1.20 mV), because at the copy's light load the replica regulator's crossover lay near 100 MHz against the ring regulator's 160 MHz at the ring's load. The ring itself then gets this ripple back through its own regulator, which follows vctrl.

## Attempts

| # | Change | fast: vctrl / vring / vrep | tt: vctrl / vring / vrep | Kept |
|---|---|---|---|---|
| before | copy on vrep | 0.401 / 0.349 / 2.094 mV | 0.299 / 0.240 / 1.895 mV | |
| 1 | diode load on vrep (xrepload, nfet_01v8_lvt 11/0.5 um, the row `replica_supply_offset`) | 0.270 / 0.192 / 1.326 mV | 0.265 / 0.176 / 1.599 mV | yes |
| 2 | attempt 1 and 25 pF of MIM on vrep (cap_mim_m3_1, 14 of 30 x 30 um) | 0.216 / 0.178 / 1.067 mV | 0.161 / 0.144 / 0.962 mV | no |
| 3 | attempt 1 and an RC ahead of the replica regulator's input (res_high_po_0p35 L = 90 um, about 90 kOhm, from vctrl, and cap_mim_m3_1 7 x 7 um, about 0.1 pF, to vss) | 0.043 / 0.059 / 1.582 mV | 0.041 / 0.076 / 1.671 mV | yes |
| for reference | copy on vring | 0.251 / 1.203 / 0.226 mV | 0.247 / 1.463 / 0.143 mV | |

Attempt 1 raises the replica regulator's load to the ring's, which lifts its crossover to the ring regulator's (from 103 to 163 MHz at fast and 0.95 V, scratch copies of the ldo bench) and cuts the packet on vrep by a third. vctrl still carried 8 % more at fast and 7 % more at tt than with the copy on vring. The skew of the last cycles moved by 0.1 ps at fast and 0.2 ps at tt, and the supply current rose by 0.83 and 0.51 mA.

Attempt 2 takes a fifth more off vctrl at fast and two fifths at tt. It was not kept. The extra capacitor halves the replica regulator's crossover, to 20 MHz at slow and 0.6 V with a 52 degree margin (scratch copy of the ldo bench), below the 40 MHz that the ring regulator is held to, so vrep would follow vctrl more slowly than vring does. It also takes 12,600 um2 of MIM.

Attempt 3 leaves the replica regulator's loop as it is and gives the coupled current a path to vss. Below the RC's corner (about 6 MHz with the pair's 0.17 pF) the input follows vctrl, and at 100 MHz the capacitor holds the input while the resistor isolates it from vctrl, so the packet's share on vctrl falls about sixfold. vrep now follows vctrl through that corner. vrep moves the refd edge by about 0.05 ps/mV (the skew moved 0.1 to 0.2 ps for 3.2 mV in attempt 1), so a lag of vrep inside the loop's 4 to 7 MHz bandwidth reaches the loop only through that small slope. No DC current flows in the resistor. Its noise (about 39 nV/rtHz, 0.12 mV rms up to the corner) would move refd by about 0.006 ps rms at that slope, an estimate that has not been run through the noise budget. The capacitor and the pair together put about 0.28 pF on vctrl at 1 MHz, 0.11 pF more than the replica regulator's input alone, which is the load that the row `vctrl_follower_load` estimates.

## Cost of the kept change

The diode load adds 0.51 mA at the tt lock point and 0.83 mA at fast (supply current of the 200 ns runs), 0.91 mW at tt. The RC takes a 90 um strip of res_high_po_0p35 and 49 um2 of MIM. Behind it the replica regulator's input puts 282, 290 and 274 fF on vctrl at 1 MHz (tt, slow, fast) against 170, 166 and 174 fF before, and 86, 69 and 106 fF at 10 MHz (`make vctrl-load`, schematic). The model with C2 raised by both inputs at their 1 MHz figures keeps the bandwidth and peaking rows at every corner and N (4.17 to 7.13 MHz, at most 0.62 dB, see "Regulator load on vctrl").

A `signoff sim` run of the loop bench at tt with both changes (extracted ring, 41.3 CPU minutes) gave power 7.457 mW, spur -37.15 dBc, lock 0.179 ps and step error 16.2 %, against 6.546 mW, -36.95 dBc, 1.083 ps and 17.7 % in the clean-clone CI of fb15424. The record "Offset of the replica supply" lists its other figures. The slow and fast corners of the loop bench were not run with the changes.

A pair at slow, at that CI's lock point (band 0, trim 3, vctrl 1.0183 V), was run with the kept changes only. vctrl's component fell from 0.267 to 0.073 mV, vring's from 0.173 to 0.043 mV and vrep's from 1.728 to 1.617 mV, vrep's mean came from 5.26 mV above vring's to 0.09 mV below it, and the supply current rose by 0.57 mA. The injection did not hold the ring in this pair (the skew moved by about 5 ps a cycle in both runs).

## Result

With attempts 1 and 3 in place, vctrl's 100 MHz component is 0.043 mV at fast and 0.041 mV at tt, a sixth of its figure with the copy on vring (0.251 and 0.247 mV) and a seventh to a tenth of its figure before the attempts. vring's component is 0.059 and 0.076 mV, against 0.349 and 0.240 mV before. At slow vctrl's component is 0.073 mV with the kept changes. The follower no longer raises vctrl's component at these corners, so the row is met (200 ns whole-core scratch runs on the extracted ring of the clean-clone CI of fb15424).

Attempts recorded: 3 of 3.
