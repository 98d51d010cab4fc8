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

The offsets and the gain spread were attacked in four steps, each run with the
mismatch bench at tt on the extracted array (three fixed-seed samples unless
stated).

1. Cells reset to VREF. With the VREF follower copy in the bias block the
   cells start the capture at VREF, so the opening kicks no longer carry the
   0.2 V reset error. Channels 0 to 13 then lay within 2 mV of each other,
   but channels 14 and 15 fell 22 to 30 mV low (schematic array, two samples).
2. Dummies reset with the cells. The dummy cells had no reset path (finding
   F8). They are now closed together with the cells at the end of the cell
   reset, on RESAMPLE_0 and RESAMPLE_15 together. A first version that used
   the inverse of ARM released them 35 mV low, after the sink had started.
3. Hold intervals matched. The delay line's switches went to L = 0.25 um,
   which cut the rms scatter of the hold intervals under mismatch from 17 to
   39 ps to 10 to 23 ps (strobe bench, four samples).
4. Tolerance. The whole-macro runs moved from a relative tolerance of 1e-3 to
   1e-4, which removed errors of up to 3 mV at OUT on single clamp releases
   (see the note on whole-macro transient time).

After these steps the offset after CDS is 2.2 to 3.6 mV and the gain spread
1.04 to 1.93 % over the 8 samples of `signoff run`, against 5 mV and 1.5 %. Channel 0 holds about 1 % more gain
than the mean of the others in every sample, and the spread of channels 1 to
15 alone is 0.6 to 1.2 %. Before cell 0's hold edge no cell closes, because the
lead-in taps only open cells, while every later cell sees its neighbour close
one interval before its own hold edge, and that closing injects a charge that
scales with the signal. A leading dummy cell that closes on the last lead-in
tap would give cell 0 the same history; it is not built, and the gain_spread
row stays in signoff/pending with these figures.
