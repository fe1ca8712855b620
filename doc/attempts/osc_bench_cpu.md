# CPU of the osc bench

The osc bench runs the ring on its regulator with the buffer at each of the 8 bands and at vctrl 0.6, 0.95 and 1.3 V, 24 runs a corner, and reads the range and overlap rows from them. Its budget is 5 CPU minutes a corner. In the clean-clone CI of 76e310c (extracted ring, stock ngspice) it printed cpu_min 3.59 / 3.27 / 7.46 at tt / slow / fast, so the row is unmet at fast only.

## What sets the figure

Each run lasts 30 ns plus 32 periods of a guessed frequency taken from the tt band curve, with a largest step of a 75th of the guessed period. The decks in the CI run's folders have the same stop times and steps at tt and fast (band 0 at 1.3 V: 41.9 ns with 4.9 ps steps; band 7 at 0.6 V: 1.05 us with 0.43 ns steps), and their output files have the same number of rows. The fast corner's doubled cost therefore comes from the solver's own time points on the fast devices, not from the length of the runs. The bench does not log the CPU of each run, so which of the 24 runs take it is not recorded.

At fast the figure was 6.2 and 6.02 CPU minutes in the two clean-clone CIs on the schematic that listed it, and 7.25 and 7.46 in the two with the drawn ring's extraction, so the extracted ring's load added about a fifth. The ring slip fault reruns the bench at every corner (4.78 / 6.29 / 3.99 CPU minutes in the same CI).

## Attempts

No change aimed at the osc bench's CPU is recorded. Commit bec5668 changed how the bench reads p1 and lets a run grow when p1 has a cycle too few, which made the slipped ring's runs longer, and commit 4964d80 made the bench print cpu_min. Neither was measured for cost against the bench before it.

## Next attempt

Log the CPU of each of the 24 runs at fast, then shorten the run that dominates: for example the 30 ns start, if the band runs of the block measurements show the ring settled sooner, or the largest step on the bands above 2 GHz. Each trial costs one osc bench at fast, about 7.5 CPU minutes on the stock ngspice, and the range and overlap figures must then be compared with those of the CI run at all three corners (about 15 CPU minutes more).

Attempts recorded: 0 of 3.
