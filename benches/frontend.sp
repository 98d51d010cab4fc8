frontend: front-end levels, tracking and gain on the open array
* ==============================================================================
* frontend.sp  Front-end levels, tracking and gain on the open array
* ==============================================================================
.include ../spice/sample_array.spice
.include ../build/netlist/sample_cell.spice
.option num_threads=1
.option method=gear
.param range=0

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vavdd   avdd    0  {vdd}
vbuf    avdd_buf 0 {vdd}
vavss   avss    0  0
vline   vline   0  {vdd}
vbsup   bsup    0  {vdd}

* probed rail through 5 Ohm, 20 mV step in cycle 3 for gain and tracking
vrail   rail    0  pwl(0 {vrail} 405n {vrail} 405.02n {vrail+0.02})
rprobe  rail    vprobe  5

* N1's only DC path for the small-signal run, far too weak to move it in a
* transient
rn1     n1      vpre_n  1e15

* bias current from its own supply, so that AVDD current is the blocks' own
ibias   bsup    ibias   10u

* test current into SBUS in cycle 3 for the output resistance
itest   sbus    0  pwl(0 0 430n 0 430.1n 100u 445n 100u 445.1n 0)

* ------------------------------------------------------------------------------
* Control lines, cycle 0 starts at 100 ns, edges 2 ns after the clock
* ------------------------------------------------------------------------------
* SINK_EN and OPEN fall on the falling clock edge of the capture cycle.
vbusy   busy_in 0  pwl(0 0 102n 0 102.1n {dvdd})
vdis    dis_in  0  pwl(0 0 102n 0 102.1n {dvdd} 202n {dvdd} 202.1n 0 502n 0 502.1n {dvdd})
vsink   sink_in 0  pwl(0 0 252n 0 252.1n {dvdd} 452n {dvdd} 452.1n 0)
vpre    pre_in  0  pwl(0 0 202n 0 202.1n {dvdd} 302n {dvdd} 302.1n 0)
vrefbus rb_in   0  pwl(0 0 102n 0 102.1n {dvdd} 202n {dvdd} 202.1n 0 602n 0 602.1n {dvdd})
vpark   park_in 0  pwl(0 0 102n 0 102.1n {dvdd})
vrange  rng_in  0  {range*dvdd}

xrbusy  busy_in busy_a  busy_a_b  vline 0 receiver
xrdis   dis_in  dis     dis_b     vline 0 receiver
xrsink  sink_in sink_en sink_en_b vline 0 receiver
xrpre   pre_in  pre     pre_b     vline 0 receiver
xrrb    rb_in   refbus  refbus_b  vline 0 receiver
xrpark  park_in park    park_b    vline 0 receiver
xrrng   rng_in  range_r2 range_r2_b vline 0 receiver

* Every cell and dummy is reset in cycle 0 and tracks from the release until
* OPEN falls, as from the switch drivers on AVDD.
vopen   open    0  pwl(0 0 102n 0 102.1n {vdd} 202n {vdd} 202.1n 0 302n 0 302.1n {vdd} 452n {vdd} 452.1n 0)

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* The buffer has its own supply source, so that the sink current can be read.
xatt    vprobe n1 range_r2 avss attenuator
xbuf    n1 sbus vpre_n pre pre_b dis sink_en sink_en_b vbn avdd_buf avss input_buffer
xbias   ibias busy_a busy_a_b vbn vbp vpre_n vref vcm vbo avdd avss bias

xarray  sbus col vref refbus park vbp
+ open open open open open open open open open open open open open open open open
+ open open open
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ avdd avss sample_array

* ------------------------------------------------------------------------------
* Bias loads of the other blocks
* ------------------------------------------------------------------------------
* Gates of the delay line and OTA mirrors, so that the bias starts up as slowly
* as in the macro. The COL source is in the array.
xlvbp2  avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvbp3  avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlvbn1  avss vbn avss avss sky130_fd_pr__nfet_01v8 L=1 W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xlvbn2  avss vbn avss avss sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xlvbn3  avss vbn avss avss sky130_fd_pr__nfet_01v8 L=1 W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Re-sample test cell, preset to VREF - 85 mV, joined to SBUS at 702 ns
* ------------------------------------------------------------------------------
epreset preset  0  vref 0 1
vstep   preset  preset_m  0.085
vpre_g  preset_g 0 pwl(0 {vdd} 690n {vdd} 690.1n 0)
vtst_g  test_g  0  pwl(0 0 702n 0 702.1n {vdd})
xmpre   preset_m preset_g htest avss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtest  sbus test_g htest avss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xchtest htest avss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1

.ic v(sbus)=0.45 v(n1)=0

.tran 0.1n 820n 0 0.5n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Settled levels are read at 398 ns, the end of cycle 2. The cell reset level
* is read at the end of cycle 0 and the bias at the end of the precharge. The
* tracking time constant is the time from the rail step to 63 % of cell 0's
* settled change, with all 19 cells open on SBUS.
.control
save v(sbus) v(vref) v(vcm) v(vpre_n) v(vprobe) v(n1) v(xarray.xcell0.hold) v(xarray.xcell3.hold) i(vavdd) i(vbuf) v(avdd)
run
meas tran vref_end   find v(vref)      at=398n
meas tran vcm_end    find v(vcm)       at=398n
meas tran vpre_end   find v(vpre_n)    at=398n
meas tran sbus_end   find v(sbus)      at=398n
meas tran vdd_end    find v(avdd)      at=398n
meas tran cell_c0    find v(xarray.xcell3.hold) at=200n
meas tran vref_p     find v(vref)      at=300n
meas tran vcm_p      find v(vcm)       at=300n
meas tran vpre_p     find v(vpre_n)    at=301.9n
meas tran n1_p       find v(n1)        at=301.9n
meas tran sbus_a     find v(sbus)      at=404n
meas tran sbus_b     find v(sbus)      at=425n
meas tran n1_a       find v(n1)        at=404n
meas tran n1_b       find v(n1)        at=425n
meas tran rail_a     find v(vprobe)    at=404n
meas tran rail_b     find v(vprobe)    at=425n
meas tran hold_a     find v(xarray.xcell0.hold) at=404n
meas tran hold_b     find v(xarray.xcell0.hold) at=425n
let hold_t = hold_a + 0.632*(hold_b - hold_a)
meas tran hold_63    when v(xarray.xcell0.hold)=$&hold_t rise=1 from=405.01n
let sbus_t = sbus_a + 0.632*(sbus_b - sbus_a)
meas tran sbus_63    when v(sbus)=$&sbus_t rise=1 from=405.01n
meas tran sbus_c     find v(sbus)      at=429n
meas tran sbus_d     find v(sbus)      at=444n
meas tran vref_pre   find v(vref)      at=700n
meas tran vref_rec   find v(vref)      at=802n
meas tran vref_max   max  v(vref)      from=202n to=452n
meas tran vref_min   min  v(vref)      from=202n to=452n
meas tran idd_busy   avg  i(vavdd)     from=340n to=398n
meas tran idd_off    avg  i(vavdd)     from=40n  to=98n
meas tran ibuf_on    avg  i(vbuf)      from=340n to=398n
meas tran ibuf_off   avg  i(vbuf)      from=470n to=498n
let quiet1  = 1000*(sbus_end - vref_end)
let gain1   = (sbus_b - sbus_a)/(rail_b - rail_a)
let ratio1  = (n1_b - n1_a)/(rail_b - rail_a)
let tau1    = 1e12*(hold_63 - 405.01e-9)
let tau_bus = 1e12*(sbus_63 - 405.01e-9)
let rout    = (sbus_c - sbus_d)/1e-4
let recov   = 1000*abs(vref_rec - vref_pre)
let excur   = 1000*max(abs(vref_max - vref_end), abs(vref_min - vref_end))
let reset0  = 1000*(cell_c0 - vref_end)
let settle  = 1000*max(max(abs(vref_p - vref_end), abs(vcm_p - vcm_end)), abs(vpre_p - vpre_end))
let pre1    = 1000*(n1_p - vpre_p)
let ibusy   = -1e6*(idd_busy + ibuf_on)
let ioff    = -1e6*idd_off
let isink   = 1e6*(ibuf_off - ibuf_on)
let head    = vdd_end - vpre_end
set vref_v = $&vref_end
set vcm_v  = $&vcm_end
set vpre_v = $&vpre_end
set quiet1 = $&quiet1
set gain1  = $&gain1
set ratio1 = $&ratio1
set tau1   = $&tau1
set tau_bus = $&tau_bus
set rout   = $&rout
set recov  = $&recov
set excur1 = $&excur
set reset0 = $&reset0
set settle1 = $&settle
set pre1   = $&pre1
set ibusy  = $&ibusy
set ioff   = $&ioff
set isink  = $&isink
set head   = $&head
set vdd_v  = $&vdd_end
set wr_singlescale
wrdata frontend_r1.txt v(sbus) v(vref) v(vpre_n) v(n1) v(vcm) v(xarray.xcell0.hold)

alterparam range=1
reset
run
meas tran vref_end   find v(vref)      at=398n
meas tran vcm_end    find v(vcm)       at=398n
meas tran vpre_end   find v(vpre_n)    at=398n
meas tran sbus_end   find v(sbus)      at=398n
meas tran vref_p     find v(vref)      at=300n
meas tran vcm_p      find v(vcm)       at=300n
meas tran vpre_p     find v(vpre_n)    at=301.9n
meas tran n1_p       find v(n1)        at=301.9n
meas tran sbus_a     find v(sbus)      at=404n
meas tran sbus_b     find v(sbus)      at=425n
meas tran n1_a       find v(n1)        at=404n
meas tran n1_b       find v(n1)        at=425n
meas tran rail_a     find v(vprobe)    at=404n
meas tran rail_b     find v(vprobe)    at=425n
meas tran hold_a     find v(xarray.xcell0.hold) at=404n
meas tran hold_b     find v(xarray.xcell0.hold) at=425n
let hold_t = hold_a + 0.632*(hold_b - hold_a)
meas tran hold_63    when v(xarray.xcell0.hold)=$&hold_t rise=1 from=405.01n
meas tran vref_max   max  v(vref)      from=202n to=452n
meas tran vref_min   min  v(vref)      from=202n to=452n
let quiet2  = 1000*(sbus_end - vref_end)
let gain2   = (sbus_b - sbus_a)/(rail_b - rail_a)
let ratio2  = (n1_b - n1_a)/(rail_b - rail_a)
let tau2    = 1e12*(hold_63 - 405.01e-9)
let pre2    = 1000*(n1_p - vpre_p)
let quiet   = max(abs(quiet2), abs($quiet1))
let tau     = max(tau2, $tau1)
let excur   = max(1000*max(abs(vref_max - vref_end), abs(vref_min - vref_end)), $excur1)
let settle  = max(1000*max(max(abs(vref_p - vref_end), abs(vcm_p - vcm_end)), abs(vpre_p - vpre_end)), $settle1)
let pre     = max(abs(pre2), abs($pre1))
wrdata frontend_r2.txt v(sbus) v(vref) v(vpre_n) v(n1) v(vcm) v(xarray.xcell0.hold)

echo "vref_v = $vref_v"
echo "vcm_v = $vcm_v"
echo "vpre_v = $vpre_v"
echo "quiet_offset_r1_mv = $quiet1"
echo "quiet_offset_r2_mv = $&quiet2"
echo "quiet_offset_mv = $&quiet"
echo "replica_headroom_v = $head"
echo "cell_reset_offset_mv = $reset0"
echo "bias_settle_mv = $&settle"
echo "precharge_error_r1_mv = $pre1"
echo "precharge_error_r2_mv = $&pre2"
echo "precharge_error_mv = $&pre"
echo "gain_r1 = $gain1"
echo "gain_r2 = $&gain2"
echo "ratio_r1 = $ratio1"
echo "ratio_r2 = $&ratio2"
echo "tau_track_r1_ps = $tau1"
echo "tau_track_r2_ps = $&tau2"
echo "tau_track_ps = $&tau"
echo "tau_sbus_ps = $tau_bus"
echo "rout_ohm = $rout"
echo "vref_recovery_mv = $recov"
echo "vref_excursion_mv = $&excur"
echo "idd_busy_ua = $ibusy"
echo "idd_off_ua = $ioff"
echo "idd_sink_ua = $isink"

* ------------------------------------------------------------------------------
* Gain against frequency, range 1, every cell open
* ------------------------------------------------------------------------------
* The sink on and the precharge off, with N1 held at VPRE through 1 MOhm, whose
* pole sits below 1 MHz. The gain droop at 100 MHz beyond what the hold node's
* own single pole gives is a slow mode that no single pole can describe.
alterparam range=0
reset
alter @vbusy[pwl]   = [ 0 $vdd_v 1n $vdd_v ]
alter @vsink[pwl]   = [ 0 $vdd_v 1n $vdd_v ]
alter @vpark[pwl]   = [ 0 $vdd_v 1n $vdd_v ]
alter @vopen[pwl]   = [ 0 $vdd_v 1n $vdd_v ]
alter @vdis[pwl]    = [ 0 0 1n 0 ]
alter @vpre[pwl]    = [ 0 0 1n 0 ]
alter @vrefbus[pwl] = [ 0 0 1n 0 ]
alter rn1 1e6
alter @vrail[acmag] = 1
ac lin 1 10meg 10meg
let g10 = mag(v(xarray.xcell0.hold))
set g10 = $&g10
ac lin 1 100meg 100meg
let g100  = mag(v(xarray.xcell0.hold))
let ph100 = ph(v(xarray.xcell0.hold))
let wtau  = abs(tan(ph100))
let ac_tau = 1e12*wtau/(2*3.14159265*1e8)
let droop = 100*(1 - g100/$g10)
let excess = 100*(1 - g100*sqrt(1 + wtau*wtau)/$g10)
echo "gain_10mhz = $g10"
echo "gain_100mhz = $&g100"
echo "tau_ac_ps = $&ac_tau"
echo "gain_droop_100mhz_pct = $&droop"
echo "gain_excess_droop_pct = $&excess"
.endc
.end
