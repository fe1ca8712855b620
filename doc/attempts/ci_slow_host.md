# CI wall time on a slower host

The project budgets a CI run at 60 minutes of wall time on eight cores, and the row holds a slower host of the same kind to it. The clean-clone CI of 76e310c took 38 minutes on the host where the project's CI runs (stock ngspice, eight cores, empty HOME). Its tt lock run took 685 s against 1807 s for the same run on another host of the same kind, so that host is 2.64 times slower and would take about 100 minutes (38 x 2.64). That is inside CI's 120-minute limit but not within the 60 asked of it, so the row is unmet. The 100 minutes is an estimate scaled from this run, because the slower host has not run 76e310c.

## What sets the figure

The benches printed 295 CPU minutes in that run: 279 in the spec phase, 15.6 in the faults phase and 0.4 for the drawn ring. The three loop benches take 133 of them, and each loop bench is one serial chain of 26 to 28 minutes of wall time here (block measurements, starts, settling run and the 35-cycle lock run). On a host 2.64 times slower that chain alone takes about 72 minutes, before any other bench is counted. The chain's runs and step controls are fixed by the convergence study (doc/convergence.rst) and by the settling run's time constant, so the 60 minutes cannot be reached there by scheduling (`loop_bench_cpu`, `loop_settle`).

## Attempts

The drawn ring's landed tree ran past its benches' time-outs after 119 minutes on the slower host (doc/failures/ci-slow-host.md). These changes followed, each measured on this host.

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The planted pump fault caught on a row of its own bench in place of the model bench's bandwidth row | clean-clone CIs before and after | faults phase 12.9 minutes to 2.2; the fault's bench under 0.01 CPU minutes a corner against about 90 for three model benches | yes (commit 76e310c) |
| 2 | The same row first read from the cp bench | clean-clone CI of that version | the cp bench ran alone at the end of the spec phase and added 3.8 minutes of wall time | no, replaced by the pump bench (commit 94a7fc2) |
| 3 | The model bench's 500 MHz c(theta) row from 9 of its 21 points | `signoff sim` of the model bench at tt, side by side with the landed tree | 19.0 against 22.7 CPU minutes, the same figures | yes (commit cf3ecea) |
| 4 | The duty bench's ring regulator preset at its settled gate, the free run read from 26 ns in place of 70 ns | the 48 duty samples side by side with the landed tree | 54.6 against 63.1 CPU minutes, each worst duty within 0.08 points | yes (commit 6a8babc) |

Attempts 1, 3 and 4 are recorded in doc/ci_cost.rst and doc/failures/ci-slow-host.md, and attempt 2 in doc/ci_cost.rst under "Pump fault on the pump's bench". With them and time-outs of at least 2.5 times each niced bench's wall time, the whole CI went from 59 to 38 minutes on this host: 35.3 minutes of spec and 2.2 of faults, in place of 45.3 and 12.9.

## Not counted

The lock run's length and the settling run taking the block measurements' divider delay were weighed on measured runs and not made (doc/ci_cost.rst, `loop_bench_cpu`). The rounds of doc/failures/ci-wall-time.md (priorities, twelve job slots, shorter starts) came before the drawn ring and are counted under `loop_bench_cpu` where they touch the loop bench.

## What the attempts show

Each of the four levers cut CPU that runs beside the loop benches, and none can shorten a loop bench's chain. A CI of 38 minutes here, with 26 to 28 of them in one chain, leaves the slower host at about 72 minutes for that chain alone. Only a shorter proof (a shorter settling or lock run, or a cheaper step control than the study confirmed) would change that, and the records hold no such proof.

Attempts recorded: 4 of 3.
