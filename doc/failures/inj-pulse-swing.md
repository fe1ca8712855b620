# Injection pulse did not reach the rail

The first pulse gate drove `pulse` through an inverter of 1/2 um with a min-size NAND3 in front of it. Into the injection gate and its route, the pulse rose and fell in about 60 ps each, so at a 106 ps width it peaked at 1.5 V and never turned the injection device fully on.

Fix: the NAND3 pull-downs were made 2 um, its pull-ups 1.26 um, and the driver 3/6 um. The pulse now reaches the rail at every corner, and the width measured at half of vdd is set by the width chain, not by the edge rates.
