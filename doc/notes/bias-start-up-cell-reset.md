# Cell reset during the bias start-up

## 1. Design

In cycle 0 of the sequence the bias is switched on by BUSY_A, refbus is on and
every cell switch is on through its RESAMPLE line, so that every hold capacitor
starts the capture at VREF. The cells are released at the end of cycle 0, about
98 ns after BUSY_A rises, and the precharge ends 200 ns after it.

## 2. Failure

In the first cut VREF was the source of the replica diode, set by 100 uA in a
4.3 kOhm poly resistor with a 3 pF decap. The hold capacitors could only be
charged by that 100 uA, and the VBP master (10 uA) took most of cycle 0 to pull
down the 0.7 pF of gate on VBP. In the quiet whole-macro run at tt (capture
bench, schematic) VREF fell to 25 mV 50 ns into cycle 0 and was 0.23 V when the
cells were released. Cell 15 was left 212 mV below VREF at tt, 387 mV at
ss_cold and 150 mV at ff_hot (cell_reset_offset_mv). In the frontend bench at
tt (schematic) VREF was still 3.5 mV from its final value when the precharge
ended. The VCM divider (2 x 82 kOhm on 1 pF, 41 ns) could not settle to 0.1 mV
within 200 ns either.

## 3. Fix

VREF is now the source of a follower copy (M14, four 4/0.15 lvt units) whose
drain is on AVDD and whose 100 uA sink (M15) is mirrored from VBN. It charges
the 5.7 pF of hold capacitors from AVDD like the input follower, and a 2 pF MIM
(C1) takes the refbus and re-sample charge. Its gate VG comes from a one-unit
gate leg (25 to 30 uA into a diode unit and R4), filtered by 0.2 pF against the
mirror kicks at the precharge edge. The VBP master runs at 80 uA (M5 and M6 at
eight units) so that VBP settles about 20 ns after VBN, and the leg sources use
L=0.5 to keep VBP light. The VCM divider is 2 x 28 kOhm on 0.7 pF (10 ns).

The following table gives the frontend bench figures (schematic).
cell_reset_offset_mv is a reset cell at the end of cycle 0 against the settled
VREF, and bias_settle_mv is the worst of VREF, VPRE and VCM at the end of the
precharge against their settled values.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF (V) | 0.446 | 0.403 | 0.494 |
| cell_reset_offset_mv | 0.0005 | -0.0004 | -0.0004 |
| bias_settle_mv | 0.000 | 0.002 | 0.001 |
| vref_excursion_mv, cycles 1 to 3 | 5.5 | 5.1 | 5.9 |
| replica_headroom_v | 0.71 | 0.48 | 0.96 |
| idd_busy_ua (sink on) | 1494 | 1389 | 1593 |

A weak diode switch slowed the start at ss_cold (see the note "VBN master
switch at ss_cold"). The excursion in cycles 1 to 3 is the mirror kick of the
precharge and sink-enable edges on VG, and it is back within 0.1 mV about
40 ns into the precharge.

The capture bench (quiet whole-macro run, schematic) gives the following
figures. vref_excursion_mv covers cycles 0 to 3 from the start of cycle 0, so
it holds the start-up of VREF from 0 V and equals VREF within 15 mV.

| run | cell_reset_offset_mv | vref_excursion_mv | avdd_average_ma | avdd_peak_ma |
|---|---|---|---|---|
| tt, range 1 | 0.74 | 459.8 | 0.762 | 11.0 |
| tt, range 2 | 0.76 | 460.9 | 0.762 | 11.4 |
| ss_cold, range 1 | 0.53 | 412.9 | 0.704 | 7.0 |
| ss_cold, range 2 | 0.70 | 413.9 | 0.704 | 7.3 |
| ff_hot, range 1 | 0.83 | 510.3 | 0.834 | 13.9 |
| ff_hot, range 2 | 1.22 | 511.2 | 0.834 | 14.4 |

The reset level in the macro is still 0.5 to 1.2 mV above the settled VREF,
against 0.1 mV. VREF reaches its level about 70 ns into cycle 0, but then falls
by about 1 mV with a time constant of roughly 50 ns until cycle 2, and SBUS sits
0.36 mV above VREF during cycle 0. The frontend bench, which has the bias loads
of the other blocks but not the OTA, the delay line or the sample array, shows
neither, so the source is outside the front end and is still open.

The supply average at tt rose from 0.38 mA to 0.76 mA against the 1 mA limit.
The front end draws 0.35 mA more while the sink is on (idd_busy_ua at tt).
The precharge leg takes about 240 uA in place of the 100 uA replica, and the
VREF follower 100 uA, the gate leg 30 uA, the VBP master 70 uA more and the VCM
divider 20 uA more, while the follower sink's local mirror takes 40 uA less.
