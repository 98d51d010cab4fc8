# Strobe testbench bias and loads

## 1. Design

The strobe testbench (`benches/strobe.sp`) measures the hold edges of the 16
strobes S0 to S15 and of the three dummy strobes. The window is 16 times the
mean interval between the hold edges, taken at AVDD/2 on the falling edge of
each strobe.

## 2. Failure

The previous testbench biased the delay line from two ideal 10 uA sources into
diode stand-ins and switched them off with two `sw` elements. Both switches
were controlled by v(0) - v(busy), which is never positive, so they never
closed. VBN and VBP floated until the sources came on at 40 ns. The strobes
were loaded by a W=3 switch and 10 fF in place of the sample cell, and the
control lines were 100 ps steps at the {vdd} level. At ss_cold the operating
point failed with every node at nan. The floating bias was not the cause of
that failure, which remains with the real bias and comes from the sense
pull-down of the delay line (see the note "Delay line sense pull-down at the ss corner").

## 3. Fix

The testbench now uses the circuit as the core connects it:

- the `bias` cell, fed with 10 uA into IBIAS from its own supply
- a `receiver` on AVDD for BUSY_A, ARM, FIRE, REFBUS, PARK and each RESAMPLE line, driven at the dvdd level with 150 ps edges
- the `sample_array` as the strobe load, with SBUS held on VREF through the refbus switch and PARK high

The run starts from the operating point with BUSY_A and ARM high. This is the
state that the sequencer sets up 200 ns after ARM rises. The bias needs about
150 ns after BUSY_A and the armed line another 100 ns, so the run is kept to
48 ns. A zero-volt source in the delay line supply measures the line's current
alone. The idle current is taken from a second operating point with ARM low,
because VBP_L still draws recovery current 15 ns after ARM falls.

The sequence of the run is given in the following table.

| Time (ns) | Event                                           |
|-----------|-------------------------------------------------|
| 0 to 1    | Armed current                                   |
| 1         | FIRE rises                                      |
| 18        | FIRE falls, quiet-line check starts             |
| 37        | ARM falls                                       |
| 39 to 42  | Even cells re-sampled                           |
| 44 to 47  | Odd cells re-sampled                            |

## 4. Results

The figures at tt and ff_hot were measured on the schematic netlists with
`signoff sim`. The ss_cold column was measured with the sense pull-down split
into two W=0.42 L=10 devices, as the delay line now has it (see the note "Delay
line sense pull-down at the ss corner").

| Figure                  | tt     | ss_cold | ff_hot | Unit |
|-------------------------|--------|---------|--------|------|
| window_ns               | 8.088  | 10.385  | 9.408  | ns   |
| interval_ps             | 505.4  | 649.1   | 588.0  | ps   |
| interval_dev_ps         | 2.01   | 2.53    | 8.04   | ps   |
| t_first_ns              | 2.236  | 2.915   | 2.419  | ns   |
| track_min_ns            | 1.356  | 1.725   | 1.628  | ns   |
| track_max_ns            | 1.424  | 1.809   | 1.688  | ns   |
| hold_fall_ps            | 32.1   | 39.6    | 32.5   | ps   |
| resample_open_min_v     | 1.800  | 1.620   | 1.980  | V    |
| resample_closed_max_mv  | 0.003  | 0.003   | 0.173  | mV   |
| disarmed_max_mv         | 1.23   | 0.87    | 1.67   | mV   |
| idd_armed_ua            | 41.8   | 39.7    | 50.2   | uA   |
| idd_idle_ua             | 0.034  | 0.0003  | 6.40   | uA   |

Note that hold_fall_ps is lower than with the stand-in load (42.4 ps at tt),
because the array carries no strobe wire capacitance.
