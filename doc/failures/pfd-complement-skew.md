# PFD complement skew

## Cause

upb and dnb are made by a pass gate and an inv_2, to match the inv_1 and inv_2 that make up and dn. The pass gate was first sized at W = 0.64 um (NMOS) and 0.5 um (PMOS) in a scratch netlist without junction areas, where upb crossed up within 5 ps. The netlisted schematic carries the junction areas, which load the pass gate's output, and upb then crossed up 8.6 ps late at tt and 21 ps late at slow (pfd bench).

## Fix

The pass gate was widened to W = 0.8 um (NMOS) and 0.6 um (PMOS), sized on the netlisted schematic, so both edges of upb and dnb cross their partners within 2.4 ps at tt (pfd bench). The error still grows at the other corners, as the cell notes say.
