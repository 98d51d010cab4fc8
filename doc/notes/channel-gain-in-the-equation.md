# Channel gain in the channel equation

## 1. Design

Reconstruction and the real-number model share one channel equation. Each
channel's OUT is its quiet level plus F(y) - F(0), where F is the cubic
transfer curve from the chain run and y is the rail deviation seen through the
cell's single tracking pole, from its opening instant to its hold instant. The
chain run captures five DC levels in cells 0 to 4, each cell tracking alone for
20 ns, and reads them with the real read timing.

## 2. Failure

The capture error was 3.41, 3.59 and 3.00 mV rms on range 1 at tt, ss_cold and
ff_hot (last sign-off run before this change, extracted array, schematic
elsewhere), over the 3 mV that model_agreement allows for the residual the
model shares with reconstruction. The errors followed the ring: -5.6 mV at the
200 mV peak and +4.0 mV at the -120 mV trough at tt, a gain 2.5 % low. The
model, run in its ring bench with the same figures and ring, agreed with the
transistors to 3.36, 3.64 and 2.93 mV rms, while it follows the reconstruction
code's equation to within 40 uV at OUT, so the residual lay in the equation.
A line fitted to the transistors' referred samples against the model's had a
slope of 0.969 to 0.977 on both ranges.

Two effects that the chain run does not hold were found in that run's records
and in 26 ns block runs of the analog core with the real strobe sequence (tt,
extracted array, lines driven by sources):

- Each cell that opens draws charge from SBUS towards its reset level, and cell
  k + 3 opens on the same tap edge that closes cell k. In the strobe sequence a
  cell holds 3.6 % less of a DC rail level than a cell tracking alone, and
  4.7 % less of the ring (block runs; a rail step 1.5 ns before the first hold
  gave 4.0 to 4.4 %).
- Read in the whole macro, a channel gives about 2 % more OUT for the same hold
  level than the chain run does (cell 15 in the quiet and ring runs at tt:
  2.880 against 2.821 V/V). Its cause was not isolated.

A first repair measured each cell's gain and tracking time constant in block
runs with a DC level and a rail ramp. The ramp runs gave time constants of
0.45 to 0.54 ns against 0.16 ns, because the front end was still settling from
the step that started the ramp, and the block runs cannot hold the readout
term, so they were not used.

## 3. Fix

The capture benches run a third whole-macro transient, with the rail stepped
by half of full scale 40 ns before FIRE, and take each channel's gain on the
curve from it (the level that the curve gives for the stepped OUT, over the
step). The equation becomes OUT_k = quiet_k + F(g_k y_k) - F(0) in the model
and in reconstruction, and it also takes in channel 0's 1 % higher gain.

Applied to the records of the same runs, the range 1 capture error falls to
1.45, 1.18 and 1.66 mV rms at tt, ss_cold and ff_hot, and range 2 at tt from
7.63 to 4.33 mV rms. In the capture benches of the next sign-off run (extracted
array, schematic elsewhere) the range 1 capture error is 1.46, 1.20 and
1.65 mV rms, the model agrees with the transistors to 1.41, 1.07 and 1.64 mV
rms, and the range 2 capture error is 4.36, 3.98 and 4.61 mV rms, which meets
its 7.5 mV stretch row. What remains is the difference between the ring's loss and
the DC loss (about 1 %) and a tracking time constant about 20 ps longer in the
strobe sequence than in the tracking run. Each capture bench now takes three
whole-macro runs instead of two, about 2.4 CPU-minutes more at each corner.
