# IBIAS accuracy and the hold instants

## 1. Failure

The model captured with any IBIAS from 8 to 12 uA (IBIAS_SPREAD of 0.2) and
used the hold instants of 10 uA throughout, and the datasheet gave IBIAS as
10 uA with no tolerance. A chip-level simulation with the model therefore
showed a clean capture for a chip whose reconstruction would miss the 10 mV
capture limit.

## 2. Cause

The delay line is starved from IBIAS, so every interval, and with it every hold
instant after FIRE, scales with IBIAS. The strobe_bias bench isolates this. It
runs the strobe fixture of the strobe benches (bias, receivers, extracted
delay line and extracted array) three times and changes nothing but the IBIAS
source between the runs. It then compares the range 1 test ring (first peak
200 mV, 100 MHz, 10 ns decay, started 1.5 ns before the first 10 uA hold edge)
at each run's hold instants with the ring at the 10 uA instants.

With the model's old range, `signoff sim signoff/bucket_scope.toml strobe_bias
--corner tt,ss_cold,ff_hot` gave the following figures.

| Corner  | Window at 8 uA (ns) | Window at 12 uA (ns) | Ring error at 8 uA (mV rms) | Ring error at 12 uA (mV rms) |
|---------|---------------------|----------------------|-----------------------------|------------------------------|
| tt      | 8.59                | 6.31                 | 59.9                        | 42.1                         |
| ss_cold | 9.93                | 7.68                 | 61.8                        | 37.9                         |
| ff_hot  | 9.39                | 6.33                 | 79.3                        | 52.7                         |

A sweep of the same fixture (plain ngspice runs of the strobe deck of each
corner, with `alter ibias` before each transient) gave the ring error against
the IBIAS offset in the following table. ff_hot is the most sensitive corner
throughout.

| IBIAS offset | tt (mV rms)  | ss_cold (mV rms) | ff_hot (mV rms) |
|--------------|--------------|------------------|-----------------|
| -5 %         | 12.8         | 13.2             | 16.7            |
| -3 %         | 7.5          | 7.7              | 9.8             |
| -2.5 %       | 6.2          | 6.4              | 8.1             |
| -2 %         | 5.0          | 5.1              | 6.5             |
| +2 %         | 4.8          | 4.8              | 6.2             |
| +2.5 %       | 5.9          | 6.0              | 7.7             |
| +3 %         | 7.1          | 7.1              | 9.1             |
| +5 %         | 11.7         | 11.6             | 14.9            |

## 3. Fix

The circuit is unchanged. The model now captures only with IBIAS within 2 % of
10 uA and warns otherwise, and the datasheet gives IBIAS as 10 uA within
±2 %. The timing error adds to the error of a capture at exactly 10 uA, which
is up to 1.70 mV rms over the corners in the sign-off run of the capture bench,
so the timing error alone must stay under about 8.3 mV. At ±3 % it reaches
9.8 mV at ff_hot and at ±2.5 % 8.1 mV, so ±2 % is the widest range with
margin. At ±2 % the strobe_bias bench gave a largest hold shift of 177 ps,
windows of 7.11 to 8.64 ns and ring errors of 4.77 to 6.46 mV rms over the
three corners (the same `signoff sim` command on the mended model).

The whole macro was run once at each corner as a check outside CI. The ring
deck of the capture bench (`signoff sim signoff/bucket_scope.toml capture`,
array and delay line extracted) was rerun with IBIAS altered to 9.8 and
10.2 uA, and its OUT record reconstructed with the figures of the same capture
bench at 10 uA, by the project's reconstruction code called from a scratch
script that is not kept. The capture error was 4.47 and 6.66 mV rms at tt,
4.77 and 6.48 mV rms at ss_cold and 5.60 and 7.79 mV rms at ff_hot (9.8 and
10.2 uA), against 1.70, 1.46 and 1.60 mV rms at 10 uA.
