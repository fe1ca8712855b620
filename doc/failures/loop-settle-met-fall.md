# Settling run: the met fall and the size of each advance

The settling run of the loop bench (bench/pll.py) has a behavioural ring, whose excess phase takes c(θ) at each rising edge of the injection pulse, and a behavioural divider, whose edge follows the fall of p1 that completes N counts by the macro's divider delay. Everything else is in transistors. Its final state starts the lock run.

## Cause

Two faults of the behavioural ring put the settled state off the one the model and the transistors hold.

The divider read the ring's phase at the time of its own edge, about 410 ps after the fall that it retimes, so every advance between that fall and div moved div. A pulse ahead of the fall (θ below zero) therefore moved the retimed fall by the whole of c(θ), where the kick runs move it by its own advance, 2.0 against 12.2 ps at θ = −20 ps at slow. With the skew held by the pump, the settled θ came out lower by about c(θ) less that advance, which is 10.7 ps at tt.

Each pulse's advance was c(θ) times max(ddt(window), 0), with θ read while the advance was already moving it. The transient takes 3 to 10 ps steps across the window's 15 ps edge, and the clipped derivative did not sum to c(θ). In the clean-clone CI of fb15424 at tt the last pulses advanced the ring by 13.6 ps at θ = −39 ps, where c(θ) is 17.5 ps. A scratch deck with one 20 ps pulse edge and a fixed step gave 16 % too much at 1 ps steps and a tenth of the advance at 20 ps. The settled drift, which equals the advance, was wrong by the same amount, and the run's θ and drift moved with anything that moved its time steps.

## Fix

- θ is read against the free-running falls. The ring's excess phase is held from before each pulse edge, tracked with its known slope so that it follows without lag, and the edge's own advance is taken out of θ.
- The window is held high from its rise until the pulse has fallen, and its slope is the current of a 1 pF capacitor, not clipped. The advance then sums to c(θ) at any time step (0.015 cycles within 0.05 % at 1 to 50 ps steps in the scratch deck).
- At each pulse, node `pending` takes c(θ) less the met fall's own advance (`injection.met_ps`, at most to the pulse, none above θ = 0), and the divider's phase leaves `pending` out until div is high. The divider then retimes the met fall as the kick runs moved it, and every later fall has moved by c(θ), as in the model.

On the settling run's last pulses at tt (scratch run from the block measurements of the clean-clone CI of fb15424, extracted ring) the ring advanced by 15.05 ps at θ = −28.3 ps, against c(θ) of 15.05 ps, and `pending` took 11.07 ps against 11.06 ps. At slow the figures are 9.82 against 9.82 ps and 7.45 against 7.44 ps.
