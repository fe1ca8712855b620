# Clean-clone CI over its 60 minutes

The clean-clone CI of the loop, model and logic work took 71 minutes on the CI machine (63 minutes in a clean-clone run here), against the 60 minutes that the project allows and the 30 it aims at. Every row was met or listed, so the time alone kept the work from landing.

## Cause

The fast corner's loop bench set the wall time, at 52.6 minutes, and the faults ran for about 5.5 minutes after it. Three things made that bench long.

| Part | Fast corner, before | What held it up |
|---|---|---|
| Start | 6 minutes late | signoff's eight job slots went to the osc, model and first two loop benches, so the fast loop bench waited for the osc bench at tt |
| Block measurements and the first two free-running starts | 12.7 minutes | every bench ran at the same priority, about 30 processes on eight cores |
| Settling run, 2.4 us | 20.2 minutes | serial |
| Free-running start after the settling run | 1.7 minutes | serial |
| Transistor run, 42 reference cycles | 17.8 minutes | serial |

## Fix

CI gives signoff twelve job slots, so all twelve benches start at once. The model, osc and ripple benches run at nice 5 and leave most of the cores to the loop benches, which have no time to spare. The first free-running start, which only reads the converters' coupling offsets, stops at 9 ns instead of 30 ns. The settling run ends at 2.0 us, where C1 lies within 0.01 mV of its value after 2.4 us at every corner. The transistor run steps the reference three cycles after the pump starts instead of six and keeps seven cycles after the step ahead of the 20-cycle lock window instead of twelve, 34 reference cycles in all.

Reusing the second free-running start, made at the presets, to place the transistor run was tried as well and dropped. At slow it read the ring 0.27 MHz further from the band curve than a start at the settled state with the settling run's regulator nodes, so the transistor run began off lock, its offset crept by up to 0.25 ps a cycle, and lock_ps came to 5.01 ps (`signoff sim` of the loop bench at slow).

A first clean-clone run with these changes shared the machine with three other loop and model runs and a duty sweep. At nice 10 the model benches at tt and fast, the osc bench at fast and the ripple bench then ran past their 40- and 30-minute time-outs, and the run failed. The benches beside the loop now run at nice 5, and a timed CI run needs the machine to itself.
