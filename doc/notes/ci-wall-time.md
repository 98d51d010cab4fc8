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
