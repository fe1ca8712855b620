# Trim out of reach at the slow corner

The model bench at the slow corner ended in cal_fail at N = 5, 12.41 us after enable, inside the trim step, so lock_time_n5 was not measured there. The same bench locked at N = 10 at slow and at both N at tt and fast (14.52 us, 13.98 us at fast N = 5). All figures in this note come from the model bench on the schematic, with the block measurements of the same run, unless a row says otherwise.

## Cause

The trim holds the pump after one extra down pulse, so the ring runs slow and locks to the injection pulse at the timing where c(theta) equals that detuning. lead changes sign at the code whose pulse timing, taken with div on refd, equals that lock point. The codes place the pulse at ref_to_pulse[code] - ref_to_refd + p1fall_to_div, which the block measurements of the run before the change gave as follows.

| Corner | theta at code 0 (ps) | theta at code 7 (ps) |
|---|---|---|
| tt | -66 | +87 |
| slow | -106 | +40 |
| fast | -43 | +110 |

The lock point lies later at N = 5 than at N = 10, because c(theta) of the 500 MHz ring falls more slowly on its advancing side. At slow, c(theta) is 8.6 ps at theta 0 for 1000 MHz and 8.7 ps at theta 60 for 500 MHz. The N = 5 lock point therefore lay beyond code 7 at slow. The whole code range also sits 43 ps earlier at slow and 23 ps later at fast than at tt. The part of ref_to_refd that ref_to_pulse at code 0 and p1fall_to_div leave unmatched is 66 ps at tt, 106 ps at slow and 43 ps at fast, so it spreads over the corners by more than an inverter delay does.

Scratch runs of the real-number model with those parameter sets, with ref_to_pulse moved by the same amount at every code, found the shifts that lock at both N = 5 and N = 10. They are about -10 to +77 ps at tt, +22 to +112 ps at slow, and up to +62 ps at fast (no lower bound was found down to -40 ps). A delay that scales like an inverter (1.3 times the tt figure at slow, 0.8 times at fast) fits all three for 16 to 77 ps at tt. The block measurements' p1fall_to_div is reported 15 to 26 ps short of the whole core's settled delay, which would move every window about 20 ps earlier, so the delay was chosen at the low side of the range.

## Fix

A skewed inverter pair (M103 to M106) now lies between refb and the first inverter of the injection line. The replica line still takes refb directly. Only the rising reference edge makes a pulse, so the pair is sized for that edge with a strong pull-up in the first inverter and a strong pull-down in the second. The pair adds 41 ps to the injection path and 4 ps to refd at tt, so the codes move 37 ps later against refd. The trim step and the pulse width do not change. The variants below were run with the inj bench deck at tt outside signoff, with signoff's corner header and start-up lines.

| Variant (PMOS/NMOS width) | ref to pulse (ps) | ref to refd (ps) | Net shift (ps) | Note |
|---|---|---|---|---|
| Pair, 0.84/0.42 um both | +58.5 | 0.0 | 58.5 | |
| Pair, 1.68/0.84 um both | +54.8 | +6.6 | 48.2 | |
| Pair, 2.52/1.26 um both | +57.3 | +12.8 | 44.5 | |
| Gate load 1.39/1.0 um on main_d3b | +42.3 | 0.0 | 42.3 | step 23.7 ps, largest 25.03 ps |
| Skewed pair, 1.68/0.42 and 0.42/0.84 um | +36.5 | +4.1 | 32.4 | |
| Skewed pair, 1.68/0.42 and 0.84/0.84 um | +41.3 | +4.0 | 37.3 | kept |

The kept pair gives a net shift of 48.0 ps at slow and 29.6 ps at fast (inj bench under `signoff sim`, against the previous cell run the same way). After the change the model bench locks at both N at every corner. Those runs also carried the replica supply's own follower of vctrl, which was being added to the block measurements at the same time.

| Figure | tt | slow | fast |
|---|---|---|---|
| theta at codes 0 and 7 (ps) | -28 to +125 | -59 to +87 | -10 to +144 |
| trim code kept at N = 5 and N = 10 | 5 and 1 | 6 and 2 | 3 and 1 |
| lock_time_n5_us | 14.52 | 14.52 | 13.98 |
| lock_time_n10_us | 14.52 | 14.52 | 14.52 |
| drift at N = 10, before and after (ps a reference cycle) | 9.52, 12.81 | 5.47, 13.29 | 8.13, 9.26 |

The drift that the loop carries after the trim rose at tt and slow. It depends on where the kept code falls against the lock point, within about half a step, and that moves with every change of the paths. The cause was not studied further. The drift sets the reference spur, so the spur must be measured again with this cell.

The pump's charge offset at icp 5 (-41 ps at slow) is not changed by this fix. The trim is made with the pump held, and when the pump comes back the loop moves the skew by that offset. At N = 5 and slow the pulse therefore settles about 41 ps earlier against the ring than where the trim found it, on the steeper part of c(theta), and the loop carries a larger drift.
