droop_array: hold droop of the last cell on the extracted array
* ==============================================================================
* droop_array.sp  Last cell's hold droop on the extracted array
* ==============================================================================
.include ../build/netlist/attenuator.spice
.include ../build/netlist/input_buffer.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cds_stage.spice
.include ../build/netlist/ota.spice
.option num_threads=1
.options method=gear klu

* ------------------------------------------------------------------------------
* Sequence timing
* ------------------------------------------------------------------------------
* Cycle 0 starts at t0, and every line moves lag after its clock edge. The
* cells open with OPEN half a cycle into the release and close on taps dt
* apart, the first lead-in tap 1 ns after FIRE. SINK_EN falls with OPEN half a
* cycle into the capture, and N1 is discharged from cycle 4.
.param range = 0
.param step  = 0
.param t0    = 50n
.param cyc   = 100n
.param lag   = 1n
.param edge  = 80p
.param se    = 50p
.param dt    = 0.5n
.param rst   = {t0 + lag}
.param pre   = {t0 + cyc + lag}
.param open  = {t0 + 2.5*cyc + lag}
.param close = {t0 + 3.5*cyc + lag}
.param disarm = {t0 + 4*cyc + lag}
.param park  = {t0 + 5*cyc + lag}
.param tap   = {t0 + 3*cyc + lag + 1n}
.param read  = {t0 + 6*cyc + lag}

* ------------------------------------------------------------------------------
* Supplies, bias current and probed rail
* ------------------------------------------------------------------------------
vavdd    avdd    0  {vdd}
vbsup    bsup    0  {vdd}
ibias    bsup    ibias  10u

* full-scale step late in cycle 2, after the precharge has released N1
vrail    rail    0  pwl(0 {vrail} {t0 + 3*cyc - 40n} {vrail} {t0 + 3*cyc - 39n} {vrail + step})
rprobe   rail    vprobe  5

* ------------------------------------------------------------------------------
* Core lines
* ------------------------------------------------------------------------------
vbusy    busy_a      0  pwl(0 0 {rst} 0 {rst+edge} {vdd})
vbusyb   busy_a_b    0  pwl(0 {vdd} {rst} {vdd} {rst+edge} 0)
vpre     precharge   0  pwl(0 0 {pre} 0 {pre+edge} {vdd} {pre+cyc} {vdd} {pre+cyc+edge} 0)
vpreb    precharge_b 0  pwl(0 {vdd} {pre} {vdd} {pre+edge} 0 {pre+cyc} 0 {pre+cyc+edge} {vdd})
vsink    sink_en     0  pwl(0 0 {pre+0.5*cyc} 0 {pre+0.5*cyc+edge} {vdd} {close} {vdd} {close+edge} 0)
vsinkb   sink_en_b   0  pwl(0 {vdd} {pre+0.5*cyc} {vdd} {pre+0.5*cyc+edge} 0 {close} 0 {close+edge} {vdd})
vdis     discharge   0  pwl(0 0 {rst} 0 {rst+edge} {vdd} {pre} {vdd} {pre+edge} 0 {disarm} 0 {disarm+edge} {vdd})
vrefbus  refbus      0  pwl(0 0 {rst} 0 {rst+edge} {vdd} {pre} {vdd} {pre+edge} 0 {park} 0 {park+edge} {vdd})
vpark    parked      0  pwl(0 0 {rst} 0 {rst+edge} {vdd} {read} {vdd} {read+edge} 0)
vrange   range_r2    0  {range*vdd}

* clamp released in phases 1 to 4 of every read
vclamp   clamp       0  pulse({vdd} 0 {read+cyc} {edge} {edge} {4*cyc-edge} {5*cyc})
vclampb  clamp_b     0  pulse(0 {vdd} {read+cyc} {edge} {edge} {4*cyc-edge} {5*cyc})

* ------------------------------------------------------------------------------
* Strobes: reset, capture and re-sample
* ------------------------------------------------------------------------------
vs0   s0    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+3*dt} {vdd} {tap+3*dt+se} 0
+                 {read+2*cyc} 0 {read+2*cyc+se} {vdd} {read+3*cyc} {vdd} {read+3*cyc+se} 0)
vs1   s1    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+4*dt} {vdd} {tap+4*dt+se} 0
+                 {read+7*cyc} 0 {read+7*cyc+se} {vdd} {read+8*cyc} {vdd} {read+8*cyc+se} 0)
vs2   s2    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+5*dt} {vdd} {tap+5*dt+se} 0
+                 {read+12*cyc} 0 {read+12*cyc+se} {vdd} {read+13*cyc} {vdd} {read+13*cyc+se} 0)
vs3   s3    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+6*dt} {vdd} {tap+6*dt+se} 0
+                 {read+17*cyc} 0 {read+17*cyc+se} {vdd} {read+18*cyc} {vdd} {read+18*cyc+se} 0)
vs4   s4    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+7*dt} {vdd} {tap+7*dt+se} 0
+                 {read+22*cyc} 0 {read+22*cyc+se} {vdd} {read+23*cyc} {vdd} {read+23*cyc+se} 0)
vs5   s5    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+8*dt} {vdd} {tap+8*dt+se} 0
+                 {read+27*cyc} 0 {read+27*cyc+se} {vdd} {read+28*cyc} {vdd} {read+28*cyc+se} 0)
vs6   s6    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+9*dt} {vdd} {tap+9*dt+se} 0
+                 {read+32*cyc} 0 {read+32*cyc+se} {vdd} {read+33*cyc} {vdd} {read+33*cyc+se} 0)
vs7   s7    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+10*dt} {vdd} {tap+10*dt+se} 0
+                 {read+37*cyc} 0 {read+37*cyc+se} {vdd} {read+38*cyc} {vdd} {read+38*cyc+se} 0)
vs8   s8    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+11*dt} {vdd} {tap+11*dt+se} 0
+                 {read+42*cyc} 0 {read+42*cyc+se} {vdd} {read+43*cyc} {vdd} {read+43*cyc+se} 0)
vs9   s9    0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+12*dt} {vdd} {tap+12*dt+se} 0
+                 {read+47*cyc} 0 {read+47*cyc+se} {vdd} {read+48*cyc} {vdd} {read+48*cyc+se} 0)
vs10  s10   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+13*dt} {vdd} {tap+13*dt+se} 0
+                 {read+52*cyc} 0 {read+52*cyc+se} {vdd} {read+53*cyc} {vdd} {read+53*cyc+se} 0)
vs11  s11   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+14*dt} {vdd} {tap+14*dt+se} 0
+                 {read+57*cyc} 0 {read+57*cyc+se} {vdd} {read+58*cyc} {vdd} {read+58*cyc+se} 0)
vs12  s12   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+15*dt} {vdd} {tap+15*dt+se} 0
+                 {read+62*cyc} 0 {read+62*cyc+se} {vdd} {read+63*cyc} {vdd} {read+63*cyc+se} 0)
vs13  s13   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+16*dt} {vdd} {tap+16*dt+se} 0
+                 {read+67*cyc} 0 {read+67*cyc+se} {vdd} {read+68*cyc} {vdd} {read+68*cyc+se} 0)
vs14  s14   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+17*dt} {vdd} {tap+17*dt+se} 0
+                 {read+72*cyc} 0 {read+72*cyc+se} {vdd} {read+73*cyc} {vdd} {read+73*cyc+se} 0)
vs15  s15   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0
+                 {open} 0 {open+se} {vdd} {tap+18*dt} {vdd} {tap+18*dt+se} 0
+                 {read+77*cyc} 0 {read+77*cyc+se} {vdd} {read+78*cyc} {vdd} {read+78*cyc+se} 0)
vsd0  sd0   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0 {open} 0 {open+se} {vdd} {tap+19*dt} {vdd} {tap+19*dt+se} 0)
vsd1  sd1   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0 {open} 0 {open+se} {vdd} {tap+20*dt} {vdd} {tap+20*dt+se} 0)
vsd2  sd2   0  pwl(0 0 {rst} 0 {rst+se} {vdd} {pre} {vdd} {pre+se} 0 {open} 0 {open+se} {vdd} {tap+21*dt} {vdd} {tap+21*dt+se} 0)

* ------------------------------------------------------------------------------
* Read selects
* ------------------------------------------------------------------------------
vmux0  mux0   0  pulse(0 {vdd} {read+0*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux1  mux1   0  pulse(0 {vdd} {read+5*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux2  mux2   0  pulse(0 {vdd} {read+10*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux3  mux3   0  pulse(0 {vdd} {read+15*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux4  mux4   0  pulse(0 {vdd} {read+20*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux5  mux5   0  pulse(0 {vdd} {read+25*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux6  mux6   0  pulse(0 {vdd} {read+30*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux7  mux7   0  pulse(0 {vdd} {read+35*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux8  mux8   0  pulse(0 {vdd} {read+40*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux9  mux9   0  pulse(0 {vdd} {read+45*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux10 mux10  0  pulse(0 {vdd} {read+50*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux11 mux11  0  pulse(0 {vdd} {read+55*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux12 mux12  0  pulse(0 {vdd} {read+60*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux13 mux13  0  pulse(0 {vdd} {read+65*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux14 mux14  0  pulse(0 {vdd} {read+70*cyc} {edge} {edge} {5*cyc-edge} 1)
vmux15 mux15  0  pulse(0 {vdd} {read+75*cyc} {edge} {edge} {5*cyc-edge} 1)

* ------------------------------------------------------------------------------
* Front end, array and CDS stage
* ------------------------------------------------------------------------------
xbias    ibias busy_a busy_a_b vbn vbp vpre vref vcm vbo avdd 0 bias
xatt     vprobe n1 range_r2 0 attenuator
xbuf     n1 sbus vpre precharge precharge_b discharge sink_en sink_en_b vbn avdd 0 input_buffer
xarray   sbus col vref refbus parked vbp
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sd0 sd1 sd2
+ mux0 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 mux11 mux12 mux13 mux14 mux15
+ avdd 0 sample_array
xcds     col inn out clamp clamp_b avdd 0 cds_stage
xota     vcm inn out vbo avdd 0 ota
cadc     out 0  2p

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Each range runs twice: a quiet capture up to the start of the readout, which
* gives the rail-to-hold gain with the full-scale run, and the full-scale
* capture up to cell 15's own read. The readout keeps its real 100 ns cycles,
* so cell 15 holds for the full 7.5 us before its read.
.control
set num_threads=1
save v(xarray.xcell15.hold) v(sbus) v(col) v(vref)

* Measures live in their own run's plot, so each value is kept in a variable.
* range 1
alterparam range = 0
alterparam step = 0
reset
tran 0.2n 650n 0 5n
meas tran quiet find v(xarray.xcell15.hold) at=648n
set quiet1 = $&quiet
alterparam step = 0.25
reset
tran 0.2n 8160n 0 5n
meas tran start find v(xarray.xcell15.hold) at=648n
meas tran end find v(xarray.xcell15.hold) at=8148n
let gain  = (start - $quiet1)/0.25
let droop = 1000*abs(end - start)/gain
set start1 = $&start
set end1   = $&end
set gain1  = $&gain
set droop1 = $&droop

* range 2
alterparam range = 1
alterparam step = 0
reset
tran 0.2n 650n 0 5n
meas tran quiet find v(xarray.xcell15.hold) at=648n
set quiet2 = $&quiet
alterparam step = 0.5
reset
tran 0.2n 8160n 0 5n
meas tran start find v(xarray.xcell15.hold) at=648n
meas tran end find v(xarray.xcell15.hold) at=8148n
let gain  = (start - $quiet2)/0.5
let droop = 1000*abs(end - start)/gain
let worst = droop
if $droop1 > droop
  let worst = $droop1
end

echo "hold_gain_r1 = $gain1"
echo "hold_gain_r2 = $&gain"
echo "hold_start_r1_v = $start1"
echo "hold_end_r1_v = $end1"
echo "hold_start_r2_v = $&start"
echo "hold_end_r2_v = $&end"
echo "droop_r1_mv = $droop1"
echo "droop_r2_mv = $&droop"
echo "last_cell_mv = $&worst"
.endc
.end
