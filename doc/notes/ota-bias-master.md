# OTA bias master

## 1. Design

The OTA's tail (M5, 4 units) and output sink (M7, 16 units) mirror VBO, a 2/1
NMOS diode (bias M18) fed with 10 uA by one 8/1 unit of the VBP mirror (M17).
VBO is an output of the bias block and reaches nothing but the OTA. While
BUSY_A is low, M19 holds VBO at AVSS. The legs that set VREF stay on VBN and
VBP: the VREF sink M15 on VBN, and the VG gate leg M12 and the precharge leg on
VBP. The only tie between VBO and those nodes is the drain of M17, a 1 um long
PMOS in saturation, so a step on VBO reaches VBP through its drain overlap
alone.

The mirror nodes of the bias block are listed in the following table.

| node | master | fed by | loads |
|---|---|---|---|
| VBN | M1, 2/1 NMOS diode | IBIAS, 10 uA | VBP master M5, VREF sink M15, input buffer sink, delay line |
| VBP | M6, seven 8/1 PMOS units | M5, seven VBN units, 70 uA | precharge leg M8, gate leg M12, VBO feed M17, COL source, delay line |
| VBO | M18, 2/1 NMOS diode | M17, one VBP unit, 10 uA | OTA tail and output sink |

The VBP master runs at seven units instead of eight, so the new leg costs no
supply. The VG node keeps its 0.2 pF filter (C4) and needs no hold during the
readout, because with the OTA on VBO the first ADC kick moves VG by less than
0.35 mV and VREF ends every re-sample within 0.002 mV of its settled level
(section 3).

## 2. Failure

The OTA's tail and output sink were mirrored from VBN, the node that also sets
the VREF sink and, through the VBP master, the VG gate leg. When SAMPLE first
switches the ADC's 2 pF onto OUT, the step couples through the drain overlap of
the 16 output sink units into VBN. The earlier capture benches at ff_hot
(schematic) showed VREF still 0.24 mV off at the end of the first re-sample
cycle (vref_resample_mv), against 0.1 mV.

The readout bench at ff_hot (schematic) isolates the path. It was run twice on
the same bias block, once with the OTA's bias pin on VBO and once on VBN. The
following table gives both runs. Steps are peak to peak over the first
re-sample cycle.

| figure | OTA on VBN | OTA on VBO |
|---|---|---|
| VBN step, ADC from AVSS / AVDD (mV) | 21.1 / 22.2 | 0.08 / 0.15 |
| VG step, ADC from AVSS (mV) | 11.3 | 0.34 |
| vref_resample_avss_mv | 0.084 | 0.0003 |
| vref_resample_avdd_mv | 0.475 | 0.0011 |
| first_read_diff_mv | 0.92 | 0.064 |
| first read error from AVDD (mV) | 1.04 | 0.076 |

From AVDD the kick is larger (1.27 V against 0.71 V from AVSS at ff_hot), and
VREF misses its budget by a factor of almost 5.
VREF's error reaches OUT through the re-sample, so the first read from AVDD was
also 1 mV off. VBO itself now takes a step of about 36 mV, which the OTA's own
loop absorbs within the SAMPLE pulse.

## 3. Results

The readout bench reads cell 0 three times from the same capture: with the
ADC's 2 pF preset to AVSS, to AVDD, and to the first read's own result. The
last run has no kick, so the differences from it are the first read's settling
errors. VREF is read 1 ns before the end of each re-sample cycle against its
level before the first read, and the worst of the three reads is given. The
following table gives the readout bench (schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| out_from_avss_v | 0.66683 | 0.59796 | 0.70872 |
| out_from_avdd_v | 0.66684 | 0.59799 | 0.70865 |
| first_read_diff_mv | 0.009 | 0.028 | 0.064 |
| first_read_err_avss_mv | 0.008 | 0.004 | 0.012 |
| first_read_err_avdd_mv | 0.001 | 0.024 | 0.076 |
| vref_resample_avss_mv | 0.0002 | 0.0001 | 0.0003 |
| vref_resample_avdd_mv | 0.0001 | 0.0009 | 0.0011 |
| readout_gain | 2.825 | 2.830 | 2.803 |

The OTA recovers from either rail to within 0.08 mV in the 200 ns that SAMPLE
is high, so its slew and settling into the switched 2 pF needed no change.

In the whole macro, the capture bench at ff_hot (sample array extracted, the
other blocks schematic) gives a vref_resample_mv of 0.0032 mV, against 0.24 mV
before the change. The same run gives 0.841 mA for supply_average, 1.58 mV rms
for capture_error_r1 and 1.57 mV rms for model_agreement.

The ota bench now biases both OTAs from the bias block. The following table
gives its figures (schematic) and the bias block's supply, with the OTAs'
supply for the two OTAs of that bench.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg | 79.3 | 89.6 | 68.6 |
| ugf_amplify_mhz | 14.5 | 12.6 | 14.1 |
| idd_bias_ua | 500.8 | 450.9 | 555.8 |
| idd_otas_ua, two OTAs | 388.5 | 364.6 | 406.3 |

The same bench with the previous bias block at tt gave 500.8 uA for the bias
and 396.6 uA for the two OTAs. The OTA's current is 2 % lower, because M17's
drain sits at VBO and not at VBP, and the phase margin was 79.5 deg. In the
frontend bench (schematic) the cell reset offset is 0.0005, -0.0004 and
-0.0004 mV and the busy supply 1493.5, 1389.1 and 1592.6 uA at tt, ss_cold and
ff_hot, as recorded in the note "Cell reset during the bias start-up" before
the change. The slower VBP master raises the VREF excursion in cycles 1 to 3
from 5.5 to 5.7 mV at tt and from 5.9 to 6.1 mV at ff_hot.
