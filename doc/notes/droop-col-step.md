# Droop of the last cell and the park level of COL

## 1. Design

The droop row compares cell 15's hold node at the start of the readout and
just before its own mux turns on, with the cell unselected at both instants,
and refers the change to the rail through that range's gain. Between reads the
park follower holds COL, and every idle follower's channel couples its hold
node to COL by about 3 % of any COL step.

## 2. Failure

With the extracted array and the VREF follower in the bias block, the droop
bench (whole macro, ff_hot, run by `signoff run`) gave 5.20 mV on range 2
against 5 mV. Cell 15's hold node fell 0.87 mV in all. Of that, 0.46 mV came
in the first read, when COL stepped 15 mV from the park level (park follower
gate at VREF) to the level of the first re-sampled cell, whose hold node sits
at VREF less the 12 to 15 mV pedestal of the re-sample switch. The other
0.41 mV is a steady drift over 7 us, about 18 pA on 0.3 pF. The array's own
droop deck (signoff/sample_array.toml) showed only 2.9 mV, because its PWL
sequence moved COL less.

## 3. Fix

The park follower is 3.3 um wide in place of 3 um, which lowers its
source-gate voltage by about 12 mV at tt and 16 mV at ff_hot (DC runs of one
follower at 20 uA), so COL rests at a re-sampled cell's level and the first
read no longer steps it. The Magic script draws the park follower from its
own size variable, and DRC, LVS and the planted n-well fault were run again on
the new layout. The droop bench then gives 1.38 mV on range 1 and 2.44 mV on
range 2 at ff_hot (`signoff sim signoff/bucket_scope.toml droop --corner
ff_hot`, extracted array), and the array deck 0.14 mV. The 18 pA drift was not
leakage: once the whole-macro runs used a relative tolerance of 1e-4 (see the
note on whole-macro transient time), the same bench gave 0.26 mV on range 1
and 0.49 mV on range 2 (`signoff run`, extracted array), in line with the
3 pA of one cell at ff_hot in the readout bench (schematic).
