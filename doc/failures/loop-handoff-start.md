# Lock run started off the transistors' lock point

With every whole-macro run on truncation tolerance 1 and a 5 ps limit, the first lock run without a reference step (loop bench, tt, schematic, fast ngspice) walked 6 ps over its 20-cycle window and read lock_ps 9.99 ps. The settling run had ended at a skew of +5.3 ps, and the lock run sat at -14 to -16 ps and still moved.

## Cause

Five parts of the start were not the macro's periodic state. Each was found by writing the lock run's inner nodes out in a scratch copy of its deck.

| Part | What the lock run showed | Size |
|---|---|---|
| Level converters of slitx_buf | the coupling nodes started 60 to 95 mV from where they settle, so p1 fall to div fell from 421 to 398 ps over 150 ns | 23 ps |
| Replica converter in slitx_inj | its coupling node started 120 mV low before the first edge, and its feedback resistor's inner nodes, which the kit's resistor model loads with its end capacitances, started at the operating point | 18 ps of ref to refd over the run |
| Divider delay of an injected fall | the fall that the pulse pulls in crosses the converter 7.5 ps sooner than a free-running one, and the settling run used the free-running delay | 7.5 ps |
| First refd without a div edge | the divider could not be released in time for the first reference edge, so up stayed on for a whole cycle and moved vctrl by 0.3 to 0.8 mV through the held pump's switches | 10 to 15 ps of phase over 50 ns |
| Free-running start used for the frequency handoff | its divider ran against a reference of arbitrary phase, and the PFD's long pulses moved the ring's period by up to 3 ps from one nanosecond to the next | 1.3 ps a cycle of drift error |

## Fix

- A 120 ns free-running start at the model's state reads the divider's delay and each converter node's final mean by extrapolation over three 20 ns windows, and moves each node's preset by its error at the start (bench/pll.py, `divider_run`).
- An injection-locked start beside it, with the pump held, reads how much sooner the converter answers an injected fall, and the settling run and the placement use that delay (`injected_run`).
- The settling run writes the replica converter's coupling node and resistor nodes over the reference's low phase, and the lock run starts them where that phase has them at its own lead-in (`low_phase`, `replica_preset`). The replica regulator's nodes are preset from the settling run too.
- The first reference edge is placed where the divider can already answer it, with the reset released 2.3 ns into every start.
- The frequency of the handoff comes from a start with the divider held in reset and no reference, so the PFD stays idle (`quiet_start`).

With these, ref to refd moves 0.7 ps over the lock run and the divider delay about 1 ps. The regulators still start a little off their loaded state, and the run's first 12 or so cycles hold that start, so the lock run runs 35 cycles and reads its last 20. What is left between the settling run and the transistors is in `signoff/pending` (`loop_handoff_walk`).
