# Clean-clone CI over its 60 minutes

The clean-clone CI of the loop, model and logic work took 71 minutes on the CI machine (63 minutes in a clean-clone run here), against the 60 minutes that the project allows and the 30 it aims at. Every row was met or listed, so the time alone kept the loop, model and logic work open.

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

## Second round

A clean-clone CI with these changes, with the machine to itself for most of its run, took 64 minutes here: 47.5 minutes of spec and 15.7 of faults. A timeline of every ngspice run, read every 30 seconds, showed where the fast corner's loop bench spent its 47.5 minutes:

| Part | Fast corner | Note |
|---|---|---|
| Block measurements | 4.5 minutes | the bands, then the reference path, then the c(theta) runs |
| Converter and divider starts, the model | 3.5 minutes | serial |
| Settling run, 2.0 us | 20.6 minutes | one core; 49 000 time points at tt, 23 ms each |
| Free-running start after the settling run | 2.3 minutes | serial |
| Transistor run, 34 reference cycles | 16.1 minutes | one core |

The settling run's points gather at the reference's and the divider's edges, about 250 a reference cycle, and each takes about four Newton iterations of the transistor blocks. Looser step control does not pay: over the first 300 ns at tt, the truncation tolerance of 1 that the run uses put refd 2.4 ps and the pulse 5.2 ps late against a run with 10 ps steps, while the default tolerance (7) or a 25 to 50 ps step limit put them 13 to 33 ps late; device bypass doubled the cycle-to-cycle noise of theta. So the settling run's cost is in the circuit and its length.

The faults phase runs the model and osc benches at three corners at once, about 107 CPU minutes in this run, so it is bound by the CPU of those two benches, not by their priority. Under that load every bench took 20 to 35 % more CPU than when run alone (the model bench at fast 25.6 against 21.4 CPU minutes, the osc bench at fast 17.9 against 13.0).

That run already had the benches beside the loop at nice 19 and the tt and slow loop benches at nice 4, so that the fast corner's block measurements go first. One change came from the timeline: the free-running start that places the transistor run now runs from the settling run's state 0.25 us before its end, written by the running simulator, while the settling run finishes, which takes its 2.3 minutes off the serial path.

Shortening the settling run was weighed and not done. The mean voltage across R1, vctrl less C1, still decays with a time constant of about 1.3 us (0.122, 0.063 and 0.041 mV in the 100 ns before 0.6, 1.4 and 2.0 us at tt), so C1 is still charging, theta moves from 6.0 to 8.6 ps between 1.4 and 2.0 us, and the settle figure read at 1.4 us is 20 % at tt and 14 % at slow against 0.44 and 0.15 % at 2.0 us (the same run's waveforms read at the earlier times).

The clean-clone CI with both changes took 64 minutes here again: 44.3 minutes of spec, against 47.5, and 18.8 of faults, against 15.7. At fast the settling run took 22.3 minutes and the transistor run 15.1, and the free-running start ran beside the settling run's end as intended. Under the pump ratio fault the model bench took 14.9 to 18.7 minutes wall at the three corners, beside the osc bench under the ring slip, which takes 13 to 19 CPU minutes a corner because the slipped ring needs longer runs. The faults phase now costs as much as the spec phase saved, so CI stayed over its 60 minutes. What is left is the model bench's CPU, which the faults phase pays three times, and the serial settling and transistor runs at fast.

A last clean-clone CI of the same benches, with nothing else on the machine, took 55 minutes: 38.7 of spec and 15.2 of faults, with the same figures. Of the two 64-minute runs above, the first shared the machine with scratch simulations and the second only with unit-test runs, so the spread from 55 to 64 minutes is mostly the machine's own.

## Third round

The next clean-clone CI ran the same loop, model, osc and ripple decks with the stock ngspice and nothing else on the machine, and took 22 minutes: 16.0 of spec and 5.4 of faults, with the same figures. Every bench took about 2.5 times less CPU than in the 55-minute run (the loop bench 16.9 / 15.6 / 20.9 CPU minutes at tt / slow / fast against 41.4 / 39.5 / 53.9, the model bench 9.65 / 6.99 / 9.35 against 25.4 / 18.0 / 25.3). At fast the settling run took 7.3 minutes and the transistor run 5.6. No deck changed between the two runs, so the spread is the machine's, and a run on a machine like the earlier one would take about as long as before.


## Converged control

The loop and model benches then moved to the converged step control, the loop bench to a lock run of 35 reference cycles and a step run side by side, and the duty bench into CI with 16 samples at every corner. A clean-clone CI with the stock ngspice and nothing else on the machine took 51 minutes: 41.3 of spec and 9.6 of faults. The loop bench took 54.5 / 52.3 / 55.5 CPU minutes at tt / slow / fast, the model bench 28.3 / 25.5 / 27.5, the osc bench 2.95 / 3.01 / 6.02, the ripple bench 5.03, and a duty sample 1.03 to 1.52. All three loop benches finished about 33 minutes into the spec phase, and the model benches and duty samples, which run at the lowest priority, filled the cores until 41 minutes. A `signoff sim` of the loop bench alone at fast took 33.7 minutes wall: 4.3 for the block measurements, 5.8 for the converter and divider starts, 6 for the settling run and 16.5 for the lock run. The rows `loop_bench_cpu`, `model_bench_cpu`, `osc_bench_cpu` and `ripple_bench_cpu` in `signoff/pending` hold the benches that stay over their CPU budgets.

## Drawn ring

With the extracted ring in every bench, two clean-clone CIs with the stock ngspice and nothing else on the machine took 59 minutes each. The second took 45.3 minutes of spec and 12.9 of faults. The loop bench took 49.2 / 51.1 / 51.8 CPU minutes and 30.8 / 31.5 / 28.1 minutes wall at tt / slow / fast. The model bench took 32.7 / 29.3 / 31.7 CPU minutes, the osc bench 3.48 / 3.26 / 7.25 and the ripple bench 7.32. The duty samples took 32.7 / 29.7 / 27.7 CPU minutes a corner over 16 samples. The loop benches no longer end the spec phase: the model benches and duty samples fill it for some 14 minutes after them. The run stays within the 60 minutes with about one minute to spare, so the next bench that CI gains must come with time taken out of the model bench or the duty samples.

## Slower host

A clean-clone CI of the drawn ring on a host 2.2 to 2.4 times slower ran past its benches' time-outs after 119 minutes. That failure, its cause and its fix are in `doc/failures/ci-slow-host.md`.
