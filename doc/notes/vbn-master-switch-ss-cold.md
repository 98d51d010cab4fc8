# VBN master switch at ss_cold

## 1. Design

The VBN master is a 2/1 NMOS diode fed by the 10 uA of IBIAS. While BUSY_A is
high, M2 joins its drain to its gate, and it carries no DC.

## 2. Failure

With the faster bias (VBP master at eight units, 100 uA VREF sink) VBN carries
about 45 um2 of gate. At ss_cold M2 (0.42/0.15) sees only 0.8 V of gate drive
with VBN at 0.82 V, and its resistance with that gate load set a time constant
of tens of nanoseconds. In the frontend bench at ss_cold (schematic) VBN crept
from 0.81 to 0.82 V between 150 and 220 ns, VREF was still 11 mV low at the end
of cycle 0, and the reset cells were left 12.07 mV below the settled VREF.

## 3. Fix

M2 is 2/0.15. The same run gives a cell reset offset of -0.0004 mV, and VREF is
within 0.1 mV of its final value 70 ns after BUSY_A.
