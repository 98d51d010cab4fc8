# Channel offsets after CDS

## 1. Design

CDS subtracts a second read of each follower with its hold capacitor
re-sampled to VREF, so the follower threshold spread cancels and the channels
of a quiet capture differ only by the re-sample's charge injection, the
follower's gate-charge term and VREF settling. The specification allows 5 mV
at the rail for the worst channel from the array mean.

## 2. Failure

The mismatch bench (8 fixed-seed samples at tt, schematic) gives 7.1 to
19.5 mV after CDS, against 31 to 63 mV before CDS, and a gain spread of 1.28 to
2.43 % against 1.5 %.

Part of the offset is systematic. In a quiet whole-macro run at tt without
mismatch, channels 0, 14 and 15 sit at +8.0, -8.6 and -9.0 mV at the rail while
the others lie between +0.5 and +1.1 mV. The same figures come from a run at a
relative tolerance of 1e-4 with Gear integration, so they are not numerical.
SBUS at those cells' hold instants is 1.0 mV above and 1.3 mV below its level
at the other cells' hold instants, and COL at their signal reads shows the same
pattern, so the difference is held on the capacitor at the capture and CDS
cannot remove it.

The hold nodes show where the spread arises. In mismatch sample 1 at tt
(quiet and +200 mV step runs of the mismatch bench, stopped at 700 ns, with
every hold node saved), the held level after the capture lies 16.6 to 23.1 mV
below SBUS and the gain from SBUS to the hold node runs from 0.969 to 0.987, a
1.8 % spread that is already on the capacitors before any readout. Cells with
a larger pedestal have a lower gain, so one term scales with the SBUS level.
At every hold edge k the same tap opens cell k+3, whose capacitor still holds
its reset level, and the charge it shares with SBUS reaches cell k while its
switch is turning off. The held fraction of that kick depends on the few
picoseconds between the two gate edges, so it varies from cell to cell with
the mismatch of the strobe gates. Two probe runs of the same sample confirm
the dependence. Opening each cell about 130 ps earlier left the spread at
1.7 to 1.9 %, and delaying every opening by a 25 fF load on its gate input
raised it to 3.1 %, alternating between odd and even cells.

## 3. Fix

Not fixed in the first cut. The disturbance of SBUS at the first and last hold
edges points at the lead-in and trailing strobes, whose switching pattern
differs from the middle of the line. The offset_after_cds and gain_spread rows
stand in signoff/pending with these figures.
