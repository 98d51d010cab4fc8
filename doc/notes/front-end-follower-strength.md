# Front-end follower strength

## 1 Design

Every cell and dummy now opens with OPEN in the release cycle, so at cell 0's hold edge SBUS carries all 19 hold capacitors. The follower was resized for that load. It is 160 units of 4/0.15 nfet_01v8_lvt (640 µm), and its sink is 75 units of 5/0.5 fed by a 100 µA diode, so it carries 6.9 mA at tt while SINK_EN is high. The first design's 160 µm follower at 1 mA gave 454 ps at tt and 521 ps at ss_cold on the open array (frontend bench, schematic front end, extracted array).

The device changes are given in the following table.

| block | device | before | after | reason |
|---|---|---|---|---|
| input_buffer | M1 follower | 40 × 4/0.15 | 160 × 4/0.15 | about 10 Ω out at 7 mA |
| input_buffer | M11 sink | 20 × 5/0.5 | 75 × 5/0.5 | 6.9 mA at tt |
| input_buffer | M8 sink diode feed | 5 × 8/1 | 10 × 8/1 | 100 µA, so the larger sink gate is on within the precharge cycle |
| input_buffer | C1, C2 wire estimates | 5 fF, 10 fF | 10 fF, 20 fF | longer N1 and sink gate wires |
| attenuator | C2 Cbot | 16.5 × 16.5 (0.554 pF) | 11.38 × 11.38 (0.266 pF) | 0.40 with N1's measured capacitance |
| attenuator | C3 Cr2 | 22.2 × 22.2 (0.999 pF) | 22.33 × 22.33 (1.011 pF) | 0.20 on range 2 |
| bias | M9 replica diode | 8 × 4/0.15 | 4 × 4/0.15 | quiet SBUS on VREF (section 3) |

## 2 Tracking time constant

The frontend bench steps the rail by 20 mV with all 19 strobes high and takes the time from the step to 63 % of cell 0's settled change. The result is given in the following table (frontend bench, schematic front end, extracted array).

| corner | tau_track_r1_ps | tau_track_r2_ps | rout_ohm | idd_sink_ua |
|---|---|---|---|---|
| tt | 170.0 | 120.9 | 11.3 | 7041 |
| ss_cold | 204.3 | 157.9 | 10.5 | 6656 |
| ff_hot | 162.8 | 110.4 | 12.5 | 7344 |

Cell 0 misses 200 ps at ss_cold on range 1 by 4 ps. The follower is not the larger term. SBUS itself reaches 63 % within 33 ps at ss_cold (tau_sbus_ps), and the rest is the 5/0.15 cell switch into its 0.3 pF hold capacitor, so a wider follower gives nothing. From 120 to 200 units at a fixed sink the time constant stayed within 2 ps. Range 2 reads faster only because the range switch path lets N1 overshoot the step, so range 1 is the figure that counts.

Two runs at ss_cold show what 200 ps would cost. Both were made on copies of the ss_cold frontend run with one device edited in the copied netlist, and neither change is in the design.

| change | tau_track_r1_ps | cost |
|---|---|---|
| sink 85 units (about 7.9 mA at tt) | 198.2 | 0.18 mA of supply average, over the sink's 7 mA cap |
| cell switch 10/0.15 in all 19 cells | 153.4 | switch charge injection doubles, judged by offset_after_cds |

The sink is kept at 6.9 mA. The cell switch was then widened to 8/0.15, which brings cell 0 to 169 ps at ss_cold (see the note on the cell switch width). The supply average is estimated, not run. The buffer draws 7.04 mA for 200 ns of the 8.7 µs sequence, 0.16 mA on average, against 0.046 mA for the first design's 1 mA sink on for 0.4 µs. From the first design's measured 0.766 mA the macro then averages about 0.88 mA, a 12 % margin on 1 mA. A wider cell switch is the cheaper way to reach 200 ps if the offset row allows it.

The sink stays within 5 % of its current down to 0.25 V on SBUS at ss_cold (6.50 mA at 0.4 V, 6.16 mA at 0.25 V, DC sweep of the input buffer at ss, 1.62 V, -20 °C).

## 3 Precharge replica

After release the follower sits at VPRE - Vgs(M1) and VREF at VG - Vgs(M14), with VPRE = VSP + Vgs(M9) and VG = VSR + Vgs(M13). VSP and VSR are within 2 mV, so SBUS lands on VREF when Vgs(M9) - Vgs(M1) equals Vgs(M13) - Vgs(M14). M13 runs at 1.3 times the density of M14, so M9 must run above the follower's density by about the same ratio. At equal density (M9 6 units, 11 µA/µm against the follower's 10.7 µA/µm) quiet SBUS sat 17 mV low at tt and 20 to 23 mV low at ss_cold (frontend bench, before the Cbot change). With 4 units M9 carries 264 µA, 16.5 µA/µm, which is 1.5 times the follower's density, the same ratio that the first design had. L stays 0.15. M8 and R1 are unchanged.

The quiet level and the replica's headroom are given in the following table (frontend bench, schematic front end, extracted array, every cell open).

| corner | quiet_offset_r1_mv | quiet_offset_r2_mv | replica_headroom_v | precharge_error_mv |
|---|---|---|---|---|
| tt | 6.5 | 0.4 | 0.67 | 3.1 |
| ss_cold | 0.8 | -4.6 | 0.45 | 4.9 |
| ff_hot | 10.9 | 6.6 | 0.91 | 0.7 |

The precharge error grew from under 0.1 mV because the sink now turns on in the middle of the precharge cycle. The follower's gate capacitance couples SBUS's fall into N1 and the replica node, which has 50 ns to recover before release.

## 4 Attenuator

N1's own capacitance was taken from the rail-to-N1 ratio of the frontend bench at tt, with the measured MIM values (Ctop 0.400 pF, Cbot 0.554 pF before the change, from an AC run at tt). With the new follower tracking, N1 carries 0.340 pF (wire estimates included), against 0.104 pF with the first design's follower. That is a third of range 1's 1.0 pF total, so Ctop stays 0.4 pF. The ratios are given in the following table (frontend bench, ratio_r1 and ratio_r2).

| corner | ratio_r1 | ratio_r2 | gain_r1 | gain_r2 |
|---|---|---|---|---|
| tt | 0.398 | 0.1996 | 0.346 | 0.173 |
| ss_cold | 0.414 | 0.204 | 0.358 | 0.176 |
| ff_hot | 0.379 | 0.195 | 0.329 | 0.169 |

The range switch measured 40 Ω at ss_cold (DC operating point, drain at AVSS), which gives 20 ps with Cr2 in series with the rest of N1.

## 5 Frontend bench

The bench now loads SBUS with the array (extracted under signoff) and holds every strobe high from the release until OPEN falls in the capture cycle. SINK_EN is high from 252 ns to 452 ns, as in the new sequence, and the rail step, the output resistance test and the gain read are all inside that window. The buffer has its own supply source, so idd_sink_ua is the buffer's current while SINK_EN is high less its current after, which includes the 0.11 mA of the sink's bias legs.

## 6 Later changes

The sink diode was later given ten units at 1 mA, because the one-unit diode let SBUS modulate the sink through its Cgd and the gain fell by 2.2 % more than a single pole gives at 100 MHz (see the note on the front-end gain at 100 MHz). The sink's bias legs then draw 1.1 mA while SINK_EN is high, and the frontend bench's idd_sink_ua includes them. The cell switch was widened to 8/0.15 (see the note on the cell switch width).
