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

Only tt and ff_hot_low are inside ± 12 %. The line has no passive whose value
matters (the 1 fF and 50 fF wire estimates are fixed), so the spread between
ff_rc_high and ss_rc_low is the transistors alone.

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

The fix is open. The following changes were each run on a ten-tap copy of the
line with the real bias block at the seven runs of the table above, and none
brings ss_cold within ± 12 %:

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
