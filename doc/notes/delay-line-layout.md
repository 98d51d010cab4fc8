# Delay line layout

## 1. Design

The delay line is drawn by `layout/delay_line.tcl` as one row at the array's
15 um pitch, 410.1 um long and 34.4 um high. Column t (x = 15t to 15t + 15)
holds tap t, for t = -3 to 18, so bus bit j of TAP, A and TN sits in column
j - 3. Every tap is one Magic cell, `delay_stage`, placed 22 times in the same
orientation. Strobe gate k sits above its own tap's buffer in column k: gates 0
to 15 are the cell `strobe_gate` and the three dummy gates are the cell
`dummy_gate`, which adds MP14 and MN14. The bias and enable section is drawn at
the leading end (x = -116.8 to -51.5) and the END inverter at the trailing end
(x = 285 to 293.4). Every device comes from the kit's generator with its own
guard ring, and every size is a variable at the top of the script. The device
columns follow the devices' lengths and the bands their widths, so the starvers
and the local mirror can be resized in the script alone. A starver length much
above 1 um would no longer fit six devices in the 15 um column.

The row is built from the bands below, from the bottom edge (y = -2.0) up, in
the script's coordinates.

| y (um)         | Contents                                                    |
|----------------|-------------------------------------------------------------|
| -2.0 to -0.35  | RESAMPLE_B[0] and [15] lines to the dummy gates (metal 2)   |
| 0.2 to 1.2     | VBP_L strip (metal 2)                                       |
| 1.2 to 5.8     | AVDD strap (metal 5)                                        |
| 1.6 to 12.9    | Stage PMOS: MP1, MP2, MP5, MP6, MP4, MP3                    |
| 6.4, 7.2, 7.9  | TAP chain to the next column, EN, A (metal 2)               |
| 13.6 to 14.6   | VBN_L strip (metal 2)                                       |
| 15.7 to 19.6   | Stage NMOS: MN1, MN2, MN6, MN5, MN4, MN3                    |
| 20.7, 21.5     | OPEN, ARM (metal 2)                                         |
| 22.1 to 26.9   | Gate NMOS: MN12, MN11, MN8, MN9, MN10 (MN14)                |
| 28.1 to 31.5   | Gate PMOS: MP12, MP11, MP8, MP9, MP10 (MP14)                |
| 32.1 to 32.4   | S[k] and SD[d] pins (metal 1)                               |

The array abuts the top edge. Its origin is placed at (-15, 32.43) in the delay
line's coordinates, so that the array's cell k spans x = 15k to 15k + 15, and
its switch gate stub (2.76 um into the cell, metal 1 from its bottom edge) lands
on S[k] or SD[d] at x = 15k + 2.76. The AVSS shields of both blocks meet at the
column edges.

The ports are labelled in the top cell as listed below.

| Port               | Layer   | Place                                         |
|--------------------|---------|-----------------------------------------------|
| FIRE               | metal 2 | start of the TAP chain in column -3           |
| OPEN               | metal 2 | start of the OPEN line in column -3           |
| ARM                | metal 2 | end of the ARM line at the bias section       |
| ARM_B, VBP, VBN    | metal 2 | left end of the bias section's tracks         |
| RESAMPLE_B[15:0]   | metal 3 | bottom edge, x = 15k + 2.3                    |
| S[15:0], SD[2:0]   | metal 1 | top edge, x = 15k + 2.76                      |
| AVDD, AVSS         | metal 4 | left end of the gate AVDD and stage AVSS rails |

## 2. Rules

The floor plan rules are met as follows.

| Rule                                  | How it is met                                                                                   |
|---------------------------------------|-------------------------------------------------------------------------------------------------|
| Same drawn tap                        | 22 instances of `delay_stage`, lead-in and trailing taps included                               |
| Same drawn strobe gate                | 16 instances of `strobe_gate`; the dummies are `dummy_gate`                                      |
| Starver bias lines along the row      | VBP_L and VBN_L are 1 um metal 2 strips over the whole row                                      |
| Bias drop under 0.5 %                 | see below                                                                                       |
| Hold-edge lines shielded              | AVSS metal 1 shield on every column edge; TN, X and S stay inside their column                  |
| Equal OPEN, ARM and re-sample routes  | OPEN and ARM are row lines with the same stubs in every gate; each RESAMPLE_B[k] rises in its own column at x = 15k + 2.3 |
| One substrate ground                  | only AVSS guard rings tap the substrate                                                          |
| Bias and END outside the taps         | bias at x < -51.5, END at x > 285                                                                |

VBP_L and VBN_L carry gate current only, so their static drop is nil. What can
move a starver's current is the drop on its source rail between the bias mirror
and the tap. AVDD is strapped by a 6.6 um metal 5 plate under the stage, below
the tap trunks, and AVSS by a 3 um metal 4 rail, about 1.5 and 3.5 Ohm from the
bias end to the last tap. A switching stage draws some 25 uA (its node charge
over half an interval), which moves its sources by under 0.1 mV. Even at the
weak-inversion limit of gm/I (28 /V) that is under 0.25 % of the starver current.

RESAMPLE_B[0] and RESAMPLE_B[15] also feed the dummy gates through the lines at
the bottom edge, so those two lines carry three more gate loads than the others.

## 3. Results

The figures below were taken from the layout at the head of this branch.

| Check                                  | Result                                     |
|----------------------------------------|--------------------------------------------|
| DRC (KLayout deck and Magic full rules) | no error                                   |
| LVS                                    | 478 devices and 43 ports match             |
| Area (delay_line.area_um2)             | 13793 um2 as first drawn, 14139 um2 as drawn now |
| Wiring capacitance (delay_line.wiring_fF) | 2215 fF as first drawn, 2289 fF now     |
| Planted fault `open_stub_on_arm`       | caught by LVS                              |

The extracted wiring capacitance of the nets named in the schematic is given in
the following table (tap 0, strobe 0), as first drawn and as drawn now (the
switches of section 3.2 lengthen the A and TAP trunks).

| Net     | As first drawn (fF) | Now (fF) |
|---------|---------------------|----------|
| TAP[3]  | 8.70                | 11.33    |
| A[3]    | 5.71                | 8.07     |
| TN[3]   | 5.13                | 5.31     |
| X[0]    | 6.68                | 6.68     |
| S[0]    | 4.40                | 4.40     |
| VBN_L   | 141                 | 130      |
| VBP_L   | 155                 | 130      |

The largest coupling between the TN, X and S nets of two different columns
is 7.4 aF, between SD[1] and SD[2] (and SD[0] and SD[1]). Between active
columns it is 2.8 aF, from S[k+1] to X[k]. Both figures were read from the
line as first drawn, and read again, unchanged (7.39 and 2.78 aF), from the
extracted netlist of the present layout in the CI run of commit e5fee18, with
TAP[j] and TN[j] counted in column j-3, X[k] and S[k] in column k and SD[k] in
column 16+k. With a hold edge of 57 ps, such a coupling
moves a neighbouring edge by about 0.1 ps.

As first drawn, the strobe testbench on the extracted line at tt printed the
figures below.

| Figure            | Value   | Unit |
|-------------------|---------|------|
| window_ns         | 11.972  | ns   |
| interval_ps       | 748.3   | ps   |
| interval_dev_ps   | 1774    | ps   |
| interval_rms_ps   | 390.7   | ps   |
| t_first_ns        | 4.239   | ns   |
| hold_fall_ps      | 57.7    | ps   |
| idd_armed_ua      | 41.9    | uA   |

The strobe_window row is missed (limit 6.4 to 9.6 ns). Strobes 0 to 11 fall
973 ps apart, from 5.45 ns to 16.15 ns. Strobes 12 to 15 all fall at 16.67 ns,
when OPEN falls in the testbench, before their taps arrive. The window_ns,
interval_dev_ps and interval_rms_ps figures are therefore set by OPEN and not by
the line. The line's own interval of 973 ps corresponds to a window of 15.6 ns,
2.6 times the schematic's 6.03 ns. The cause is the wiring on A and TAP, which
is larger than the gate load that the two nodes carry in the schematic, and the
coupling between each stage's input and output lines. No device size was changed.

## 3.1 Re-centring on the extracted line

The wire-load estimates of the schematic (1 fF on A and TAP, 2 fF on X) were
removed when the line was drawn, and the extracted loads replaced them. Each
attempt below was a strobe run of signoff/delay_line.toml (`signoff sim
signoff/delay_line.toml strobe --corner C`), on the extracted line loaded by
the schematic array.

| Attempt | Change                                                          | tt interval | tt      | ss_cold  | ff_hot  |
|---------|-----------------------------------------------------------------|-------------|---------|----------|---------|
| 1       | as first drawn (starvers 9.8/1 and 2.5/1, MB1 16/1, MB5 4/1)    | 973 ps      | 15.6 ns |          |         |
| 2       | local mirror at twice its ratio (MB1 32/1, MB5 8/1)             | 647 ps      | 10.35 ns |         |         |
| 3       | also starvers at L = 0.5, local diodes MB3 1/0.5 and MB7 2/0.5, MB5 4/1 | 488 ps      | 7.81 ns | 10.59 ns | 6.59 ns |

Doubling the current shortened a tap only from 973 to 647 ps, so about 320 ps
of each tap at tt does not scale with the starving current. That part is the
time a starved ramp takes to reach the next switch's threshold, and it grows
with the threshold at ss_cold. Attempt 3 gives a ratio of 1.61 between ss_cold
and ff_hot, against 1.5 between the limits, so no common scale of the current
meets both corners, and strobe_window stays missed at ss_cold (10.59 ns against
9.6). The schematic without wire loads gives 6.03, 7.60 and 5.41 ns at the
three corners (ratio 1.40), so the drawn wiring widens the spread as well as
slowing the line. The fix is in section 3.2.

The strobe testbench dropped OPEN at 16 ns, which on the first drawn line
closed strobes 12 to 15 before their taps. OPEN now falls at 20 ns, FIRE at
22 ns and ARM at 41 ns, so the last dummy (15.0 ns after FIRE at ss_cold in
attempt 3) closes on its own tap.

## 3.2 Switches that let the starvers set the ramp

Attempts 1 to 3 changed only the starving current. The following block runs
changed only the switches, to find out which device sets the spread. Each is
the strobe bench of signoff/delay_line.toml run by ngspice on a copy of the
extracted netlist of attempt 3 in which only the W of the switches (MP2, MP4,
MP13 and MN2, MN4, MN13, all at L = 0.25) was edited. The wiring and the
junction areas are those of attempt 3.

| Switch W, pfet / nfet (um) | ss_cold  | ff_hot  | ss_cold / ff_hot |
|----------------------------|----------|---------|------------------|
| 1.4 / 0.7 (attempt 3)      | 10.59 ns | 6.59 ns | 1.61             |
| 4.2 / 0.7                  | 10.35 ns | 8.18 ns | 1.27             |
| 1.4 / 2.1                  | 11.38 ns | 7.58 ns | 1.50             |
| 4.2 / 2.1                  | 10.66 ns | 8.87 ns | 1.20             |

A wider pfet switch shortens the line at ss_cold and lengthens it at ff_hot.
The following reading of that was not checked by probing the tap's nodes. With
a switch much stronger than its starver, the inverter trips near the point
where the opposite switch stops conducting, so the ramp runs from one
rail to about one threshold from the other. That swing is smallest at ss_cold
(1.62 V) and largest at ff_hot (1.98 V), which is the opposite of a ramp to a
threshold, so the switch width sets the mix of the two and with it the
spread. The same runs with the local diodes narrowed to raise the starving
current showed that more current moves the mix back towards the threshold
(4.2 / 2.1 with 1.25 times the current: 9.58 and 7.65 ns, ratio 1.25; with
1.67 times: 8.61 and 6.45 ns, ratio 1.34).

Wide switches at L = 0.25 were then drawn. The drawn junctions and longer
trunks slowed the line more than the edited netlists had shown, and the
current that brought ss_cold under 9.6 ns widened the spread again, as the
following table shows (`signoff sim signoff/delay_line.toml strobe`; each
layout was drawn in a copy of the project and matched by LVS in `signoff
extract`, and DRC was run on 4a and 5 only).

| Attempt | Switches (W/L, um)      | Local diodes MB3, MB7 | tt      | ss_cold  | ff_hot  |
|---------|-------------------------|-----------------------|---------|----------|---------|
| 4a      | 5.6/0.25 and 2.5/0.25   | 0.55/0.5, 1.1/0.5     | 8.30 ns | 10.34 ns | 7.95 ns |
| 4b      | 4.2/0.25 and 2.5/0.25   | 0.55/0.5, 1.1/0.5     | 7.67 ns | 9.79 ns  | 7.15 ns |
| 4c      | 5.6/0.25 and 1.8/0.25   | 0.55/0.5, 1.1/0.5     | 7.99 ns | 10.03 ns | 7.58 ns |
| 5a      | 3.4/0.15 and 1.5/0.15   | 1/0.5, 2/0.5          | 6.12 ns | 7.34 ns  | 6.16 ns |
| 5b      | 3.4/0.15 and 1.5/0.15   | 1.3/0.5, 2.6/0.5      | 7.44 ns | 8.77 ns  | 7.79 ns |
| 5       | 3.4/0.15 and 1.5/0.15   | 1.25/0.5, 2.5/0.5     | 7.21 ns | 8.53 ns  | 7.51 ns |

At L = 0.15 the switches keep the drive of the wide L = 0.25 switches with
about a third of their gate area, so the taps carry less load and need less
current, and the largest window over the smallest falls to 1.18 to 1.20. Attempt 5 is the drawn line: a
strobe_window of 7.21, 8.53 and 7.51 ns at tt, ss_cold and ff_hot, inside
the limits at every corner and inside the 8 ns ± 12 % design target as well.
`signoff run signoff/delay_line.toml` gives SIGNOFF PASS (DRC, LVS, pex, the
strobe_window row and the planted fault). The starvers now carry about
80 uA (MN1 and MN3 at 1:2 from a 40 uA diode, MP1 and MP3 at 1:3.9 from a
20 uA diode). The switches' gate area (0.51 and 0.23 um2) is larger than that
of attempt 3 (0.35 and 0.18 um2); the interval scatter is given in the note's
section 3.3. The strobe runs of the SIGNOFF PASS run of
signoff/delay_line.toml printed the following figures.

| Figure            | tt     | ss_cold | ff_hot | Unit |
|-------------------|--------|---------|--------|------|
| window_ns         | 7.214  | 8.527   | 7.507  | ns   |
| interval_ps       | 450.9  | 533.0   | 469.2  | ps   |
| interval_dev_ps   | 5.1    | 4.7     | 7.8    | ps   |
| t_first_ns        | 2.10   | 2.55    | 2.08   | ns   |
| hold_fall_ps      | 43.0   | 53.7    | 42.0   | ps   |
| sd_hold_2_ns      | 10.23  | 12.16   | 10.54  | ns   |
| idd_armed_ua      | 59.7   | 56.1    | 70.3   | uA   |
| idd_idle_ua       | 0.03   | 0.0004  | 5.3    | uA   |

`make crossings`, with this line extracted, gives windows of 7.03 to 8.53 ns
over ss_cold and the five crossings (the crossing record). The 8 ns ± 12 % design
target (7.04 to 8.96 ns) is met everywhere but at ff_rc_high, where the window
is 7.025 ns, 0.2 % under it.

## 3.3 Hold intervals under mismatch

`make intervals` ran the strobe bench over 16 fixed-seed mismatch samples at
tt and ss_cold, on the extracted line and on its schematic (its hold-interval record).
The figure is the rms of the 15 intervals between the 16 hold edges about
their mean.

| Line      | tt, least to greatest | tt, mean | ss_cold, least to greatest | ss_cold, mean |
|-----------|-----------------------|----------|----------------------------|---------------|
| extracted | 17.1 to 54.3 ps       | 34.7 ps  | 24.3 to 72.7 ps            | 46.1 ps       |
| schematic | 9.9 to 21.7 ps        | 16.2 ps  | 13.3 to 30.8 ps            | 22.0 ps       |

On the extracted line the scatter is about 7.7 % of the mean interval at tt
(34.7 ps of 451 ps), and twice the schematic's. The schematic has no wire load,
so its intervals are shorter and its ramps steeper; the share of each device's
mismatch was not separated by simulation. Since every cell opens with OPEN,
the scatter moves only the instant at which each cell holds, which the
reconstruction takes per cell, and no longer a cell's held gain (design review
R22).

## 4. Failures found while drawing

- With the starvers at L = 0.5 the stage's device columns moved closer, and
  Magic and KLayout found metal 2 and metal 3 spacing errors in every stage
  (met2.2, met3.2). The starvers now keep the slot of a 1 um length. A local
  p mirror MB5 of 8/1 gave a metal 2 spacing error at the bias section's
  leading end, so the p path takes its doubled ratio from a narrower diode
  (MB7 2/0.5, MB5 4/1), which sets the same VBP_L.
- The first GDS held the generator's scratch cell as its top. The bias devices
  were generated after the row was loaded, and the generator leaves the scratch
  cell loaded. The device maker now reloads the cell being drawn.
- LVS shorted every port to the substrate. On the two-finger drivers, the
  right source stripe was strapped straight up to the guard ring across the
  second finger's gate contact. That strap now runs beside the contact.
- Magic and KLayout found metal 1 spacing errors where the dummy gate's PD
  crossing used a full via stack beside the 0.23 um stripes, and metal 3
  spacing errors between that stack and the SD link and between the AVDD link
  and a bias track. The crossing lands on a narrow via, and both links moved.
- The first metal 5 strap put a via past the row's end (metal 5 width and
  enclosure errors). The straps now stop at the last tap. A metal 5 strap over
  the stage added about 0.8 fF to TAP and was moved under the stage.

- The first drawing of the wide switches (5.6 and 2.8 um) left the A, EN and
  TAP chain lines at fixed heights, which now crossed the switches' bodies:
  LVS found FIRE shorted to AVDD, and Magic 4222 metal 1 spacing errors. The
  lines now sit a fixed distance below the switches' gate contacts, the NMOS
  band grows by as much as its switch's contact drops (0.8 um at 1.5 um), and
  the nfet switch is kept no wider than its starver (2.5 um), which sets the
  band.

## 5. Open items

- The interval scatter under mismatch is 17 to 54 ps rms at tt on the
  extracted line (section 3.3). Starvers and switches of larger area would
  lower it, at the cost of more load on A and TAP.
- A tap with the PMOS and NMOS gate contacts facing each other across one
  channel would shorten A and TAP, which now carry 8 and 11 fF of wiring.
- The window at ff_rc_high is 0.2 % under the 12 % design target.

## 6. Commands

    make delay-line                 # build/gds/delay_line.gds
    make delay-line-lvs             # signoff run signoff/delay_line.toml --only drc,lvs
    make delay-line-png             # doc/delay_line.png
    signoff extract signoff/delay_line.toml delay_line
    signoff run signoff/delay_line.toml --only pex
    signoff run signoff/delay_line.toml --only drc,lvs,faults
    signoff sim signoff/delay_line.toml strobe --corner tt --out build/sim/strobe_tt
