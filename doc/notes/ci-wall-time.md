# CI wall time

CI's limit is 120 minutes, its machine may have 2 cores, and user time grows
with the load, so the budget is wall time: 30 minutes on 8 cores and 60
minutes pinned to 2 cores.

Two clean clones of commit 40e1ee3, each with an empty HOME and a copy of
shared/ beside it, ran `.ci/run` at the same time on this 8-core machine, one
pinned to cores 2 to 7 (`taskset -c 2-7 bash .ci/run`) and one to cores 0 and
1 (`taskset -c 0,1 bash .ci/run`). The first took 20 minutes 7 seconds of wall
time and 103 CPU-minutes of user time, with exit status 0 and SIGNOFF PASS for
signoff/bucket_scope.toml and signoff/sample_array.toml. Six cores are fewer
than the eight of the budget, so 20 minutes bounds the 8-core figure from
above.

The run pinned to 2 cores took 49 minutes 23 seconds of wall time and 96
CPU-minutes of user time, with exit status 0 and SIGNOFF PASS for both
configurations, inside the 60-minute limit.

The work that CI does twice was removed before these runs: `make seq` ran the
OpenROAD flow that `signoff run` runs again as bench seq_flow, and CI no longer
runs it.

## With the delay line extracted

The capture, mismatch, droop and strobe benches now simulate the delay line as
extracted, with its 2356 wiring capacitors. A clean clone of commit 6a5881a,
with an empty HOME and a copy of shared/ beside it, ran `.ci/run` pinned to
cores 2 to 7 (`taskset -c 2-7`) in 32 minutes 3 seconds of wall time, with
exit status 0 and SIGNOFF PASS for bucket_scope, delay_line and sample_array.
A second clean clone of the same commit ran at the same time pinned to cores
0 and 1 (`taskset -c 0,1`). It took 79 minutes 41 seconds, with exit status 0
and SIGNOFF PASS for all three configurations. That is inside CI's 120-minute
limit but 20 minutes over the 60-minute budget, and the miss is listed in
signoff/pending. The 6-core run is over the 8-core budget of 30 minutes by
2 minutes, with two cores fewer than that budget assumes. A clean clone of
commit aa13864, which differs from 6a5881a only in its documents and records,
ran `.ci/run` alone on all 8 cores (`taskset -c 0-7`) in 26 minutes
43 seconds, with exit status 0 and SIGNOFF PASS for all three
configurations, inside the 30-minute budget.

The extra time is that of the extracted delay line in every whole-macro
transient. The quiet run of the mismatch bench (tt, sample 1, 8.7 us) took the
following wall times, each run by ngspice on one core of its own, three at once
while the 2-core CI run used cores 0 and 1.

| Delay line netlist                                        | Capacitors | Run time |
|-----------------------------------------------------------|------------|----------|
| Magic's extraction                                         | 2356       | 111 s    |
| the same without any wiring capacitor                      | 0          | 91 s     |
| every capacitor lumped to AVSS, one a net                  | 285        | 89 s     |

Lumping the coupling capacitors to AVSS would save a fifth of each
whole-macro run, but it shortens the strobe window by 3.8 %, 3.2 % and 4.8 %
at tt, ss_cold and ff_hot (strobe deck of signoff/delay_line.toml on the
lumped netlist: 6.94, 8.26 and 7.14 ns against 7.21, 8.53 and 7.51 ns), because
the coupling between each stage's input and output counts twice when they
switch in opposite directions. The macro therefore simulates Magic's netlist as
it is.

Of the 68 whole-macro transients of the spec check (3 for each capture bench
at each corner, 2 for the droop bench), 48 belong to the mismatch bench (8 samples at each of the 3 corners the gain spread row names,
each with a quiet and a stepped run), so the run's length is mostly set by
that row.
