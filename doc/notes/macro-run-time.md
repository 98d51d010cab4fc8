# Whole-macro transient time

## 1. Design

One whole-macro transient covers the 87 cycles of one capture and readout,
8.7 us, with about 810 transistors, 44 line receivers and the sequencer
co-simulated in Icarus. It must take at most 3 minutes on one thread at tt.

## 2. Failure

The first run, with Gear integration, the default sparse solver and a 1 ns
maximum step, took 4 minutes 46 seconds. Device evaluation took three quarters
of the time, and the 1 ns step limit set two thirds of the time points during
the readout.

## 3. Fix

The benches use trapezoidal integration, the KLU solver, device bypass and a
5 ns maximum step. The run then takes 89 s on one thread at tt (29,127
iterations, 9,284 time points), and the capture bench with its two whole-macro
runs and two block runs takes 2 minutes 54 seconds.

The faster settings are less accurate. Against a run with Gear integration, a
relative tolerance of 1e-4 and a 1 ns maximum step, the hold instants of cells
0 and 15 move by 28 and 35 ps, and OUT at the 16 SAMPLE falls of a ring capture
differs by 2.4 mV rms. This is within the 10 mV of the capture rows, but not
small against the 3 mV of the model agreement row, which will need the hold
instants and the ring run at a tighter tolerance.

## 4. Second failure and fix

The same tolerance also falsified the channel offsets. In a quiet capture at
tt (extracted array), channel 4 read 2.7 mV higher at OUT than the others,
and channels 3 and 1 were off by 0.5 mV, all from the step taken across a clamp
release. The same 3.4 us run gave the following OUT levels after the clamp
release of channels 0 to 4 and the user CPU time for the run.

| Options (KLU, trapezoidal, 5 ns maximum step) | OUT after release, channels 0 to 4 (V) | CPU (s) |
|-----------------------------------------------|-----------------------------------------|---------|
| bypass, reltol 1e-3                           | 0.8847 0.8847 0.8842 0.8848 0.8876      | 71.5    |
| no bypass, reltol 1e-3                        | 0.8846 0.8846 0.8846 0.8846 0.8875      | 81.2    |
| bypass, reltol 3e-4                           | 0.8846 0.8846 0.8846 0.8844 0.8856      | 74.1    |
| bypass, reltol 1e-4                           | 0.8847 0.8846 0.8846 0.8846 0.8847      | 95.0    |
| no bypass, reltol 1e-4                        | 0.8847 0.8847 0.8847 0.8847 0.8849      | 116.8   |

The error belongs to the relative tolerance, not to device bypass, and it is
as large as the 5 mV offset row allows and about 1.5 % of the 200 mV step of the
gain spread row. The whole-macro runs and the chain run now use a relative
tolerance of 1e-4 with bypass, about a third more CPU time.
