# Model agreement with every channel gain at 1

## 1. Design

The model computes the channel equation with the figures that the capture
bench measures at the same corner, and reconstruction inverts the same
equation. Model agreement is the rms difference between the model's OUT and the
transistors' OUT over the 16 channels of the ring, each referred to the rail
through the curve and the channel gain. The specification allows 3 mV rms at
each corner.

## 2. Failure

The capture and capture_r2 figures and ring records of the last whole
`signoff run` of signoff/bucket_scope.toml (sampler array extracted, other
blocks schematic) were run through the model ring bench with the same ring,
and with every channel gain at 1, since those figures hold no gain. The
following table gives the agreement against the capture benches' own
reconstruction error.

| bench | corner | model agreement (mV rms) | capture error_mv |
|---|---|---:|---:|
| capture | tt | 3.36 | 3.41 |
| capture | ss_cold | 3.64 | 3.59 |
| capture | ff_hot | 2.93 | 3.00 |
| capture_r2 | tt | 7.58 | 7.63 |
| capture_r2 | ss_cold | 8.38 | 8.31 |
| capture_r2 | ff_hot | 6.79 | 6.79 |

Range 1 misses 3 mV at tt and ss_cold. The model itself is not the cause. It
follows the reconstruction code's equation to within 40 uV at OUT on the same
rings, and the reconstruction of its own output leaves 0.09 mV rms on range 1
(Model records, section 2). The difference is proportional to the sample. A
straight line fitted to the transistors' referred samples against the model's
has the slopes in the following table, and what the line leaves.

| bench | corner | slope | offset (mV) | left (mV rms) |
|---|---|---:|---:|---:|
| capture | tt | 0.9735 | +0.83 | 0.65 |
| capture | ss_cold | 0.9693 | +0.52 | 0.75 |
| capture | ff_hot | 0.9771 | +0.91 | 0.80 |
| capture_r2 | tt | 0.9744 | +2.46 | 2.32 |
| capture_r2 | ss_cold | 0.9699 | +1.63 | 2.82 |
| capture_r2 | ff_hot | 0.9772 | +2.55 | 2.43 |

The ring therefore reaches OUT with 2.3 to 3.1 % less gain than the curve,
which is fitted to DC levels, predicts.

## 3. Fix

None yet. The channel gain of the equation can carry the dynamic gain if the
capture bench measures it at each corner from a transient run (for example a
step through the whole macro) and writes it into the figures that the model and
reconstruction share. With the fitted slope as the gain, range 1 would be left
with 0.65 to 0.80 mV rms.
