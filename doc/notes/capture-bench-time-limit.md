# Capture bench time limit

## 1. Design

Each capture bench runs five transients in series: the tracking and chain block
runs, then the quiet, stepped and ring runs of the whole macro, and the model in
Icarus. The stepped run was added to give each channel its gain (note "Channel
gain in the channel equation"). The bench had a limit of 20 minutes.

## 2. Failure

A `.ci/run` on a clean clone was started while a 64-sample mismatch run used 7
of the 8 cores, so the load stood near 16. Every capture and capture_r2 run hit
its 20-minute limit, and the verdict was SIGNOFF FAIL with the capture rows
unmeasured. Alone on the machine the same benches finished in 13 minutes (758 to 800 s)
of wall time with the whole sign-off run beside them.

## 3. Fix

The two capture benches have a limit of 30 minutes, and no other run shares the
machine with CI. The next `.ci/run` on a clean clone passed in 26 minutes.
