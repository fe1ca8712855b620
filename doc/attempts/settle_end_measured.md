# End of the sequencer's settle step

After acquisition, slitx_ctrl lets C1 settle before it holds the pump for the trim, because a trim started on a ring that is still walking reads lead from a ring that is not injection-locked. The settle step now ends after a fixed run: five windows on the acquisition values (rsel = 10, icp = 10) and one on the programmed N's values, each within one count, restarted by any window that misses and failed after 13. It does not end on a measured condition, which is why the row is open. With it the logic bench (typed parameter sets, the model) passes all its cases and lock comes 14.52 us after enable, 0.48 us inside the 15 us that the sequencer aims at. On the extracted ring the model bench in the clean-clone CI of 76e310c locked in 14.52 / 15.36 / 14.52 us at N = 10 at tt / slow / fast and 14.52 / 14.52 / 13.98 us at N = 5, so slow N = 10 lies 0.36 us over that aim and inside the 20 us row.

## What sets the figure

C1 settles with R1 C1 of 0.58 to 1.5 us, and a window of 64 reference cycles lasts 0.64 us, so a count cannot show the few ps a cycle of drift that C1's error leaves (one count is 1.6 % of frequency). Lead holds one value in every window while C1 settles, because the settled skew lies at minus the pump's charge offset and not at the arbiter's threshold. Neither signal the sequencer has therefore shows C1's error in the model (doc/failures/trim-before-settle.md).

## Attempts

| # | End condition | Run | Figures | Kept |
|---|---|---|---|---|
| 1 | Two windows in a row whose lead samples agree within 4 of 64 | scratch run of slitx_ctrl around a simple behavioural loop (Icarus, N = 10) | the settle step took 6 windows and lock came 16.2 us after enable, because lead hunted around the threshold | no |
| 2 | Attempt 1, or one window whose lead holds at least 8 samples of each sign, with two windows within one count | the same scratch run, then the logic bench | 4 windows and 14.5 us in the scratch run; the logic bench then failed five cases, whose drift at the hold reached +28.6 and -70.9 ps a cycle | no |
| 3 | A fixed run of 5 + 1 windows, every window within one count | the logic bench, typed parameter sets | all 29 cases pass; drift at the hold within 0.54 ps a cycle in the five cases above and within 0.13 ps elsewhere; lock 13.98 to 14.52 us | yes (commit 4ee5db2) |

Attempts 1 and 2 are recorded in doc/failures/ctrl-settle-lead.md and the failures of attempt 2 in doc/failures/trim-before-settle.md, which also records attempt 3. The two measured conditions both ended the step while C1 still carried most of its acquisition error.

## Not counted

The move of the trim's charge across C1 (doc/failures/dnx-phase-kick.md) changed what the trim reads, not when the settle step ends.

Attempts recorded: 3 of 3.
