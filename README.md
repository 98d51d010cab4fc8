# bucket-scope

bucket-scope is a single-shot supply-transient capture macro for a SKY130 CMOS
image sensor. It probes the 1.8 V column-logic rail, freezes 16 samples of one
droop in an 8 ns window, and reads them to the column ADC through a correlated
double sampling (CDS) stage that removes the readout followers' threshold
spread. It runs from its own 1.62 to 1.98 V analog supply from -20 to 85 C, with
input ranges of ±250 mV and ±500 mV around the rail.

## 1. Design

A two-range capacitive attenuator couples the rail onto N1, the gate of an NMOS
source follower that drives the sampling bus SBUS. VREF is the source of a
copy of the follower, and before each capture N1 is precharged to the gate
level of a second copy, so that the follower puts SBUS back on VREF. A 16-tap
current-starved delay line, with three lead-in and three trailing taps, opens
each cell for three strobe intervals and closes the 16 cells 500 ps apart. Each
cell holds the bus on a 0.3 pF MIM capacitor and is read by its own PMOS
follower onto the column bus COL. Each cell is read twice through the CDS
stage, once for its signal with the stage clamped and once after its hold
capacitor is re-sampled to VREF with the clamp released. The difference,
(C1/C2)(V_hold - VREF), is driven around VCM into the ADC's 2 pF.

```
VPROBE ─ Ctop ─┬─ N1 ─[NMOS follower]─ SBUS ─┬─ cell 0 … cell 15 ─ 3 trailing dummies
               ├─ Cbot ─ AVSS                 │   switch, C_hold, PMOS follower, mux
               └─ Cr2 ─[range switch]─ AVSS   └─ refbus switch ─ VREF
COL ─ C1 ─┬─[two-stage Miller OTA]─┬─ OUT ─ ADC (2 pF)
          └──── C2, clamp ─────────┘
IBIAS ─ bias: mirrors, follower copies (VREF, precharge level), VCM
FIRE ─ delay line: lead-in taps, taps 0 … 15, trailing taps ─ strobes S0 … S15, SD0 … SD2
CLK, RST_N, START, RANGE ─ sequencer (sky130_fd_sc_hd) ─ SAMPLE, BUSY and the core lines
```

A START runs 87 cycles of the 10 MHz clock. Cycle 0 resets the cells to VREF,
cycle 1 precharges N1, cycle 2 releases it, cycle 3 fires the delay line, and
cycles 6 to 85 read the 16 cells in five cycles each. SAMPLE is high for 200 ns
in each read and its falling edge is the ADC sampling instant.

The sources are laid out as follows.

| Folder      | Contents |
|-------------|----------|
| xschem/     | leaf cells: attenuator, input_buffer, bias, delay_line, sample_cell, ota, cds_stage, receiver |
| spice/      | sample_array and the analog core top, bucket_scope_core |
| rtl/        | the sequencer in SystemVerilog |
| benches/    | ngspice decks, the whole-macro fixture and the command benches |
| bucket_scope/ | Python measurement and reconstruction used by the command benches |
| signoff/    | sign-off configuration, the locked limits and the pending list |
| tests/      | tests of the measurement and reconstruction code |
| doc/        | design review record and design notes |

## 2. Results

Every figure below was made by `signoff run signoff/bucket_scope.toml` with
the bench named, at the corner named. The sampler array is simulated as
extracted from its Magic layout (capacitance only), and every other block from
its schematic. ss_cold is ss at 1.62 V and -20 C, ff_hot is ff at 1.98 V and
85 C. The mismatch figures are the worst of 8 fixed-seed samples at tt, with
the least in parentheses.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|-----|-------|----|---------|--------|-------|--------|
| capture error, range 1 | ≤ 10 mV rms | 3.41 | 3.59 | 3.00 | capture | met |
| capture error, range 2 (stretch) | ≤ 7.5 mV rms | 7.63 | 8.31 | 6.79 | capture_r2 | missed at tt and ss_cold |
| offset after CDS | ≤ 5 mV | 3.62 (2.23) | | | mismatch | met |
| offset after CDS (stretch) | ≤ 2 mV | 3.62 (2.23) | | | mismatch | missed |
| gain spread | ≤ 1.5 % | 1.93 (1.04) | | | mismatch | missed |
| strobe window | 6.4 to 9.6 ns | 7.36 | 9.17 | 6.68 | strobe | met |
| droop of the last cell, worse range | ≤ 5 mV | | | 0.49 | droop | met |
| average supply current | ≤ 1 mA | 0.766 | | | capture | met |
| peak supply current (reported) | | 9.76 mA | | | capture | |
| OTA phase margin | ≥ 60 deg | 79.3 | 87.7 | 68.3 | ota | met |
| model against transistors | ≤ 3 mV rms | | | | | model not built |
| sequencer bench, reset, slack, routing | | | | | | not built |

Open rows and parts are listed in signoff/pending with their reasons, and
the design review record keeps the review findings with the runs that cover them.
Over 24 fixed-seed mismatch samples at tt (`make mc MC_SAMPLES=24`, recorded
in the mismatch record), the offset after CDS is 2.2 to 4.6 mV, mean 3.0 mV,
and the gain spread 0.84 to 2.22 %, mean 1.58 %, with 15 samples above 1.5 %;
the offset before CDS is 33 to 63 mV.
The block benches at the crossings of process, supply, temperature and the
passives are recorded in the crossing record that `make crossings` writes (schematic).

`make typ` prints the 16 reconstructed samples of the range 1 ring (first peak
200 mV, 100 MHz, 10 ns decay) against the stimulus.

### 2.1 Sampler array layout

The sampler array is drawn by one Magic script, layout/sample_array.tcl, from
the PDK's device generators. Its 16 cells, a leading and three trailing dummy
columns, the refbus switch, the park follower and the COL source sit in one
row at a 15 um pitch, 11,373 um2 in all. Each hold node couples to its own
strobe only (0.077 fF in the extraction), and every follower has its own
n-well on COL. The array has its own configuration, signoff/sample_array.toml,
whose run passes DRC, LVS, extraction, the planted n-well fault and the
droop row with the schematic front end driving SBUS
(`signoff run signoff/sample_array.toml`: SIGNOFF PASS).

![Sampler array layout](doc/sample_array.png)

## 3. Getting started

Two commands set up and run everything on a fresh machine with the tools of
section 4. The first runs the whole macro at typical and prints its samples,
and the second runs the tests.

```
make setup typ
make setup test
```

The Makefile has the following targets.

| Target    | Action |
|-----------|--------|
| setup     | installs the Python packages of requirements.txt |
| netlist   | netlists every schematic into build/netlist |
| array     | draws the sampler array with Magic into build/gds/sample_array.gds |
| typ       | capture bench at tt, then the reconstructed samples against the ring |
| corners   | capture, capture_r2, strobe, ota, frontend and readout benches at tt, ss_cold and ff_hot |
| mc        | mismatch bench at tt over MC_SAMPLES fixed-seed samples (default 64), recorded in doc/mismatch.md |
| crossings | strobe, ota, frontend and readout benches at the crossings, recorded in doc/crossings.md |
| array-lvs | DRC and LVS of the drawn array (`signoff run signoff/sample_array.toml --only drc,lvs`) |
| array-pex | capture bench at tt with the extracted array in the macro |
| array-png | the layout picture doc/sample_array.png |
| test      | the tests of the measurement and reconstruction code |

CI runs `.ci/run`, which netlists every schematic, draws the array, runs
`make setup test`, runs `signoff run` whole on signoff/bucket_scope.toml and
on signoff/sample_array.toml, and prints signoff/pending.

## 4. Tools

The project needs the sign-off command `signoff`, which judges every row
against the locked limits. Only a run whose last line is SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failure listed in
signoff/pending, and the macro is not signed off. The current verdict is
SIGNOFF OPEN for signoff/bucket_scope.toml and SIGNOFF PASS for the drawn
array's own configuration, signoff/sample_array.toml.

It also needs ngspice 45 with XSPICE and the Icarus Verilog co-simulation
(d_cosim, ivlng), xschem, Icarus Verilog, Magic, netgen and KLayout, the
SKY130 PDK under $PDK_ROOT, and Python 3 with NumPy and pytest.

## 5. Simulation time

One whole-macro transient of 8.7 us at tt, with the extracted array, took
82.5 s of user CPU time on one thread at the default relative tolerance of
1e-3 (`/usr/bin/time` of the quiet run of the capture bench, machine
otherwise idle). A tolerance of 1e-4 took 33 % longer in a 3.4 us run of the
same deck, so about 110 s is expected for the whole run. The same 8.7 us run at
1e-4 took 278 s of user time while eight other runs shared the 8 cores, which
is the load that a sign-off run puts on the machine. The tighter tolerance
removes errors of a few millivolts at OUT. The whole of `.ci/run` took 18 minutes 3 seconds on 8 cores, 127 CPU-minutes
in all (user time), most of it in the 16 whole-macro runs of the mismatch
bench, which on a 2-core machine is about 65 minutes.
