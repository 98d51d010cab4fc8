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

After these steps the offset after CDS was 2.2 to 3.6 mV and the gain spread
1.04 to 1.93 % over the 8 samples of `signoff run` at tt, against 5 mV and
1.5 %, and 43 of 64 samples of `make mc` exceeded 1.5 %. Channel 0 held about
1 % more gain than the mean of the others, and channels 1 to 15 alone spanned
0.86 to 1.58 % (mismatch channel record of that run). A leading dummy cell
that closes on the last lead-in tap could therefore not have closed the row.

## 4. Opening before the event

The remaining spread came from the openings, not the closings. A cell that
opens while SBUS carries the signal draws a charge proportional to
SBUS - VREF, and the residual of that kick at the next hold edge, 500 ps later,
moved the held gain by about 0.02 % per picosecond of hold interval. With the
10 to 23 ps rms interval scatter under mismatch that gives about 0.29 % rms per
channel, which matches the measured spread of channels 1 to 15.

Every cell and dummy now opens with the sequencer line OPEN, half a cycle into
the release and 50 ns before FIRE, and closes at its own tap. The strobe gates
are S_k = (OPEN and not tap k and ARM) or RESAMPLE_k, and OPEN falls half a
cycle into the capture, after the last trailing tap. Inside the window the
only charges put on SBUS are the closings' own. The bus then carries all 19
hold capacitors at cell 0's hold edge, which the stronger follower of the note
on the follower's strength serves.

The first whole `signoff run` with this scheme (5/0.15 cell switch, one-unit
sink diode, extracted array) gave the figures of the following table, 8
fixed-seed samples at each corner.

| corner  | gain spread | offset after CDS | offset before CDS |
|---------|----------------|------------------|-------------------|
| tt      | 0.15 to 0.48 % | 0.81 to 1.27 mV  | 38 to 52 mV       |
| ss_cold | 0.26 to 0.46 % | 0.71 to 1.15 mV  | 39 to 53 mV       |
| ff_hot  | 0.41 to 0.65 % | 0.81 to 1.81 mV  | 38 to 52 mV       |

Without mismatch, channel 0's gain lay within 0.04 % of the mean of the others
at tt and within 0.17 % at ss_cold on range 1, and within 0.25 % at ff_hot on
range 2 (capture benches, gain_00_dev_pct), so the 1 % excess of the first
design went with the openings. The offsets of the 16 channels in the same runs
lay within 0.3 to 1.6 mV of their mean, so the change of bus load from 19
capacitors at cell 0's hold edge to 4 at cell 15's leaves no gradient near the
5 mV row. The final figures, with the wider cell switch, are in the records of
the release run.

## 5. End channels with the delay line extracted

Since the delay line is simulated from its layout, with its switches resized
for it (the other leaves were redrawn with their netlists unchanged apart from
net names), channels 0 and 15 lie lower against the others than before. Without mismatch, the
quiet OUT levels of the capture benches (channel record of the sign-off run,
range 1) put them at the following distances from the mean of the 16 channels.

| Corner  | Delay line schematic: channels 0, 15 | Delay line extracted: channels 0, 15 | Channels 1 to 14, extracted |
|---------|--------------------------------------|--------------------------------------|-----------------------------|
| tt      | -1.00, -1.01 mV                      | -2.33, -1.34 mV                      | +0.05 to +0.52 mV           |
| ss_cold | -0.64, -0.48 mV                      | -1.30, -0.87 mV                      | -0.02 to +0.31 mV           |
| ff_hot  | -2.11, -2.07 mV                      | -3.96, -3.11 mV                      | +0.17 to +0.85 mV           |

The schematic column is the channel record of the release run (commit
839479f), the extracted one that of the run of commit 6a5881a. Over the 64
fixed-seed samples of `make mc` at tt with the line extracted, channel 0 sits
2.25 mV and channel 15 1.65 mV below the array mean on average (standard
deviations 0.49 and 0.52 mV), and channels 1 to 14 0.14 to 0.39 mV above it
(0.38 to 0.58 mV standard deviation). The worst channel is channel 0 in 50
samples, channel 15 in 13 and channel 12 in one, and the worst offset after
CDS is 1.52 to 3.21 mV over the 64 samples, within the
5 mV row, with 53 samples above the 2 mV stretch goal (6 of 64 with the
schematic line).

The offset arises after the column, not on the hold capacitors. In the
quiet run of the capture bench (CI run of commit 0da5e61, no mismatch), COL at the
end of each signal read lies within 0.04 mV of its mean at tt and 0.08 mV at
ff_hot for all 16 channels, and at the end of each re-sample read within
0.02 mV except channel 0 (0.23 and 0.25 mV low), while OUT at the SAMPLE falls
puts channels 0 and 15 at -2.33 and -1.34 mV (tt) and -3.96 and -3.11 mV
(ff_hot). Channel 0 is the first channel read and channel 15 the last.

The strobes' edges are not what differs either. In the quiet run of the capture bench
of the CI run of commit e5fee18, every S_k falls from 80 to 20 % of AVDD in
29.4 to 29.7 ps at tt, 28.1 to 28.2 ps at ff_hot and 36.8 to 37.1 ps at
ss_cold, the end channels included. In the readout, with ARM low, the dummies'
gates SD[0] to SD[2] rise only with RESAMPLE_0 and RESAMPLE_15 together (two
series pfets in the extracted line), as at the cell reset, so the dummies are
not re-sampled in the reads of channels 0 and 15. What sets the first and last reads apart was not isolated
by a block run, and no fix is built.
