# Quiet SBUS level on range 2 and at ff_hot

## 1. Design

After the precharge, the follower must put SBUS within 25 mV of VREF on both
ranges at every corner, so that the quiet OUT stays inside the ADC range.

## 2. Failure

The capture benches print the quiet SBUS level against VREF just before FIRE.
On range 1 it is +19.8 mV at tt, -22.0 mV at ss_cold and +52.4 mV at ff_hot. On
range 2 it is -0.4 mV at tt, -161 mV at ss_cold and +48.7 mV at ff_hot. Range 2
adds Cr2 to N1, and the precharge switch cannot charge it to the replica's
diode node within the pulse at ss_cold. The replica's Vgs also differs from the
follower's, because the replica runs at another drain voltage and current
density.

## 3. Fix

Not fixed in the first cut. The precharge switch must charge N1 with Cr2 within
the pulse at ss_cold, and the replica must copy the follower at the same drain
voltage and current density. The capture error rows still hold at every corner
on range 1, because reconstruction takes each corner's own quiet level.
