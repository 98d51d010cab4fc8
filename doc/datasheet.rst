=======================
bucket-scope datasheet
=======================

1. Design
=========

bucket-scope is a single-shot capture macro for the 1.8 V column-logic rail of
a SKY130 CMOS image sensor. It freezes 16 samples of one supply event in an
8 ns window and reads them out through a correlated double sampling (CDS)
stage to the chip's column ADC. The macro runs from its own quiet analog supply
of 1.62 to 1.98 V, from -20 to 85 C, with input ranges of ±250 mV (range 1) and
±500 mV (range 2) around the rail.

A two-range attenuator of MIM capacitors couples the probed rail onto N1, the
gate of an NMOS source follower that drives the sampling bus SBUS. Before each
capture N1 is precharged from a replica of the follower, so that SBUS rests on
VREF at every corner. Every cell tracks SBUS from the release cycle on, before
the event, and a current-starved delay line closes the 16 cells 500 ps apart,
so each 0.3 pF MIM hold capacitor keeps the rail as it was at its own hold
edge. No switch opens inside the capture window. The readout is slow
and synchronous. Each cell drives the column bus COL through its own PMOS
follower and is read twice by the CDS stage, once for its signal and once after
its hold capacitor has been re-sampled to VREF. The difference,
(C1/C2)(V_hold - VREF) around VCM, no longer holds the follower's threshold.
The sequencer is written in SystemVerilog and mapped onto sky130_fd_sc_hd.

The block diagram is shown below.

::

   VPROBE ─ Ctop ─┬─ N1 ─[NMOS follower]─ SBUS ─┬─ cell 0 … cell 15 ─ 3 trailing dummies
                  ├─ Cbot ─ AVSS                 │   switch, C_hold, PMOS follower, mux
                  └─ Cr2 ─[range switch]─ AVSS   └─ refbus switch ─ VREF
   COL ─ C1 ─┬─[two-stage Miller OTA]─┬─ OUT ─ ADC (2 pF)
             └──── C2, clamp ─────────┘
   IBIAS ─ bias: mirrors, follower copies (VREF, precharge level), VCM
   FIRE ─ delay line: lead-in taps, taps 0 … 15, trailing taps ─ strobes S0 … S15, SD0 … SD2
   CLK, RST_N, START, RANGE ─ sequencer (sky130_fd_sc_hd) ─ SAMPLE, BUSY and the core lines

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - attenuator
     - Ctop 0.4 pF, Cbot 0.27 pF and Cr2 1.0 pF of cap_mim_m3_1, with an NMOS
       range switch. With N1's own 0.34 pF the ratio is 0.40 on range 1 and
       0.20 on range 2.
   * - input_buffer
     - Low-threshold NMOS follower of 640 µm with a 7 mA sink gated by
       SINK_EN, the discharge device and the precharge switch.
   * - bias
     - IBIAS mirror, the VREF follower copy, the precharge leg, VCM, and the
       OTA's own mirror master VBO, which shares no node with a leg that sets
       VREF.
   * - delay_line
     - Lead-in, active and trailing taps of current-starved inverters, the
       strobe gates and the switch drivers.
   * - sample_array
     - 16 cells and 3 trailing dummies, the refbus switch, the COL source and
       the park follower. Each cell holds an NMOS switch, a 0.3 pF hold
       capacitor, a PMOS follower in its own n-well and an NMOS mux switch in
       the follower's drain.
   * - cds_stage, ota
     - C1 0.6 pF and C2 0.2 pF with a transmission-gate clamp, around a
       two-stage Miller OTA. The gain is 3.
   * - sequencer
     - Synchronous state machine on sky130_fd_sc_hd, clocked at 10 MHz.

2. Ports
========

The macro ports are listed in the following table. Digital ports are on DVDD
and are buffered again on AVDD inside the analog core.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Domain
     - Function
   * - AVDD, AVSS
     - supply
     -
     - Quiet analog supply, 1.62 to 1.98 V.
   * - DVDD, DVSS
     - supply
     -
     - Sequencer supply, 1.62 to 1.98 V.
   * - VPROBE
     - input
     - rail
     - Probed column-logic rail around its nominal level, ±250 mV on range 1
       and ±500 mV on range 2.
   * - IBIAS
     - input
     - AVDD
     - Bias current sunk into the macro, 10 µA within ±2 %. The hold
       instants scale with IBIAS.
   * - OUT
     - output
     - AVDD
     - CDS output, VCM ±0.25 V for full scale plus ±0.075 V of quiet offset,
       into a 2 pF ADC sampling load.
   * - CLK
     - input
     - DVDD
     - 10 MHz clock.
   * - RST_N
     - input
     - DVDD
     - Asynchronous reset. Every switch is opened, every bias is turned off and
       the clamp is closed.
   * - START
     - input
     - DVDD
     - Starts one capture and readout.
   * - RANGE
     - input
     - DVDD
     - 0 for ±250 mV, 1 for ±500 mV. It is latched at START.
   * - SAMPLE
     - output
     - DVDD
     - High for 200 ns in each read. The ADC tracks OUT while SAMPLE is high
       and samples it at the falling edge.
   * - BUSY
     - output
     - DVDD
     - High from START to the end of the readout.

3. Operation
============

3.1 Sequence
------------

One START runs the sequence of the following table on the 10 MHz clock, 87
cycles or 8.7 µs in all. RANGE is latched at START, and a START while BUSY is
high is ignored.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Cycles
     - Step
     - Action
   * - 0
     - reset cells
     - The bias, COL source and OTA are turned on and BUSY rises. N1 is
       discharged, the follower sink is off, and refbus and every cell switch
       are on, so every hold capacitor starts at VREF.
   * - 1
     - precharge
     - The cell switches and refbus open, ARM is asserted and the discharge
       ends. The precharge pulse joins N1 to the replica's diode node, and
       SINK_EN rises on the falling clock edge.
   * - 2
     - release
     - The precharge ends. N1 floats and the follower drives SBUS at its quiet
       level plus the coupled rail change. OPEN rises on the falling clock
       edge, and every cell and dummy tracks SBUS.
   * - 3
     - capture
     - FIRE rises on the clock edge, and the 16 hold edges follow within 12 ns.
       OPEN and SINK_EN fall on the falling clock edge, after the last
       trailing tap and before FIRE falls.
   * - 4
     - disarm
     - FIRE falls and the taps return low. N1 is discharged, so the follower
       is off before refbus joins SBUS to VREF.
   * - 5
     - park
     - ARM falls, N1 stays discharged and refbus is on for the rest of the
       readout.
   * - 6 to 85
     - read cell k
     - Five cycles a cell: select with the clamp on, clamp off, re-sample to
       VREF (RESAMPLE_k), settle, hold for the ADC.
   * - 86
     - done
     - BUSY falls, every switch opens and the clamp closes.

3.2 Capture timing
------------------

Every cell and dummy opens with OPEN, 50 ns before FIRE, and closes at its
own tap. The switch drive is S_k = (OPEN and not tap k and ARM) or RESAMPLE_k.
Inside the window the only charges put on SBUS are the closings' own, which
settle within one interval, so a cell's held gain does not depend on the
spacing of its neighbours' edges. SBUS carries all 19 hold capacitors at cell
0's hold edge and 4 at cell 15's, so each cell has its own tracking time
constant, which the capture benches measure and the channel equation holds.
The three lead-in taps keep the first intervals equal to the rest, and the
three trailing dummies close on the trailing taps, so the last active cells do
not close onto an empty bus. The window is the span of the 16 active hold
edges, 8 ns ±20 % at every corner.

Every interval is set by the starving current drawn from IBIAS, while
reconstruction and the model take the hold instants of 10 µA. The
strobe_bias bench runs the extracted delay line and array at 10 µA and at both
ends of the ±2 % range of section 2. Its rows hold the window, and the range 1
test ring at the shifted instants against the ring at those of 10 µA, to the
limits of the strobe window and the capture error at every corner
(section 4.1).

3.3 Readout timing
------------------

SAMPLE is clocked on the falling edge of CLK. It rises in the middle of the
re-sample cycle and falls in the middle of the last cycle of each read, 200 ns
later, half a cycle before the edge that closes the clamp and selects the next
cell. The falling edge is the ADC sampling instant, and every bench reads OUT
there. While SAMPLE is high the ADC's 2 pF is switched onto OUT still holding
the previous channel, and the OTA recovers from that kick within the 200 ns.
The first read of a capture settles from any prior ADC level between AVSS and
AVDD, so the capture benches start the ADC capacitor at AVSS in the quiet and
stepped runs and at AVDD in the ring run.

The slope of the transfer curve from VPROBE to OUT (section 5) is close to 1 on
range 1 and half of it on range 2, so both full scales take about the same
swing on OUT around VCM.

4. Performance
==============

4.1 Sign-off run
----------------

.. include:: records/run.rst

The tables of this section are the records that ``make records`` copies from
that run into doc/records, and the plots are drawn from the same records by
``make datasheet``, which also builds this document.

The strobe rows are figures of the extracted delay line and array, the OTA
row of the schematics, and the sequencer rows
come from its Icarus bench and its OpenROAD flow. The model
agreement row compares the real-number model with the transistors of the
capture bench. The mismatch rows give the worst of the fixed-seed samples at
each corner where they run. The status of each row is the verdict of the
sign-off run's report.

The capture error rows of both ranges, the offset after CDS, the gain spread,
the strobe window and its rows at the IBIAS bounds, the OTA phase margin and
the model agreement run at tt, ss_cold and ff_hot. The
specification names fewer corners for the rows of the following table, which
run at those corners only.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Row
     - Corners
     - Reason
   * - capture at typical, range 1
     - tt
     - The whole macro captures and reads out the ring at the typical corner.
   * - offset after CDS (stretch)
     - tt
     - A stretch goal, which gates nothing, printed at the typical corner.
   * - average supply current
     - tt
     - The specification gives the supply current at the typical corner.
   * - droop of the last cell, worse range
     - ff_hot
     - The specification gives the hold droop at the fast corner at 85 C.
   * - sequencer bench and reset rows
     - tt
     - A logic bench in Icarus, to which no process corner applies.
   * - sequencer slack, derate and route rows
     - tt
     - The flow times its own slow and fast corners and checks its own routing.

Every row is given at the corners where it runs in the following table, with
its margin to the limit.

.. include:: records/spec.rst

4.2 Capture
-----------

The capture benches apply a damped 100 MHz ring with a 10 ns decay to the rail,
defined by its first peak (200 mV on range 1, 450 mV on range 2), and
reconstruct the 16 samples from OUT. The following table gives their figures at
each corner and range. The capture error and the ring are referred to the rail,
while the quiet SBUS level, VREF and the cell reset are levels of those nodes.

.. include:: records/capture.rst

The reconstructed samples of both ranges are plotted against the ring in the
following figure, one panel per corner (capture and capture_r2 benches).

.. figure:: capture_samples.png
   :width: 600

   Reconstructed samples against the ring, capture benches at each corner.

4.3 Mismatch
------------

The mismatch bench runs a quiet and a stepped capture of the whole macro in
each fixed-seed sample, 8 samples at each of tt, ss_cold and ff_hot in the
sign-off run. The offsets are each channel's distance from the array mean,
referred to the rail, before and after CDS. The following table gives every
sample of the sign-off run with its corner.

.. include:: records/mismatch.rst

The statistics of the sign-off run at each corner and of the longer run that
``make mc`` records at tt are given in the following table. Both come from the
same bench.

.. include:: records/statistics.rst

The per-channel offsets after CDS and each sample's worst offsets are plotted
in the following figure, coloured by corner (mismatch bench, sign-off run).

.. figure:: mismatch_offsets.png
   :width: 600

   Channel offsets after CDS and worst offsets before and after CDS.

4.4 Supply current
------------------

The AVDD current is averaged over one capture and readout of the ring, and its
peak is the largest value over the same run. The buffer sink and the delay line
are biased only while armed. The following table gives both for each capture
run.

.. include:: records/supply.rst

4.5 Hold droop
--------------

The droop bench captures full scale in every cell at ff_hot and compares cell
15's hold node, unselected, at the start of the readout and just before its own
mux turns on. The change is referred to the rail through the range's gain, as
given in the following table.

.. include:: records/droop.rst

4.6 Hold capacitor noise
------------------------

The devices of ngspice are silent in a transient run, so the kT/C noise that
the hold edge freezes is an estimate from a .noise analysis of one cell. The
deck holds the cell's switch on, with SBUS at VREF behind the 100 Ω output
resistance of the bus, and integrates the noise at the hold node from 1 Hz to
1 THz, far beyond the tracking pole of about 1.5 GHz. The node's capacitance
and the switch's on resistance come from the node's admittance at 1 MHz. An
ideal 333 Ω and 0.3 pF over the same band give √(kT/C), which shows that the
band holds the whole pole. A channel holds two independent samples on its
capacitor, the signal and the reference, so its noise at the rail is √2 times
one sample over the hold gain of the capture records. The estimate is given in
the following table (``make ktc``, schematic sample cell at tt and 27 C).

.. include:: records/ktc.rst

The estimate falls a few percent below √(kT/C) of the node because the kit's
switch model gives less channel noise in triode than the thermal noise of its
on resistance. With a resistor in place of the switch, the same cell gives
√(kT/C) of the node less the switch's own capacitance.

5. Transfer curve
=================

OUT is not a single gain of the rail. For each corner and range, the capture
bench fits a cubic F(y) to a sweep of five rail levels through the front end
and a one-cell readout with the real read timing, where y is the rail deviation
from its quiet level. The coefficients are given in the following table, with
the reset level of the cells referred to the rail.

.. include:: records/curves.rst

The curves are plotted in the following figure (capture benches at each
corner).

.. figure:: transfer_curves.png
   :width: 600

   OUT against the rail deviation, range 1 and range 2.

Each channel also has its own figures. Its opening and hold instants and its
quiet OUT come from the quiet whole-macro run of the same bench, its gain on
the curve from a stepped whole-macro run, and its tracking time constant from a
block run of the front end, the delay line and the array in the real close
sequence. In that run a 300 MHz sine rides on the rail, and just before each
hold edge the hold node is fitted as a delayed copy of the rail plus a straight
line, so the time constant is taken with the bus as loaded at that edge. Their
spread is summarised in the following table.

.. include:: records/channels.rst

6. Real-number model
====================

The real-number model is the SystemVerilog module ``bucket_scope`` in
model/bucket_scope.sv. It instantiates the sequencer of the macro as
``u_sequencer``, so its logic ports behave as the macro's. Its ports are those
of the macro, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Port
     - Direction
     - Type
   * - AVDD, AVSS, DVDD, DVSS, VPROBE, IBIAS
     - input
     - real (V, or A for IBIAS)
   * - OUT
     - output
     - real (V)
   * - CLK, RST_N, START, RANGE
     - input
     - logic
   * - SAMPLE, BUSY
     - output
     - logic

Each range takes its own parameter file, named by a plusarg
(``+bucket_scope_r1=PATH`` and ``+bucket_scope_r2=PATH``). The capture and
capture_r2 benches write the file of their corner into their run folder as
model.par. It holds the corner, the range, the quiet rail, the reset level, the
cubic F and, for each channel k, its opening and hold instants after FIRE, its
tracking time constant, its gain and its quiet OUT. A capture on a range whose
file was not given is reported as an error, and OUT then stays at AVSS.
A capture whose supplies or IBIAS lie outside the ranges of section 2 is
reported as a warning, and OUT stays at AVSS for that capture. The IBIAS range
is the one over which the instants of 10 µA keep the capture error within its
limit (section 3.2).

The model computes each channel as

.. math::

   OUT_k = quiet\_out\_v[k] + F\bigl(gain[k] \cdot y_k(hold_k)\bigr) - F(0)

where y_k is the rail deviation seen through cell k's single-pole tracking
filter, and hold_k is its hold instant. A cell that opens after FIRE starts
its filter from the reset level at its opening instant. A cell that opens
before FIRE, as every cell does with OPEN, has tracked the rail for many time
constants, so its filter starts at FIRE from the rail's level there, which
holds for any rail that is still over the last nanosecond before FIRE. The readout shows channel k on OUT from its re-sample to
the next clamp, so the ADC samples it at the SAMPLE fall as on the macro.

The model is instantiated in a chip-level testbench as in the following
example.

::

   real  avdd = 1.8, avss = 0.0, dvdd = 1.8, dvss = 0.0, ibias = 10e-6;
   real  column_rail, scope_out;
   logic clk, rst_n, scope_start, scope_range, scope_sample, scope_busy;

   bucket_scope u_scope (
       .AVDD   (avdd),
       .AVSS   (avss),
       .DVDD   (dvdd),
       .DVSS   (dvss),
       .VPROBE (column_rail),
       .IBIAS  (ibias),
       .OUT    (scope_out),
       .CLK    (clk),
       .RST_N  (rst_n),
       .START  (scope_start),
       .RANGE  (scope_range),
       .SAMPLE (scope_sample),
       .BUSY   (scope_busy)
   );

   // ADC sampling instant
   always @(negedge scope_sample)
       $display("%t OUT = %.4f V", $realtime, scope_out);

It is compiled with the sequencer and run with the parameter files of one
corner::

   iverilog -g2012 -o chip_tb.vvp rtl/sequencer.sv model/bucket_scope.sv chip_tb.sv
   vvp chip_tb.vvp +bucket_scope_r1=RUN/spec/capture/tt/model.par \
                   +bucket_scope_r2=RUN/spec/capture_r2/tt/model.par

7. Reconstruction
=================

Reconstruction inverts the channel equation of the model with the same figures.
For each channel k the OUT sample at the SAMPLE fall gives the deviation seen
by the cell,

.. math::

   y_k = F^{-1}\bigl(OUT_k - quiet\_out\_v[k] + F(0)\bigr) / gain[k]

with F inverted over its monotonic span. The tracking pole is then undone with
the slope of a quadratic through the channel and its nearest neighbours, so the
rail at hold_k is y_k + tau_k dy/dt. ``python3 -m bucket_scope.reconstruction
FIGURES.json RECORD.txt`` prints the 16 samples from a bench's figures and an
OUT record.

8. Layout
=========

The sampler array is the drawn core. It is drawn by one Magic script from the
kit's device generators: 16 cells, a leading and three trailing dummy columns,
the refbus switch, the park follower and the COL source in one row at a 15 µm
pitch, 11,373 µm² in all (``make array``). The hold capacitors are drawn at one
size and orientation, every hold node is shielded from every strobe but its
own, and every follower has its own n-well on COL. The array has its own
sign-off configuration, signoff/sample_array.toml, for DRC, LVS and its droop
row, and is simulated as extracted in the capture, mismatch and droop benches
of the macro.

.. figure:: sample_array.png
   :width: 700

   The sampler array (``make array-png``).

The delay line is the second drawn block (``make delay-line``). Its 22 taps
are one drawn cell in one row at the array's 15 µm pitch, below the array, so
that each strobe driver sits under its own cell. The strobe gates are a second
cell and the dummy gates a third, and the local bias and enable section is at
the leading end. Supply lines between the columns shield every tap and strobe
line from its neighbours' (at most 7.4 aF between two columns in the
extraction). Its configuration, signoff/delay_line.toml, runs DRC, LVS, a
planted layout fault and the strobe_window row on the extracted line loaded by
the array. The capture, mismatch, droop and strobe benches of the macro
simulate both drawn blocks as extracted.

The switches of each tap are made stronger than its starvers (L = 0.15 µm,
3.4 µm pfet and 1.5 µm nfet), so the starvers set each ramp and the spread
over process, supply and temperature stays small. On the extracted line the
window is 7.21 ns at tt, 8.53 ns at ss_cold and 7.51 ns at ff_hot (strobe runs
of signoff/delay_line.toml, SIGNOFF PASS), and 7.03 to 8.53 ns over the
crossings (``make crossings``, extracted line). The layout covers 14,139 µm²
(delay_line.area_um2). Under mismatch the rms scatter of the 15 hold intervals
is 17 to 54 ps at tt and 24 to 73 ps at ss_cold over 16 fixed-seed samples on
the extracted line, against 10 to 22 ps and 13 to 31 ps on its schematic
(``make intervals``, in its hold-interval record).

.. figure:: delay_line.png
   :width: 700

   The delay line (``make delay-line-png``).

9. Open items
=============

The macro is not signed off while any row stands on the pending list of the
sign-off configuration. The open items are the following.

- The hold-interval scatter under mismatch on the extracted delay line is 17
  to 54 ps rms at tt, twice the schematic's. It gates nothing.
- Channel 0's gain without mismatch lies 0.25 % from the others at ff_hot,
  against 0.2 % in the design review. The leading dummy is not built.
- VREF moves by 62 to 86 mV over cycles 0 to 3 and recovers before the first
  re-sample. The local sink mirror on its own leg is not built.
- The OTA and the CDS stage are not drawn, so the limits locked for the drawn
  readout have no configuration yet. The OTA row holds their schematics.
- The stretch row for the offset after CDS is missed. It gates nothing. With
  the delay line extracted, channels 0 and 15 sit 2.25 and 1.65 mV below the
  array mean on average over the 64 samples of ``make mc`` at tt (extracted
  array and delay line), and set the worst offset in 63 of them; the cause is
  not isolated.

The rows that the sign-off run did not meet are given in the following table,
with the reason that the pending list gives.

.. include:: records/open.rst
