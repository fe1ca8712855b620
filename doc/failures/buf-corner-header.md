# Slow and fast runs at typical temperature

The first signoff runs of the buf testbench at the slow and fast corners ran at 27 C and 1.8 V, and signoff rejected them ("the deck ran at 27 C, not 105 C").

## Cause

The deck included the typical model header for standalone runs. signoff dropped the model files from that header but kept its .temp and .param vdd lines, which came after its own and overrode them.

## Fix

The deck includes no model header. signoff supplies the models, temperature and vdd, and a standalone run must prepend a corner header to the deck.
