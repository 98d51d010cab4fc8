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

A third attempt used larger switches at L = 0.25 um and larger starvers, so that
the switch capacitance dominates the ramp nodes and AVDD no longer slows the
line. The strobe bench then gives 7.36 ns at tt, 9.17 ns at ss_cold and
6.68 ns at ff_hot (`signoff sim signoff/bucket_scope.toml strobe`, extracted
array), so the row is met at every corner with about 4 % of margin, and every
crossing lies between 7.01 and 7.76 ns. The 12 % design goal is still missed
at ss_cold and ff_hot. The figures and the earlier attempts are in the note
"Delay line dependence on supply, temperature and process", section 3.

On the extracted line the window was 10.59 ns at ss_cold after re-centring,
until the switches were made stronger than their starvers (L = 0.15, 3.4 and
1.5 um). The extracted line now gives 7.21, 8.53 and 7.51 ns at tt, ss_cold
and ff_hot (strobe runs of signoff/delay_line.toml); the runs are in the
note "Delay line layout", section 3.2.
