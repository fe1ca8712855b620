# CPU of the ripple bench

The ripple bench finds the slow corner's 1.0 GHz point of the ring on its regulator, then puts 20 mVpp at 1 MHz on the 1.8 V rail and reads the ring's peak frequency deviation over one ripple period. Its budget is 5 CPU minutes. In the clean-clone CI of 76e310c (extracted ring, stock ngspice) it printed cpu_min 6.34 and fdev_pct 0.0068 %, so the ripple row is met with a wide margin and the CPU row is unmet by about a quarter.

## What sets the figure

The bench makes eight runs: four band runs at 0.95 V, three vctrl runs on band 0 to find 1000 MHz (1.0190 V in that run), and the ripple run. The ripple run is the long one, 0.2 us of start plus one 1 us ripple period and 20 ns, with a 20 ps largest step, and it covers about 1200 ring cycles with every node of the ring, regulator, bias and buffer in transistors. Its length is set by the 1 MHz ripple of the specification.

The figure rose with the circuit: 4.09 and 5.03 CPU minutes in the clean-clone CIs before and on the converged block controls (schematic), 6.75 and 7.32 in the two CIs of the drawn ring (extracted), and 6.34 in the CI of 76e310c.

## Attempts

No change aimed at the ripple bench's CPU is recorded. The start state of the off bank plates (doc/failures/ripple-plate-drift.md) was made to stop the ring's drift, not to save time, and its cost was not measured.

## Next attempt

The 0.2 us start can likely be shortened. With the plates started at their node's voltage, a scratch run of the ripple circuit without ripple at slow held the ring at 1025.74 to 1025.75 MHz from 80 to 280 ns (doc/failures/ripple-plate-drift.md), so a start of about 0.1 us may serve. That takes about 8 % off the ripple run, not the quarter that the budget needs, so the seven search runs, whose CPU the bench does not log apart, must be timed and shortened too. Each trial costs one ripple bench at slow, about 6.5 CPU minutes on the stock ngspice, and its fdev_pct is then compared with the CI run's 0.0068 %.

Attempts recorded: 0 of 3.
