# Quiet SBUS level on range 2 and at ff_hot

## 1. Design

After the precharge, the follower must put SBUS within 25 mV of VREF on both
ranges at every corner, so that the quiet OUT stays inside the ADC range. The
precharge joins N1 to VPRE, and the follower then sits one Vgs below it.

## 2. Failure

The capture benches print the quiet SBUS level against VREF just before FIRE.
On range 1 it was +19.8 mV at tt, -22.0 mV at ss_cold and +52.4 mV at ff_hot.
On range 2 it was -0.4 mV at tt, -161 mV at ss_cold and +48.7 mV at ff_hot.
There were two causes.

The precharge switch could not charge N1 with Cr2. Its NMOS (1/0.15) turns off
near 0.9 V, and its PMOS (4/0.15, regular threshold) has little gate drive at
1.1 to 1.2 V. In the frontend bench at ss_cold (schematic) N1 ended the pulse on
range 2 at 1.012 V against 1.120 V on VPRE.

The replica was a diode, so its drain sat at its gate, 0.7 to 1.0 V below the
follower's drain on AVDD, and at L = 0.15 um drain-induced barrier lowering
moves Vgs with Vds. It also ran at 16.7 uA a unit against the follower's 25 uA.
A DC run of one 4/0.15 lvt unit with its source at 0.43 V gives the following
Vgs (schematic).

| unit | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower, 25 uA, drain on AVDD | 0.640 | 0.739 | 0.521 |
| diode, 16.7 uA | 0.664 | 0.743 | 0.576 |
| diode, 25 uA | 0.684 | 0.762 | 0.598 |

No diode copy at any current tracks the follower across the corners, because
the drain-voltage difference grows with AVDD.

## 3. Fix

The copy that sets VREF is now a follower itself. M14 (four 4/0.15 lvt units at
25 uA each) has its drain on AVDD and its source on VREF, exactly as the input
follower has on SBUS, and its gate is VG, the diode node of a one-unit gate
leg. VPRE is the diode node of the precharge leg, an eight-times copy of the
gate leg (M8, M9 and R1 against M12, M13 and R4), so VPRE equals VG and N1 is
precharged to the gate voltage of the follower copy. The diode offset of both
legs is common and cancels, and VREF moves with it (0.40 V at ss_cold, 0.49 V
at ff_hot). The precharge leg runs at eight times the current so that it refills
N1 within the pulse without disturbing VG.

The precharge switch is a 4/0.15 NMOS with an 8/0.35 pfet_01v8_lvt. Cbot was
reduced from 16.58 to 16.50 um square for the added junction and overlap
capacitance, which keeps gain_r1 at 0.329 at tt. The local mirror of the
follower sink now enables one VBN copy in place of five, which removed a 20 mV
kick on VBN at the SINK_EN edge.

The following table gives the frontend bench figures (schematic).
precharge_error_mv is N1 against VPRE at the end of the pulse.

| corner | quiet r1 (mV) | quiet r2 (mV) | precharge_error_mv | VREF (V) |
|---|---|---|---|---|
| tt | +4.76 | +3.18 | 0.000 | 0.446 |
| ss_cold | +5.56 | +4.48 | 0.001 | 0.403 |
| ff_hot | +5.68 | +2.96 | 0.000 | 0.494 |

The crossings (frontend bench of benches/crossings.toml, schematic) give the
following figures.

| crossing | quiet r1 (mV) | quiet r2 (mV) | VREF (V) | replica_headroom_v |
|---|---|---|---|---|
| ss, -20 C, 1.62 V, nominal res/cap | +5.20 | +4.31 | 0.362 | 0.53 |
| ff, 85 C, 1.62 V | +7.90 | +5.22 | 0.501 | 0.56 |
| ff, res/cap high | +5.64 | +3.55 | 0.532 | 0.69 |
| ss, res/cap low | +3.59 | +2.64 | 0.366 | 0.74 |
| ss, 85 C, 1.98 V | +3.55 | +1.88 | 0.478 | 0.83 |

The capture benches (quiet whole-macro run, schematic) give the following
quiet SBUS levels.

| corner | range 1 (mV) | range 2 (mV) |
|---|---|---|
| tt | +4.58 | +3.14 |
| ss_cold | +4.99 | +4.58 |
| ff_hot | +5.67 | +3.13 |

VREF spans 0.36 to 0.53 V over the corners and crossings, inside 0.45 V
+- 0.1 V, with the least margin at the slow crossings with nominal or low
resistors.
