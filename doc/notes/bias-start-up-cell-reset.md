# Cell reset during the bias start-up

## 1. Design

In cycle 0 of the sequence the bias is switched on by BUSY_A, refbus is on and
every cell switch is on through its RESAMPLE line, so that every hold capacitor
starts the capture at VREF.

## 2. Failure

In the quiet whole-macro run at tt (capture bench) VREF rises to 75 mV 10 ns
into cycle 0, falls back to 25 mV at 50 ns while the 19 hold capacitors (5.7 pF
with SBUS) hang on it through refbus, and is still only 0.23 V when the cells
are released at the end of the cycle. It reaches 0.425 V at 200 ns. Cell 15's
hold node is left 212 mV below the final VREF at tt, 387 mV at ss_cold and
150 mV at ff_hot (cell_reset_offset_mv), and every cell starts its tracking
from there.

At tt the cell's tracking constant is 160 ps, so after 1.5 ns of tracking the
start level leaves about 30 uV. At ss_cold the constant is longer and the
residue grows as exp(-1.5 ns / tau), so the start level is no longer negligible
and the model's reset level must be right.

## 3. Fix

Not fixed in the first cut. The bias must be settled to 0.1 mV before the cells
are reset and before the precharge ends, either by enabling it earlier than the
reset or by a VREF driver that carries the hold capacitors' charge within the
reset cycle. The capture bench prints cell_reset_offset_mv and
vref_excursion_mv, and the case stands in signoff/pending.
