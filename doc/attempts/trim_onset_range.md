# Reach of the trim codes

The trim holds the pump after one extra down charge, so the ring runs slow and locks to the injection pulse where c(theta) equals that detuning, and it keeps the first code whose lead changes sign. The eight codes place the pulse at theta = ref_to_pulse[code] - ref_to_refd + p1fall_to_div, and the lock points at N = 5 and N = 10 must lie inside that span with room on both sides. The row is open because two kept codes lie one code from an end: code 1 at tt N = 10 and code 6 at slow N = 5 (model bench on the schematic).

On the extracted ring, the clean-clone CI of 76e310c (model bench, stock ngspice) kept codes 1 / 3 / 1 at N = 10 at tt / slow / fast, with the model's drift after the trim at 12.26 / 6.53 / 10.08 ps a cycle. Its parameter sets put codes 0 to 7 at -41.3 to +113.2 ps (tt), -75.6 to +71.6 ps (slow) and -22.5 to +133.1 ps (fast), 11 to 17 ps earlier than on the schematic (-28 to +125, -59 to +87 and -10 to +144 ps). These spans are computed here from the printed paths of that run with the formula above. The N = 5 codes are not printed by the bench.

## What sets the figure

The part of ref_to_refd that ref_to_pulse at code 0 and p1fall_to_div leave unmatched spreads over the corners by more than an inverter delay does (66, 106 and 43 ps at tt, slow and fast before the offset pair), so the whole span slides between corners. The lock point lies later at N = 5 than at N = 10 because c(theta) of the 500 MHz ring falls more slowly on its advancing side. The span is about 150 ps wide at every corner, and scratch runs of the model found that a shift of the codes locks at both N only within -10 to +77 ps at tt and +22 to +112 ps at slow (doc/failures/trim-reach-slow.md), so the ends of the span are close to the lock points.

## Attempts

| # | Change | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | The replica's delay line fixed at code 0 in place of code 4, which makes refd 85 ps earlier | scratch alignment runs of the whole core at tt, then the loop bench's alignment under signoff | scratch skews -84 to -19 ps for codes 0 to 3 against -169 to -73 ps before; under signoff still no sign change at tt (-122 to -81 ps) or fast (-340 to -198 ps), a crossing between codes 5 and 6 at slow | yes |
| 2 | A skewed inverter pair ahead of the injection line, six sizings tried | the inj bench at tt outside signoff, then `signoff sim` of the inj and model benches | net shifts 32.4 to 58.5 ps at tt, kept pair 37.3 / 48.0 / 29.6 ps at tt / slow / fast; the model bench locks at both N at every corner, where slow N = 5 ended in cal_fail before | yes (commit 93657e6) |
| 3 | The trim's extra down charge moved across C1 (dnx into C1's lower plate) and the model given the measured charge | the model at N = 10, tt, then `signoff sim` of the model bench | a detune of 7.1 ps a cycle at the trim, where the charge through R1 had ended in cal_fail; with 28.6 / 23.0 / 35.7 fC the slow N = 10 code moved from 2 to 3 | yes (commits a25945a, 3207a89) |

Attempt 1 is recorded in doc/failures/inj-replica-offset.md (commit d0bd7d8), attempt 2 in doc/failures/trim-reach-slow.md and attempt 3 in doc/failures/dnx-phase-kick.md and the pending list of commit 3207a89.

## Not counted

The offset pair raised the model's drift after the trim at N = 10 from 9.52 / 5.47 / 8.13 to 12.81 / 13.29 / 9.26 ps (`drift_budget`). Keeping the acquisition values through the settle step (doc/failures/trim-before-settle.md) made the trim read lead from a ring that is injection-locked, which is counted under `settle_end_measured`.

Attempts recorded: 3 of 3.
