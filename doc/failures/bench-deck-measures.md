# Deck benches: three measurement slips

Known-answer tests of the deck benches' own arithmetic (tests/test_decks.py, stand-in circuits in place of the cells) found three slips.

## Cause

- The PFD bench divided the net up-minus-down on-time at a 10 ps skew by 10 ps, so any on-time difference already present at zero skew read as gain. A stand-in with a true slope of 0.8 read 2.5.
- The buffer bench's comment promised that out follows ref within 1 ns on each edge, while its check (10 % of a 10 ns period) allows 0.5 ns.
- The injector bench printed its intermediate measures (supply, edge times, pulse peak) as `name = number` lines, so they read as figures.

## Fix

The PFD bench subtracts the zero-skew on-time difference before dividing, the buffer bench's comment states the 0.5 ns that it checks, and the injector bench sends its intermediate measures to /dev/null. The tests that found each slip now pass and stay in.
