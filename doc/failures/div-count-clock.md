# Divider counter clock too slow at the slow corner

## Cause

In the first sizing the counter clock came from a 1.0/0.5 um tap inverter and a 4/2 um buffer, and the tap inverter also clocked the two release flops. At the slow corner (ss, 1.71 V, 105 C) count_clock lagged divclk by about 145 ps, and a counter flop took about 220 ps from count_clock to its output. With N = 5 the feedback into counter flop 0 arrived about 50 ps before the next count_clock edge, its first stage only reached 0.8 V, and the divider counted 6 instead of 5 at 2.0 GHz (schematic, scratch run).

## Fix

The tap inverter is now 3.0/1.5 um and the counter buffer 10/5 um in four fingers. The counter flops got 1.26 um stage-1 pull-ups, stage-3 stacks and output inverters. N = 5 and N = 9 then divide correctly at 2.0 GHz at the slow corner, which leaves about 10% above the 1.8 GHz that the divider must reach. The larger tap inverter slows the kit buffer in the div bench to a 52 ps divclk edge (20 to 80%), inside the level converter's range.
