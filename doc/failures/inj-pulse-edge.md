# Injection pulse too slow for the injection strength

On the extracted ring one pulse removed k = 0.174 / 0.133 / 0.217 of the timing error at tt / slow / fast (`make ring-strength`), under the 0.2 that the injection device was sized for. The pulse itself was the main cause. Its rising edge came from the pulse gate's NAND3, whose three stacked 2 um NMOS pulled the driver's 9 um of gate down slowly. In the tt run of the bench, `pulse` rose from 10 % to 90 % of vdd in about 70 ps and peaked at 1.59 to 1.61 V, so the note on the pulse's swing no longer held with the present loads. Half of vdd on `pulse` coincides with half swing on node 1 at alignment, and by the time the injection device was fully on, node 1 had fallen to about 0.3 V, where the device's current hardly moves the edge.

Fix: the NAND3's pull-downs were made 6 um, and so was the pull-up that the width chain turns on to end the pulse. The width chain's inverters were widened to drive it (1.26 um NMOS in the first, 3.36/1.26 um and 5.04/2.52 um in the next two), which keeps the width at half of vdd near 111 ps at tt. The replica line has the same sizes. The pulse now rises in about 40 ps at tt and reaches the rail. The injection device and its dummies were changed to nfet_01v8_lvt at the same 1.5/0.15 um, so the device conducts earlier on the pulse's edge and harder at node 1's low levels. The replica's dummy injection device, the injection drain on its ring-stage copy and every copy of the pulse's load in the benches and the noise budget follow. On the extracted ring k is now 0.239 / 0.207 / 0.260, and the record of the injection strength gives the figures of each step.
