# Settle step of the sequencer

## Cause

The settle step first ended only when the lead samples of two windows in a row agreed within 4 of 64. In a scratch run of slitx_ctrl around a simple behavioural loop (Icarus, N = 10), the loop hunted around the arbiter's threshold after the switch to the programmed N's rsel and icp. The lead count moved by more than 4 from window to window although the skew stayed within a few samples of the threshold, so the settle step took 6 windows and lock came 16.2 us after enable, over the 15 us target. A loop that sits exactly at the threshold in a noisy ring would do the same, and could run into the 8-window step timeout.

## Fix

A window whose lead holds at least 8 samples of each sign also ends the settle step, because it shows the skew at the arbiter's threshold, where the loop comes to rest. A repeated lead count still ends it as before. In the same scratch run the settle step then took 4 windows and lock came 14.5 us after enable.

Both lead conditions were later removed, because they let the settle step end while C1 still carried most of its acquisition error (see the note "Trim started before C1 has settled"). The settle step is now a fixed run of windows on the acquisition values.
