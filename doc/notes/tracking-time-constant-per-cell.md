# Tracking time constant of each cell

## 1. Design

Every cell opens with OPEN long before the event and closes at its own tap, so
the bus carries 19 hold capacitors at cell 0's hold edge and 4 at cell 15's.
Each cell's tracking time constant is therefore its own, and the channel
equation holds one per cell. The capture benches take them from one block run
of the front end, the delay line and the array at the bench's corner, in the
real close sequence (bucket_scope.blocks.tracking).

## 2. Method

Two copies of the circuit run in one transient. One sees a quiet rail and the
other the same rail with a 300 MHz sine of a fifth of full scale, started 3 ns
before FIRE. Their difference removes the closing kicks that reach the open
cells. Over the last nanosecond before each hold edge, the difference at the
hold node is fitted as a delayed, scaled copy of the probed rail plus a
straight line, and the delay is turned into the time constant of the single
pole that has that phase delay at 300 MHz.

A first method read the lag of each hold node behind a rail ramp, with the gain
taken from the node's own slope. It gave 0.2 to 0.4 ns with the first design's
follower because that follower's gain kept rising for nanoseconds after the
ramp began, which no lag of a ramp can separate from the pole. A sine fit over
a short window is not affected by such a slow drift.

## 3. Figures

In the first whole sign-off run with every cell opening on OPEN (5/0.15 cell
switch, extracted array), cell 0 had 166, 203 and 159 ps on range 1 at tt,
ss_cold and ff_hot, and cell 15 100, 156 and 73 ps. The straight line through
the 16 time constants falls by about 4 ps a cell, about one hold capacitor
through the follower's 11 Ohm, and the cells scatter about it by up to 20 ps.
The scatter is not noise in the fit, whose residual is 26 uV rms on a 32 mV
signal. The residual carries a ripple at the strobe interval, and windows of
0.4 ns give delays from 17 to 243 ps, so the closings of the preceding cells
inside each window move the fitted delay. The 1 ns window is kept.

Reconstruction of the same records with a single time constant for every cell
(the mean of the 16) raised the capture error from 1.12 to 1.72 mV rms at tt
and from 1.46 to 2.23 mV at ss_cold, while a straight-line fit of the 16 time
constants over the cell index changed it by less than 0.13 mV (capture bench
records of signoff sim at tt and ss_cold, range 1). The equation uses the
measured time constant of each cell.
