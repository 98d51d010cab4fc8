# CI wall time

CI's limit is 120 minutes, its machine may have 2 cores, and user time grows
with the load, so the budget is wall time: 30 minutes on 8 cores and 60
minutes pinned to 2 cores.

Two clean clones of commit 40e1ee3, each with an empty HOME and a copy of
shared/ beside it, ran `.ci/run` at the same time on this 8-core machine, one
pinned to cores 2 to 7 (`taskset -c 2-7 bash .ci/run`) and one to cores 0 and
1 (`taskset -c 0,1 bash .ci/run`). The first took 20 minutes 7 seconds of wall
time and 103 CPU-minutes of user time, with exit status 0 and SIGNOFF PASS for
signoff/bucket_scope.toml and signoff/sample_array.toml. Six cores are fewer
than the eight of the budget, so 20 minutes bounds the 8-core figure from
above.

The run pinned to 2 cores took 49 minutes 23 seconds of wall time and 96
CPU-minutes of user time, with exit status 0 and SIGNOFF PASS for both
configurations, inside the 60-minute limit.

The work that CI does twice was removed before these runs: `make seq` ran the
OpenROAD flow that `signoff run` runs again as bench seq_flow, and CI no longer
runs it.

## With the delay line extracted

The capture, mismatch, droop and strobe benches now simulate the delay line as
extracted, with its 2356 wiring capacitors. A clean clone of commit 6a5881a,
with an empty HOME and a copy of shared/ beside it, ran `.ci/run` pinned to
cores 2 to 7 (`taskset -c 2-7`) in 32 minutes 3 seconds of wall time, with
exit status 0 and SIGNOFF PASS for bucket_scope, delay_line and sample_array.
A second clean clone of the same commit ran at the same time pinned to cores
0 and 1 (`taskset -c 0,1`). It took 79 minutes 41 seconds, with exit status 0
and SIGNOFF PASS for all three configurations. That is inside CI's 120-minute
limit but 20 minutes over the 60-minute budget, and the miss is listed in
signoff/pending. The 6-core run is over the 8-core budget of 30 minutes by
2 minutes, with two cores fewer than that budget assumes. A clean clone of
commit aa13864, which differs from 6a5881a only in its documents and records,
ran `.ci/run` alone on all 8 cores (`taskset -c 0-7`) in 26 minutes
43 seconds, with exit status 0 and SIGNOFF PASS for all three
configurations, inside the 30-minute budget.

The extra time is that of the extracted delay line in every whole-macro
transient. The quiet run of the mismatch bench (tt, sample 1, 8.7 us) took the
following wall times, each run by ngspice on one core of its own, three at once
while the 2-core CI run used cores 0 and 1.

| Delay line netlist                                        | Capacitors | Run time |
|-----------------------------------------------------------|------------|----------|
| Magic's extraction                                         | 2356       | 111 s    |
| the same without any wiring capacitor                      | 0          | 91 s     |
| every capacitor lumped to AVSS, one a net                  | 285        | 89 s     |

Lumping the coupling capacitors to AVSS would save a fifth of each
whole-macro run, but it shortens the strobe window by 3.8 %, 3.2 % and 4.8 %
at tt, ss_cold and ff_hot (strobe deck of signoff/delay_line.toml on the
lumped netlist: 6.94, 8.26 and 7.14 ns against 7.21, 8.53 and 7.51 ns), because
the coupling between each stage's input and output counts twice when they
switch in opposite directions. The macro therefore simulates Magic's netlist as
it is.

Of the 68 whole-macro transients of the spec check (3 for each capture bench
at each corner, 2 for the droop bench), 48 belong to the mismatch bench (8 samples at each of the 3 corners the gain spread row names,
each with a quiet and a stepped run), so the run's length is mostly set by
that row.

## Both budgets on one tree, each run alone

A clean clone of commit 0da5e61 (mktemp -d, a copy of shared/ beside it, an
empty HOME) ran `.ci/run` alone on all 8 cores (`taskset -c 0-7`) in
20 minutes 51 seconds of wall time and 145 CPU-minutes of user time, with exit
status 0 and SIGNOFF PASS for bucket_scope, delay_line and sample_array. A
second clean clone of the same commit then ran alone pinned to cores 0 and 1
(`taskset -c 0,1`), the other six idle, in 85 minutes 22 seconds and
166 CPU-minutes, also with exit status 0 and SIGNOFF PASS for all three. The
spec check of bucket_scope took 4968 s of it. The 8-core run is inside its
30-minute budget; the 2-core run is 25 minutes over its 60.

The machine's speed is not steady. Commit 0e71732, which changes only the
pending list against 0da5e61, ran `.ci/run` alone on all 8 cores from a clean
clone in 33 minutes 9 seconds and 238 CPU-minutes, with exit status 0 and
SIGNOFF PASS for all three configurations, over the 30-minute budget. The
benches' quiet deck of the next section, run alone on the idle machine, took
126 s before the runs of this section and 177 s after them, with the same
50,914 iterations: the machine ran the same deck about 40 % slower after
these runs than before them. When in between it slowed was not measured, so
the 33 minutes are not put down to the tree.

Commit 29a3a80 adds the strobe_bias bench, three 16 ns transients of the
delay line and array at each corner (about 65 CPU-seconds a corner in
`signoff sim`). A clean clone of it ran `.ci/run` alone on all 8 cores in
27 minutes 21 seconds (1641 s), with exit status 0 and SIGNOFF PASS for all
three configurations; the spec check of bucket_scope took 1543 s of it. A
clean clone of commit 13d47f5, which changes only records, documents and the
record code against 29a3a80, then ran alone pinned to cores 0 and 1 in
88 minutes 24 seconds (5304 s), the spec check of bucket_scope taking 5191 s,
also with exit status 0 and SIGNOFF PASS for all three.

## Attempts at a cheaper whole-macro run

Every attempt below changes one line of one deck: the quiet run of the
mismatch bench at tt, sample 1, as the CI run of commit e5fee18 wrote it
(`quiet.sp` with its `header.spice`, `cells.spice` and `sequencer.vvp`, the
extracted array and delay line inside). Each variant ran in ngspice 45 on one
thread, with `rusage all` after the transient; OUT at the 16 SAMPLE falls, the
hold instants and the other levels were read from its waves by
`bucket_scope.macro.measure`, as the bench reads them. Iterations and time
points do not depend on the load; the wall times were taken with up to four
runs at once on this 8-core machine, the first alone and the reference beside the eight runs of `make mc`.

The reference is the same deck with a relative tolerance of 1e-5 and a 1 ns
maximum step: 27,974 accepted time points, 97,305 iterations, 5 minutes 4 s.
The benches' deck (relative tolerance 1e-4, 5 ns maximum step) took 126 s
alone, with 13,251 accepted and 2,906 rejected time points and 50,914
iterations; device evaluation took 78.0 s, factorisation 17.6 s, solution
4.5 s and the truncation-error test 6.4 s. Its OUT levels lie within 0.25 mV
of the reference and its hold instants within 2 ps.

| Attempt (one change to the benches' deck)                            | Iterations | Wall time | OUT against the reference | Hold instants |
|----------------------------------------------------------------------|-----------:|----------:|--------------------------:|--------------:|
| none (the benches' deck)                                             | 50,914     | 126 s     | 0.25 mV                   | 2 ps          |
| `set xtrtol=7`: the default truncation tolerance                     | 31,697     | 72 s      | 3.45 mV                   | 22 ps         |
| `set xtrtol=3`                                                       | 38,838     | 107 s     | 1.10 mV                   | 9 ps          |
| `set xtrtol=2`                                                       | 42,597     | 114 s     | 0.32 mV                   | 5 ps          |
| Gear integration                                                     | 59,049     | 147 s     | not read                  | not read      |
| 10 ns maximum step                                                   | 50,363     | 130 s     | not read (one Icarus time reversal) | not read |
| clock, reset, START and range from a digital d_source, no adc_bridge | 43,466     | 89 s      | void: 29 Icarus time reversals | void     |
| the same with `irreversible=1` on the sequencer's d_cosim            | 43,466     | 98 s      | void: 29 Icarus time reversals | void     |
| input bridge and d_cosim delays 1 ps instead of 1 ns each            | 48,935     | 122 s     | 0.26 mV                   | moves 2 ns with the clock-to-output delay |
| ADC switch inverter delay 1 ps instead of 20 ps                      | 49,587     | 142 s     | 1.40 mV                   | 2 ps          |

ngspice lowers the truncation tolerance from 7 to 1 in every deck that holds
an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log),
and `xtrtol` overrides that. Raising it is the one change that saves much, and
it moves the channel offsets by up to 3.45 mV, as much as the 5 mV offset row
allows; at 2 it saves 10 % of the run for an error a third larger than the
benches' deck. A clock from a digital source saves 15 % of the iterations and
30 % of the device evaluation time, but the Icarus bridge then reports a time
reversal at 29 clock edges ("Error: time reversal (2.00099e-07->1.970649368e-07)
in Icarus Shim VPI!" is the first): ngspice called it at a clock edge and then
again at an earlier time. The benches' deck, whose clock reaches the bridge
through an adc_bridge from 0.2 ns ramps, reported none. The bridge delays save
4 % and move every sequencer output by 2 ns. Removing the inverter's 20 ps
skew changes the ADC switch, not the numerics, and OUT moves by 1.4 mV. None of
these is used.

The tracking block run of the capture bench (two copies of the front end,
delay line and array for 30 ns with a 5 ps maximum step, 117 s at tt in the CI
run) took 70 s with a 10 ps and 38 s with a 20 ps maximum step, but the cells'
tracking time constants moved by up to 17 and 27 ps (77 to 147 ps at 5 ps), so
it keeps its step.

The delay line's 560 extracted transistors are about two thirds of the
macro's (count in the run's netlists); how the run time splits between the
blocks was not measured. The 48 mismatch runs are set by the locked eight samples at each
of three corners, and each needs its quiet and its stepped capture. With
these attempts recorded the 2-core budget stays missed, and ci_wall_time stays
in signoff/pending.
