# Flop run too short for the wider converter at slow

With the third duty attempt's converter sizes, the loop bench at slow stopped in its block measurements with "only 1 delays, need 2" (signoff sim, schematic, fast ngspice).

## Cause

The flop run starts the ring, buffer and divider from their operating point and reads the divider's clock-to-output on the second div edge. At slow the wider converter leaves divclk still until 19.2 ns, against 10.1 ns at tt and 4.1 ns at fast, so the 30 ns run held one div edge. The converter's coupling node starts at the inverter's trip point and the larger second inverter loads its first stage, so the first edges of p1 take longer to swing it through.

## Fix

The flop run lasts 40 ns (bench/blocks.py, FLOP_TSTOP). In the macro the divider's first clock edges come this late only after a start from the operating point, which the sequencer covers with its band and settle steps, and the loop bench's own starts preset the coupling nodes.
