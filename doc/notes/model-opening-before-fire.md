# Model: cells that open before FIRE

## 1. Failure

The first capture bench with every cell opening on OPEN stopped in the model:
the parameter file gave channel 0 an opening instant of -47.3 ns after FIRE,
and the model rejected any opening that was not between FIRE and the hold
instant (signoff sim of capture at tt). Its tracking filter was started by the
FIRE edge, so it could not begin earlier.

## 2. Fix

A cell whose opening instant lies before FIRE starts its filter at FIRE from
the rail's level there, because it has tracked the rail for 50 ns, many time
constants. This holds for any rail that is still over the last nanosecond
before FIRE, which the datasheet states. Reconstruction in Python tracks from
the true opening instant, and for the test ring, which starts after FIRE, both
give the same value. The model's planted bugs were re-based on the changed
lines, and the model check and its tests pass.
