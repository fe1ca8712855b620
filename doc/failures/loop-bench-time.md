# Loop bench near its time-out

The loop bench runs the presets and then two 1.5 us whole-core runs at each corner, and CI runs the
three corners and the osc bench at once. In three clean-clone runs of `.ci/run` on the same circuits,
the fast corner's loop bench took about 80 minutes, 89 minutes, and more than 90 minutes. The third run
hit the bench's 90-minute time-out: its presets took 37 minutes, and its two loop runs had not finished
53 minutes later. The signoff run then reported an error, and CI failed. The same bench run alone under
`signoff sim` at fast took 62 minutes (146 CPU minutes).

Cause: the bench's CPU time (117 to 182 minutes a corner) is close to the time-out once the corners
share the cores, and the machine's speed varies between runs.

Fix so far: the bench's time-out is 110 minutes, the most that the 120-minute CI limit leaves room
for. This is not a cure. The cure is a cheaper loop bench, for example fewer preset runs or shorter
alignment runs that give the same presets. That work is not done, and a run with the 110-minute
time-out has not been made yet.
