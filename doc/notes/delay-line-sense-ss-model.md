# Delay line sense pull-down at the ss corner

## 1. Design

The delay line enables its stages through the sense node SENSE. When the line
is armed, XMS2 connects the VBP mirror XMS1 to SENSE and EN rises. When ARM is
low, the weak pull-down XMS3 (nfet_01v8, W=0.42 L=20, gate at AVDD) discharges
SENSE, so EN falls and the stages are held at rest.

## 2. Failure

At the ss corner the kit's continuous nfet_01v8 model has no solution for
W=0.42 at lengths from 19.8 um up to the 20 um limit whenever the device is in
triode. XMS3 sits in triode as soon as SENSE falls, so every ss run with ARM
low fails:

- the operating point with ARM low fails after gmin and source stepping, with every node at nan
- a transient stops with "timestep too small" within 2 ns after ARM falls (at 38.58 ns in the strobe testbench, where ARM falls at 37 ns)

The same failure occurs at 27 C, so it is the process corner and not the
temperature. The binned library in `libs.tech/ngspice` solves the same device
(1.65 uA), and tt and ff are unaffected.

The drain current of a single device at ss_cold, with the gate at 1.62 V, is
given in the following table.

| W (um) | L (um) | Vds = 0.5 V | Vds = 1.62 V |
|--------|--------|-------------|--------------|
| 0.42   | 16     | 2.19 uA     |              |
| 0.42   | 19.5   | 1.80 uA     |              |
| 0.42   | 19.7   | 3.49 uA     |              |
| 0.42   | 19.8   | no solution |              |
| 0.42   | 20     | no solution | 2.16 uA      |
| 0.45   | 20     | 1.91 uA     |              |

The step at L=19.7 um shows that the model is already unreliable below the
length where it fails.

## 3. Fix

XMS3 in the delay line schematic is split into two W=0.42 L=10 devices in
series (XMS3 and XMS8), both with the gate at AVDD. The stack keeps the pull-down current
within 1.3% of the single device at every corner, as the following table shows
(saturation, Vds = VDD).

| Corner  | W=0.42 L=20 | 2 x W=0.42 L=10 |
|---------|-------------|-----------------|
| tt      | 2.87 uA     | 2.85 uA         |
| ss_cold | 2.16 uA     | 2.16 uA         |
| ff_hot  | 3.44 uA     | 3.40 uA         |

With the split device the operating point with ARM low converges at ss_cold
and the strobe testbench runs to the end. The strobe timing does not change,
because SENSE is high while the line is armed.
