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
