# Buffered duty under mismatch

The row asks for 50 ± 4 % duty in every buffered output cycle at 1.0 GHz, injection on, no trim, under mismatch at every corner. The duty bench (bench/duty.py) runs the regulator, ring, injector and buffer with one mismatch sample a run. It takes 2.7 to 6.2 CPU minutes a sample, so it runs as `make duty` outside CI and the row is not measured there.

| Attempt | What changed | Run | Worst duty (tt / slow / fast) |
|---|---|---|---|
| 1 | First duty bench, ring and buffer as first drawn | `signoff sim bench/duty.toml duty` at each corner, 16 samples at tt, 15 of 16 at slow, 6 at fast | 52.74 / 54.20 / 51.13 % |

Only one attempt is recorded. The slow corner's miss comes mostly from the level converter's offset with the ring as its driver (+2.8 % at slow with nominal devices, buf bench), on which the spread under mismatch (50.3 to 53.7 % at slow) and about 0.5 % in the injected cycle add up (doc/failures/duty-slow-mismatch.md). The converter's trip point has not been moved yet, and the duty bench has not been run since the ring's plate ties slowed the ring by 3 to 5 %.
