# Front-end gain at 100 MHz

## 1. Failure

With every cell opening on OPEN and the 7 mA follower of the note on the
follower's strength, the first whole sign-off run missed model_agreement at
every corner: 3.92, 3.11 and 4.15 mV rms at ff_hot, ss_cold and tt against
3 mV. The capture error of range 1 rose to 3.0 to 4.1 mV rms and the range 2
stretch row to 6.5 to 9.4 mV rms. The errors of the 16 samples at tt were not
random. Referred to the rail they ran from -5.7 mV on channel 0, while the ring
rose, to +5.8 mV on channel 11, near its trough, so the ring reached OUT with
about 3 % less gain than the stepped run gives, and late channels also carried
what looked like a lagging copy of the earlier signal. No single change of the
equation's figures removed it: with every tracking time constant scaled, every
hold instant moved or every gain scaled, the best error left was 3.1 mV rms
(reconstruction of the same record, capture bench at tt).

## 2. Cause

A small-signal run isolates it. The front end with the array, every cell open,
the sink on and N1 held at VPRE through 1 MOhm gives the gain from the rail to
cell 0's hold node in the following table (AC run at tt, schematic front end,
extracted array).

| frequency | gain | phase |
|-----------|--------|-----------|
| 10 MHz    | 0.3440 | 0.005 rad |
| 100 MHz   | 0.3338 | -0.121 rad |
| 300 MHz   | 0.3179 | -0.295 rad |

The phase at 100 MHz is that of a 185 ps pole, which accounts for 0.7 % of the
2.9 % that the gain falls from 10 MHz. The rest is a slow mode. The sink's gate
node VSG was held by one 5/0.5 diode at 100 uA, while the 75 sink units couple
SBUS into it through their Cgd. A 20 mV rail step in a block run of the same
circuit moved VSG by 0.39 mV, which decayed with a time constant of about
1.5 ns, and the sink current followed it. With an ideal 20 pF on VSG the same
AC run gives 0.3433 at 10 MHz and 0.3412 at 100 MHz, and the excess droop is
gone.

## 3. Fix

The sink diode has ten units at 1 mA, fed by a 1:10 PMOS mirror from a 100 uA
local diode, which takes ten VBN units.
The frontend bench now prints the gain at 10 and 100 MHz and the droop beyond
the hold node's own pole (gain_excess_droop_pct), which fell from about 2.2 % to
0.10 % at tt. The sink's legs draw 1.1 mA more while SINK_EN is high, about
25 uA of the average.

A first attempt fed the ten-unit diode from a 100-unit PMOS mirror on the 10 uA
diode. That diode could not charge the 800 um2 of mirror gate within the
precharge cycle, and the frontend bench at tt read 0.73 V on SBUS with the sink
barely on. A second attempt kept one PMOS unit at 100 uA, which ran the mirror
out of saturation, 0.79 mA instead of 1 mA (operating point of the input
buffer at tt).

With the fix the capture benches gave, at tt, 1.12 mV rms of capture error and
1.13 mV of model disagreement on range 1, 1.46 and 1.35 mV at ss_cold, and 3.22
mV on range 2 at tt (signoff sim of capture and capture_r2, extracted array,
5/0.15 cell switch).

## 4. Side effect left open

The ten VBN units of the local mirror load VBN, and their enable edge kicks it.
The VREF excursion over cycles 0 to 3 rose from 15 to 24 mV in the first whole
run to 62 to 86 mV in the recorded run (capture benches, vref_excursion_mv,
both ranges, every corner). VREF is off SBUS during the capture and recovers
before the first re-sample (vref_resample_mv at most 0.012 mV, cell reset
0.15 to 0.54 mV from VREF), so no row moves, but the kick is larger than it
needs to be. Feeding the local mirror from its own leg on IBIAS instead of VBN
was not tried. It is listed in signoff/pending.
