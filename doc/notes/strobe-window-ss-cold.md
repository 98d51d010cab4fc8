# Strobe window at ss_cold

## 1. Design

The strobe window must lie between 6.4 and 9.6 ns (8 ns within 20%) at every
corner. It is set by the delay of the current-starved stages of the delay line,
whose currents are mirrored from the 10 uA IBIAS through VBN and VBP and the
line's own mirrors VBN_L and VBP_L.

## 2. Failure

With the real bias, receivers and sampler array, the window is 10.39 ns at
ss_cold, which is 0.79 ns above the limit. At ff_hot it is 9.41 ns, which
leaves 0.19 ns of margin. The tt corner is the fastest, so the window grows
towards both extremes.

The window and the stage currents are given in the following table. The
currents were measured on replicas of the stage current sources (W=4.5 L=1
pfet, W=1.15 L=1 nfet) biased from VBP_L and VBN_L with the drain at VDD/2.

| Corner  | window_ns | interval_ps | VBP_L (V) | VBN_L (V) | pfet source | nfet sink |
|---------|-----------|-------------|-----------|-----------|-------------|-----------|
| tt      | 8.09      | 505         | 0.526     | 0.862     | 12.3 uA     | 10.2 uA   |
| ss_cold | 10.39     | 649         | 0.280     | 0.883     | 12.1 uA     | 8.9 uA    |
| ff_hot  | 9.41      | 588         | 0.790     | 0.840     | 12.4 uA     | 11.3 uA   |

The stage currents move by at most 12%, while the interval moves by 28% at
ss_cold and by 16% at ff_hot. Most of the spread therefore comes from the stages
themselves and not from the bias. Raising IBIAS to 11 uA only brings the ss_cold
window to 9.72 ns.

## 3. Fix

Not yet fixed after two attempts, and the delay line schematic is unchanged.
The stage currents are not the cause. The interval is set by the pfet
switch's source-gate voltage at about 10 uA, which is 0.16 V higher at ss_cold
than at tt, and by charge sharing on the starver nodes, so a bias current that
only tracks AVDD makes ss_cold worse.

With the sampler array as extracted, the strobe bench now gives 8.13 ns at tt,
10.45 ns at ss_cold and 9.45 ns at ff_hot (`signoff sim
signoff/bucket_scope.toml strobe`, delay line from its schematic). The row
still fails at ss_cold by 0.85 ns, and ff_hot keeps 0.15 ns of margin. Of the
three corners only tt lies within 8 ns ± 12 %, while the four crossings
recorded in the first attempt (schematic array) lie within it, ss_rc_low by
0.06 ns.

The second attempt tried, in a copy of the line, a tap made of a ramp node
charged from a pfet starver and detected by an nfet biased near its zero-
temperature-coefficient current density, whose gate-source voltage stays within
about 3 % over every corner and crossing. The detector held its delay within
169 to 200 ps, but no arrangement of starver and switch gave a ramp that was
independent of AVDD and still had headroom at 1.62 V. In a reduced testbench
(bias block, receivers and 12 fF strobe loads, schematic) the best candidate's
interval spread from -22 % at ff_hot to +49 % at ss_cold about tt, which is
worse than the present line. The figures, the causes and what a working line
still needs are in the note "Delay line dependence on supply, temperature and
process", section 3. The row stays in signoff/pending.
