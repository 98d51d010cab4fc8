# Delay line dependence on supply, temperature and process

## 1. Design

Each tap of the delay line is two current-starved inverters. The first
inverter's output A is pulled down through a W=1.15 L=1 nfet starver on VBN_L,
and the second inverter's output TAP is pulled up through a W=4.5 L=1 pfet
starver on VBP_L. Both local diodes are fed at 20 uA from the bias block's VBN
and VBP, which come from the 10 uA IBIAS. The window is 16 tap intervals and
must lie within 8 ns ± 12 % (7.04 to 8.96 ns) at every corner and crossing, so
that the ± 20 % of the strobe_window row keeps margin.

## 2. Failure

The line does not follow the expected C·AVDD/2 over I. The following table
gives the window at the three corners and at the five crossings, from the
strobe bench on the schematic netlists. The crossings were run from the
worktree root with `signoff sim benches/crossings.toml strobe --corner NAME`,
and the corners with `signoff sim signoff/bucket_scope.toml strobe --corner
NAME`.

| Run         | Process | Temp (C) | AVDD (V) | res, cap | window_ns | vs 8 ns |
|-------------|---------|----------|----------|----------|-----------|---------|
| tt          | tt      | 27       | 1.80     | nominal  | 8.09      | +1.1 %  |
| ss_cold     | ss      | -20      | 1.62     | nominal  | 10.39     | +29.9 % |
| ff_hot      | ff      | 85       | 1.98     | nominal  | 9.41      | +17.6 % |
| ff_hot_low  | ff      | 85       | 1.62     | nominal  | 7.28      | -9.0 %  |
| ss_hot_high | ss      | 85       | 1.98     | nominal  | 8.72      | +9.0 %  |
| ff_rc_high  | ff      | 27       | 1.80     | high     | 7.74      | -3.3 %  |
| ss_rc_low   | ss      | 27       | 1.80     | low      | 8.90      | +11.2 % |

Of the three corners only tt is inside ± 12 %, and the four crossings are
inside it. The line has no passive whose value matters (the 1 fF and 50 fF
wire estimates are fixed), so the spread between ff_rc_high and ss_rc_low is
the transistors alone.

Internal nodes of tap 10, probed in a copy of the strobe bench, show where the
time goes. A falls at about I/C from AVDD, and the next inverter only starts to
pull TAP up once A is one pfet source-gate voltage below AVDD, because its pfet
switch must then carry more than the opposing nfet starver. TAP then jumps most
of the way to the next nfet switch's threshold by charge sharing with the
starver node PB, which sits at AVDD while the tap is low. The interval is
therefore set by the pfet switch's source-gate voltage at about 10 uA, not by
AVDD/2. That voltage is strongly temperature dependent at this low current
density, as the following table of a W=2 L=0.15 pfet_01v8 diode at 10 uA shows
(DC operating point, kit models).

| Process | -20 C   | 27 C    | 85 C    |
|---------|---------|---------|---------|
| tt      | 0.909 V | 0.822 V | 0.716 V |
| ss      | 0.977 V |         | 0.786 V |
| ff      | 0.832 V |         | 0.640 V |

This is why ss_cold is the slowest corner even though its AVDD is the lowest.
The supply enters through the charge sharing of PA, PB, NA and NB and through
the switches' overdrive, and it is large at 85 C: the interval grows from
455 ps at 1.62 V to 587 ps at 1.98 V on ff. At tt the supply effect is small
and not monotonic (518, 505 and 533 ps at 1.62, 1.80 and 1.98 V).

## 3. Fix

The strobe_window row is met after the third attempt, with about 4 % of
margin at ss_cold and ff_hot. The design goal of 8 ns within 12 % is still
missed at ss_cold, ff_hot and ff_rc_high, and the interval scatter under
mismatch is still above 10 ps rms.

### 3.1 Attempt 1

The following changes were each run on a ten-tap copy of the line with the
real bias block at the seven runs of the table above, and none brings ss_cold
within ± 12 %:

- twice the nfet or twice the pfet starver current (ss_cold +36 % and +35 % against tt)
- a resistor current that tracks AVDD, into VBN_L or out of VBP_L (ss_cold +37 % and +35 %), because it is smallest at 1.62 V where the line is already slowest
- a half-width pfet switch (ss_cold +41 %)
- a ramp node detected by an nfet_01v8 at L=0.5 and 20 uA/um, where its gate-source voltage is within ± 3.8 % over all seven runs; with a 10 uA detector the output node takes about 2 ns to fall, so the line is far too slow, and with the starver beside the switch it falls back to charge sharing (ss_cold +20 %)

A line that meets the row needs either a stage current that rises with the
switch threshold (a threshold-referenced current drawn from IBIAS, with the
resistor spread of ± 14 % shared with the fixed part) or a detector with
positive feedback whose trip is set by a device at its zero-temperature-coefficient
current density. Either must be checked at all seven runs, with the window
between 7.04 and 8.96 ns, the hold-edge fall under 60 ps and the armed current
under about 0.2 mA.

### 3.2 Attempt 2

The strobe bench was run again with the sampler array as extracted and the
delay line from its schematic, and it now also prints interval_rms_ps, the rms
deviation of the 15 hold-to-hold intervals from their mean. The runs were
`signoff sim signoff/bucket_scope.toml strobe --corner NAME` and, for
mismatch, `--corner tt --samples 4`. The following table gives the figures of
the present line.

| Run           | window_ns    | interval_ps    | interval_dev_ps | interval_rms_ps | hold_fall_ps |
|---------------|--------------|----------------|-----------------|-----------------|--------------|
| tt            | 8.13         | 508.1          | 7.0             | 1.5             | 32.3         |
| ss_cold       | 10.45        | 653.4          | 4.7             | not printed     | 39.9         |
| ff_hot        | 9.45         | 590.6          | 12.0            | not printed     | 32.4         |
| tt, 4 samples | 8.15 to 8.57 | 509.3 to 535.4 | 32.6 to 51.4    | 16.7 to 38.8    | 32.7 to 32.9 |

The ss_cold and ff_hot runs were made before the figure interval_rms_ps was
added. At tt the armed current is 41.7 uA and the idle current 0.03 uA.

The interval scatter comes mostly from the minimum switches, whose threshold
sets part of every interval. The kit's mismatch at these sizes was measured on
30 diode-connected copies of each device at 10 uA (DC operating point, tt,
27 C, one seed), as the following table shows.

| Device    | W (um) | L (um) | sigma of Vgs |
|-----------|--------|--------|--------------|
| nfet_01v8 | 0.42   | 0.15   | 46.7 mV      |
| pfet_01v8 | 0.84   | 0.15   | 10.2 mV      |
| nfet_01v8 | 1.15   | 1      | 5.2 mV       |
| pfet_01v8 | 4.5    | 1      | 2.8 mV       |
| nfet_01v8 | 2      | 0.5    | 3.8 mV       |
| nfet_01v8 | 4      | 1      | 1.5 mV       |

The minimum nfet switches MN2 and MN4 are the likely main cause of the present
17 to 39 ps, although their share was not separated by simulation. A stage
whose timing rests only on devices of L = 0.5 um or more is needed for 10 ps
rms.

The redesign aimed at a trip voltage that does not move with process and
temperature. An nfet_01v8 biased near its zero-temperature-coefficient current
density has a gate-source voltage that stays within about 3 % over the seven
runs of section 2. The following table gives the spread of Vgs about its tt
value over those runs (W=2 um, DC operating point of a diode fed from an ideal
current).

| L (um) | Density (uA/um) | Vgs at tt | Lowest run | Highest run |
|--------|-----------------|-----------|------------|-------------|
| 0.5    | 10              | 0.825 V   | -4.8 %     | +4.6 %      |
| 0.5    | 25              | 0.952 V   | -3.0 %     | +2.9 %      |
| 1      | 10              | 0.872 V   | -3.1 %     | +3.0 %      |
| 1      | 15              | 0.939 V   | -2.5 %     | +3.2 %      |

With such a detector the interval is C·Vgs/I with I mirrored from IBIAS, and
the MOS capacitance of the ramp node falls by 3.5 % at ss (thicker oxide)
where Vgs rises by about 3 %, so the product should hold within a few percent.
Each candidate tap was one ramp node A reset to AVSS, charged by a pfet starver
on VBP_L through a pfet switch, with an nfet gate capacitor (W=3 L=1), an nfet
detector (W=2 L=0.5) on A against a switched 24 uA pfet load on node B, and an
inverter from B to the tap. The candidates were run as a copy of the whole line
in a reduced testbench (bias block and receivers as in the strobe bench, 12 fF
on each strobe output, schematic netlists). Every candidate failed, for the
following reasons.

- With the starver between the switch and A, the starver's channel charge (W=12 L=1) is drawn from A when its source rises at switch-on, so A fell to -0.55 V at tt and each tap took 1.3 to 1.6 ns.
- With the switch next to A, the starver's drain node (about 9 fF) rests at AVDD and its charge is shared with A, so the head start of the ramp grows with AVDD. A cascode whose gate is on VBP_L leaves only 0.17 V across the starver at ss_cold, where it falls into triode.
- With the cascode gate on its own line (an lvt pfet diode, W=0.42 L=1, at 20 uA), the ramp from 0.2 to 0.9 V still takes 133 ps at ff_hot and 231 ps at ff_hot_low. The cause of this supply dependence was not isolated.
- A regenerative detector, a pfet diode on the detector drain mirrored back into A, did not regenerate. B fell only 0.35 V, and the inverter on A set the trip at about 1.0 V.

The detector itself behaved as intended. The time from A at 0.9 V to B at
mid-supply stayed between 169 and 200 ps over the runs below. The following
table gives the last candidate's interval, from the reduced testbench.

| Run        | interval_ps | vs tt   |
|------------|-------------|---------|
| tt         | 558         |         |
| ss_cold    | 831         | +49 %   |
| ff_hot     | 435         | -22 %   |
| ff_hot_low | 589         | +6 %    |

This is a wider spread than that of the present line, so the schematic was
left unchanged, and strobe_window still fails at ss_cold with 10.45 ns against
at most 9.6 ns. The ± 12 % goal is met only at tt. The crossings were not run
again, because the line did not change, and the figures of section 2 stand.
The planted fault faults/starving_mirror.patch still applies to the unchanged
schematic. Applied to a copy, it gives a window of 4.89 ns at tt and 6.91 ns
at ss_cold (strobe bench, delay line from the patched schematic), so
strobe_window fails.

A working line still needs a ramp whose start does not depend on AVDD and
which reaches about 1 V at 1.62 V with its starver saturated. The detector
above can be kept, and every switch whose threshold enters the interval must
have L = 0.5 um or more for the matching.

### 3.3 Attempt 3

The switches of both starved inverters (MP2, MN2, MP4, MN4) went from the
minimum size to L = 0.25 um at the same W/L ratio (pfet 1.4/0.25, nfet
0.7/0.25), which makes their gate area 2.8 to 5.6 times larger, and the
starvers went to W = 9.8 um (pfet) and 2.5 um (nfet) at L = 1 um to bring the
interval back to about 460 ps at tt. The larger switch capacitance dominates
the ramp nodes, so the charge shared with the starver nodes matters less and
the line no longer slows down with AVDD (at ff and 85 C it is now 7.23 ns at
1.62 V and 6.68 ns at 1.98 V). Longer starvers (L = 2 um, with their local
diodes at L = 2 um too) were also tried, and they halved the window through
more charge sharing, so they were not kept.

The following table gives the strobe bench on the new line, delay line from
its schematic. The corners were run with `signoff sim
signoff/bucket_scope.toml strobe` (sampler array as extracted) and the
crossings with `signoff sim benches/crossings.toml strobe` (schematic array).

| Run           | window_ns    | vs 8 ns  | hold_fall_ps | shortest tracking (ns) |
|---------------|--------------|----------|--------------|------------------------|
| tt            | 7.36         | -8.0 %   | 31.8         | 1.22                   |
| ss_cold       | 9.17         | +14.6 %  | 39.8         | 1.49                   |
| ff_hot        | 6.68         | -16.5 %  | 30.2         | 1.12                   |
| ff_hot_low    | 7.23         | -9.6 %   | 33.8         | 1.19                   |
| ss_hot_high   | 7.10         | -11.3 %  | 34.2         | 1.15                   |
| ff_rc_high    | 7.01         | -12.3 %  | 28.1         | 1.18                   |
| ss_rc_low     | 7.76         | -3.0 %   | 34.8         | 1.26                   |
| tt, 4 samples | 7.35 to 7.71 |          |              |                        |

With mismatch (4 fixed-seed samples at tt) the rms scatter of the hold
intervals is 10.0 to 22.9 ps, against 16.7 to 38.8 ps for the old line. The
shortest tracking time is 8.2 tracking constants at ff_hot and 7.8 at
ss_cold (readout bench, 137 and 190 ps), so the reset level left at the hold edge stays under 0.05 %, and the
reconstruction takes each cell's opening instant and reset level in any case.
The line's armed idle current is 42 uA at tt.

What remains is the spread of the switch thresholds with process and
temperature, about +/-15 % between ss_cold and ff_hot, which no change of the
starver currents from IBIAS removes. The ±12 % goal needs a trip point that is
set by a bias rather than by a threshold, as section 3.2 describes.


### 3.4 On the drawn line

Switches much stronger than their starvers (L = 0.15, 3.4 um pfet and 1.5 um
nfet) narrow the spread: block runs that changed only the switch width showed
that a wider pfet switch shortens the line at ss_cold and lengthens it at
ff_hot. The reading that the trip point moves from one threshold above a rail
towards one threshold below the other, whose swing grows with AVDD, was not
checked by probing the tap's nodes. On the extracted line the window is 7.21, 8.53 and 7.51 ns at tt,
ss_cold and ff_hot, and 7.03 to 8.53 ns over the crossings; the ±12 % goal is
met everywhere but at ff_rc_high (7.025 ns). The block runs that isolate the
switch width and the drawn attempts are in the note "Delay line layout",
section 3.2.
