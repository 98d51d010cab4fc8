# Cell switch width

## 1 Design

The hold switch of every cell and dummy is two fingers of 4/0.15 nfet_01v8 (8 µm in all) in place of one 5/0.15 finger. The hold node is the shared middle drain and SBUS the two outer sources, so the hold diffusion is smaller than before (1.32 µm² against 1.45 µm² in the extracted array) although the channel is 60 % wider. The gate stays at AVDD while tracking, and the source sits near VREF.

Below 0.26 µm of length the kit's generator puts the second finger's gate contact at the top, so the layout joins both gates with a poly strap under the first finger's contact, where the strobe enters from below as before. The right SBUS stripe reaches the SBUS jog in metal 2 over that top contact, and the hold stripe crosses to the hold tap in metal 2 at the height of the follower's gate. The column pitch, the hold capacitor, the buses and the AVSS shields are unchanged, and every cell, the leading column and the trailing dummies draw the same device. The refbus switch keeps its one finger.

## 2 Width

Every cell is open when cell 0 closes, so SBUS carries all 19 hold capacitors and cell 0's tracking time constant is the worst. With the 5/0.15 switch it was 204.4 ps at ss_cold on range 1 against the 200 ps target (frontend bench, ss_cold, extracted array). The width was chosen from copies of that run in which every cell switch of the extracted netlist was resized and the copied deck run again with ngspice. The copy of the unchanged netlist gave 204.9 ps, 0.5 ps above the bench's own run, so the copies are compared among themselves. The results are given in the following table (frontend bench, ss_cold).

| switch | tau_track_r1_ps | tau_track_r2_ps | tau_sbus_ps |
|---|---|---|---|
| 5/0.15 | 204.9 | 158.9 | 32.8 |
| 6/0.15 | 187.9 | 136.6 | 47.8 |
| 7/0.15 | 175.6 | 119.2 | 58.3 |
| 2 × 3.5/0.15 | 175.1 | 118.5 | 58.2 |
| 8/0.15 | 166.6 | 108.1 | 66.9 |
| 2 × 4/0.15 | 165.9 | 107.6 | 66.6 |
| 9/0.15 | 159.3 | 102.6 | 73.0 |
| 10/0.15 | 153.4 | 98.0 | 77.5 |

7 µm would leave only 4 ps below 180 ps, so 8 µm was taken, which leaves 13 ps there for the wiring that the layout adds. A wider switch gains little more, while its channel charge, its overlap with the strobe and the gate load on the strobe driver keep growing with W.

## 3 Tracking and quiet level

The drawn array was simulated in the frontend bench at three corners (schematic front end, extracted array, `signoff sim signoff/bucket_scope.toml frontend`). The results are given in the following table. The figures before the change at tt and ff_hot are those of the note *Front-end follower strength* (sections 2 and 3), and only ss_cold was run again with the old array.

| corner | tau_track_r1_ps before | tau_track_r1_ps | tau_track_r2_ps before | tau_track_r2_ps | quiet_offset_r1_mv | quiet_offset_r2_mv | tau_sbus_ps |
|---|---|---|---|---|---|---|---|
| ss_cold | 204.4 | 168.9 | 158.0 | 109.7 | 0.76 | -4.56 | 64.1 |
| tt | 170.0 | 141.6 | 120.9 | 94.3 | 6.39 | 0.35 | 74.5 |
| ff_hot | 162.8 | 125.2 | 110.4 | 82.2 | 10.79 | 6.59 | 77.1 |

Cell 0 now tracks in 168.9 ps at ss_cold, 16 % below the target. The quiet offsets moved by less than 0.1 mV. SBUS's own 63 % time (tau_sbus_ps) grew from 33 ps to 64 ps at ss_cold because the wider switches tie the hold capacitors more tightly to SBUS, so SBUS itself carries more of their charging. The follower's output resistance is unchanged (rout_ohm 10.5 at ss_cold).

## 4 Offset after CDS and gain spread

The mismatch bench was run at tt with two fixed-seed samples on the new array (`signoff sim signoff/bucket_scope.toml mismatch --corner tt --samples 2`, extracted array), and again with the old array in the same tree. A run without mismatch (`--samples 0`) was made with each. The results are given in the following table.

| run | offset_after_cds_mv before | offset_after_cds_mv | gain_spread_pct before | gain_spread_pct |
|---|---|---|---|---|
| sample 1 | 0.94 | 1.14 | 0.385 | 0.404 |
| sample 2 | 1.27 | 2.26 | 0.327 | 0.328 |
| no mismatch | 0.45 | 1.36 | 0.452 | 0.314 |

Every figure meets the 5 mV row and the 1.5 % row. Sample 2 misses the 2 mV stretch goal. The samples need not be comparable draw for draw, because each switch is now two devices in the extracted netlist.

The run without mismatch shows where the offset grew. Channels 0 and 15 sit at -1.36 mV and -1.24 mV from the array mean, against -0.45 mV and -0.26 mV with the old switch, while channels 1 to 14 stay within 0.01 to 0.31 mV. The cause of this end effect has not been isolated. It is not the level of SBUS at the hold edges, which in the quiet run falls steadily along the window (by 0.66 mV from cell 0 to cell 15 with the new switch and 0.32 mV with the old), and so cannot lower both ends.

## 5 Droop

The droop row judges cell 15's hold node at ff_hot. The results are given in the following table, for the array's own deck (`signoff run signoff/sample_array.toml`, and `signoff sim signoff/sample_array.toml droop --corner ff_hot` for the old array) and for the whole-macro bench (`signoff sim signoff/bucket_scope.toml droop --corner ff_hot`), both on the extracted array.

| bench | droop_r1_mv before | droop_r1_mv | droop_r2_mv before | droop_r2_mv |
|---|---|---|---|---|
| array deck | 0.07 | 0.69 | 0.13 | 1.36 |
| whole macro | 0.14 | 0.83 | 0.33 | 1.63 |

droop_last_cell is 1.63 mV at worst against 5 mV. The increase is not leakage. A DC run of the switch alone at ff_hot, as extracted, with its gate at 0 V, SBUS at 0.48 V and the hold node at 0.56 V, gave 2.79 pA from the hold node for the old switch and 2.35 pA for the new one. In the array deck on range 2, cell 15's hold node drifts by 74 µV (old) and 61 µV (new) from 1 µs to 8 µs. The rest is a step in the first read. COL moves from the park level to cell 0's re-sampled read level, 2.4 mV up with the old switch and 6.2 mV down with the new one, and an idle hold node follows COL by about 2.5 %. The wider switch leaves a larger pedestal on a re-sampled cell, about 8.5 mV more on COL, so the park follower, which was sized to the 5/0.15 switch's pedestal (note *Droop of the last cell and the park level of COL*, section 3), now parks COL about 6 mV above a re-sampled cell's level. By the ratio in that note a park follower about 0.1 µm wider would centre it again. That was not tried, because the row is met.

## 6 Strobe load

Each strobe driver now drives 60 % more gate. The strobe bench at ss_cold (`signoff sim signoff/bucket_scope.toml strobe --corner ss_cold`, extracted array) gave the figures in the following table.

| array | window_ns | interval_dev_ps | hold_fall_ps |
|---|---|---|---|
| 5/0.15 | 9.154 | 2.70 | 38.8 |
| 2 × 4/0.15 | 9.151 | 2.07 | 43.5 |

The hold-edge fall stays under 60 ps. The strobe bench was not run at tt or ff_hot.

## 7 Layout sign-off

`signoff run signoff/sample_array.toml` ends in SIGNOFF PASS with the new switch: DRC (KLayout and Magic), LVS, extraction, the droop deck at ff_hot and the planted n-well fault, which still applies to the Magic script and still fails LVS. The array's area is unchanged at 11373 µm².
