# Injection pulse too slow for the injection strength

On the extracted ring one pulse removes k = 0.174 / 0.133 / 0.217 of the timing error at tt / slow / fast (`make ring-strength`), under the 0.2 that the injection device was sized for. The pulse itself is the main cause. Its rising edge comes from the pulse gate's NAND3, whose three stacked 2 um NMOS pull the driver's 9 um of gate down slowly. In the tt run of the bench, `pulse` rose from 10 % to 90 % of vdd in about 70 ps and peaked at 1.59 to 1.61 V, so the note on the pulse's swing no longer holds with the present loads. Half of vdd on `pulse` coincides with half swing on node 1 at alignment, and by the time the injection device is fully on, node 1 has fallen to about 0.3 V, where the device's current hardly moves the edge.

A sharper pulse (NAND3 pull-downs and the pull-up that ends the pulse at 6 um, the width chain widened to hold 111 ps at tt) with an lvt injection device of the same size raised k to 0.239 / 0.207 / 0.260 on the extracted ring. It is not in the design, because with it the model no longer locked at N = 5 at slow: the stronger c(θ) moves the trim's lock point past the last code there. The record of the injection strength gives the sizes, the figures and what a fix still needs.
