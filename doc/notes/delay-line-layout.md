# Delay line layout

## 1. Design

The delay line is drawn by `layout/delay_line.tcl` as one row at the array's
15 um pitch, 410.1 um long and 33.6 um high. Column t (x = 15t to 15t + 15)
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
| 1.2 to 7.8     | AVDD strap (metal 5)                                        |
| 1.6 to 12.9    | Stage PMOS: MP1, MP2, MP5, MP6, MP4, MP3                    |
| 8.4, 9.2       | TAP chain to the next column, EN (metal 2)                  |
| 13.6 to 14.6   | VBN_L strip (metal 2)                                       |
| 14.9 to 18.8   | Stage NMOS: MN1, MN2, MN6, MN5, MN4, MN3                    |
| 19.9, 20.7     | OPEN, ARM (metal 2)                                         |
| 21.3 to 26.1   | Gate NMOS: MN12, MN11, MN8, MN9, MN10 (MN14)                |
| 27.3 to 30.7   | Gate PMOS: MP12, MP11, MP8, MP9, MP10 (MP14)                |
| 31.3 to 31.6   | S[k] and SD[d] pins (metal 1)                               |

The array abuts the top edge. Its origin is placed at (-15, 31.63) in the delay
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
| Area (delay_line.area_um2)             | 13793 um2 as first drawn, 14139 um2 re-centred |
| Wiring capacitance (delay_line.wiring_fF) | 2215 fF                                 |
| Planted fault `open_stub_on_arm`       | caught by LVS                              |

The extracted wiring capacitance of the nets named in the schematic is given in
the following table (tap 0, strobe 0).

| Net     | Wiring capacitance (fF) |
|---------|-------------------------|
| TAP[3]  | 8.70                    |
| A[3]    | 5.71                    |
| TN[3]   | 5.13                    |
| X[0]    | 6.68                    |
| S[0]    | 4.40                    |
| VBN_L   | 141                     |
| VBP_L   | 155                     |

The largest coupling between the TN, X and S nets of two different columns is
7.4 aF, between SD[1] and SD[2] (and SD[0] and SD[1]). Between active columns
it is 2.8 aF, from S[k+1] to X[k]. With a hold edge of 57 ps, such a coupling
moves a neighbouring edge by about 0.1 ps.

The strobe testbench on the extracted line at tt printed the figures below.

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
slowing the line. A fix needs a tap whose delay depends less on the switch
threshold, for example starvers that dominate the tap delay at every corner
with less wiring on A and TAP; the earlier schematic attempts with
threshold-referenced currents are in the note on the delay line's supply
dependence. None is built, and the row is listed in signoff/pending.

The strobe testbench dropped OPEN at 16 ns, which on the first drawn line
closed strobes 12 to 15 before their taps. OPEN now falls at 20 ns, FIRE at
22 ns and ARM at 41 ns, so the last dummy (15.0 ns after FIRE at ss_cold in
attempt 3) closes on its own tap.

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

## 5. Open items

- The interval is set mostly by wiring. A tap with the PMOS and NMOS gate
  contacts facing each other across one channel would shorten A and TAP.
- The strobe testbench closes OPEN at 16 ns, before strobes 12 to 15 of a line
  this slow.

## 6. Commands

    make delay-line                 # build/gds/delay_line.gds
    make delay-line-lvs             # signoff run signoff/delay_line.toml --only drc,lvs
    make delay-line-png             # doc/delay_line.png
    signoff extract signoff/delay_line.toml delay_line
    signoff run signoff/delay_line.toml --only pex
    signoff run signoff/delay_line.toml --only drc,lvs,faults
    signoff sim signoff/delay_line.toml strobe --corner tt --out build/sim/strobe_tt
