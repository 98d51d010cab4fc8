* ==============================================================================
* strobe.sp  Strobe window and tracking times of the delay line
* ==============================================================================

.option num_threads=1 reltol=1e-4 trtol=1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vavdd  avdd   0  {vdd}
vrecv  vddr   0  {vdd}
vbias  vddb   0  {vdd}

* The bias is off until 40 ns, as the bias block leaves it outside BUSY_A.
vbusy  busy   0  pwl(0 0 40n 0 40.1n 1)
ibn    vddb   vbn  pwl(0 0 40n 0 40.1n 10u)
ibp    vbp    0    pwl(0 0 40n 0 40.1n 10u)
xdn    vbn    vbn  0     0     sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp    vbp    vbp  vddb  vddb  sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
sbn    vbn    0    0     busy  biasoff
sbp    vbp    vddb 0     busy  biasoff
.model biasoff sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ------------------------------------------------------------------------------
* Controls through their receivers
* ------------------------------------------------------------------------------

varm   arm_in   0  pwl(0 0 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0)
vfire  fire_in  0  pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
* Even cells re-sampled at 5 ns, odd cells at 20 ns, with ARM low and no bias.
vrs_even rs_even 0  pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vrs_odd  rs_odd  0  pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
xrarm   arm_in   arm   arm_b   vddr 0 receiver
xrfire  fire_in  fire  fire_b  vddr 0 receiver
xrrs0   rs_even  rs0   rsb0   vddr 0 receiver
xrrs1   rs_odd   rs1   rsb1   vddr 0 receiver
xrrs2   rs_even  rs2   rsb2   vddr 0 receiver
xrrs3   rs_odd   rs3   rsb3   vddr 0 receiver
xrrs4   rs_even  rs4   rsb4   vddr 0 receiver
xrrs5   rs_odd   rs5   rsb5   vddr 0 receiver
xrrs6   rs_even  rs6   rsb6   vddr 0 receiver
xrrs7   rs_odd   rs7   rsb7   vddr 0 receiver
xrrs8   rs_even  rs8   rsb8   vddr 0 receiver
xrrs9   rs_odd   rs9   rsb9   vddr 0 receiver
xrrs10  rs_even  rs10  rsb10  vddr 0 receiver
xrrs11  rs_odd   rs11  rsb11  vddr 0 receiver
xrrs12  rs_even  rs12  rsb12  vddr 0 receiver
xrrs13  rs_odd   rs13  rsb13  vddr 0 receiver
xrrs14  rs_even  rs14  rsb14  vddr 0 receiver
xrrs15  rs_odd   rs15  rsb15  vddr 0 receiver

* ------------------------------------------------------------------------------
* Strobe line loads
* ------------------------------------------------------------------------------

* Switch gate of one sample cell plus 10 fF of strobe wire. Stand-in for
* sample_cell until its netlist exists.
.subckt strobe_load line sbus col mux
xsw   sbus  line  sbus  0  sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire line  0     10f
.ends

vsbus  sbus_src  0     0.45
rsbus  sbus_src  sbus  100
vcol   col       0     1.2
vmux   mux       0     0
xl0   s0   sbus col mux strobe_load
xl1   s1   sbus col mux strobe_load
xl2   s2   sbus col mux strobe_load
xl3   s3   sbus col mux strobe_load
xl4   s4   sbus col mux strobe_load
xl5   s5   sbus col mux strobe_load
xl6   s6   sbus col mux strobe_load
xl7   s7   sbus col mux strobe_load
xl8   s8   sbus col mux strobe_load
xl9   s9   sbus col mux strobe_load
xl10  s10  sbus col mux strobe_load
xl11  s11  sbus col mux strobe_load
xl12  s12  sbus col mux strobe_load
xl13  s13  sbus col mux strobe_load
xl14  s14  sbus col mux strobe_load
xl15  s15  sbus col mux strobe_load
xld0  sd0  sbus col mux strobe_load
xld1  sd1  sbus col mux strobe_load
xld2  sd2  sbus col mux strobe_load

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

xdut fire arm arm_b
+ rsb15 rsb14 rsb13 rsb12 rsb11 rsb10 rsb9 rsb8 rsb7 rsb6 rsb5 rsb4 rsb3 rsb2 rsb1 rsb0
+ vbn vbp
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ sd2 sd1 sd0 avdd 0 delay_line

.tran 5p 330n 0 0.5n

.control
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(sd0) v(sd1) v(sd2) v(fire) v(avdd) i(vavdd)
run

* ------------------------------------------------------------------------------
* Hold edges and tracking
* ------------------------------------------------------------------------------

meas tran vsupply avg v(avdd) from=1n to=2n
let vhalf = vsupply/2
let vhigh = 0.9*vsupply
let vlow  = 0.1*vsupply
meas tran tfire when v(fire)=$&vhalf rise=1 td=190n

let cell  = vector(16)
let hold  = vector(16)
let track = vector(16)
let fall  = vector(16)
let k = 0
while k < 16
  meas tran topen  when v(s$&k)=$&vhalf rise=1 td=190n
  meas tran tclose when v(s$&k)=$&vhalf fall=1 td=190n
  meas tran tfall  trig v(s$&k) val=$&vhigh fall=1 td=190n targ v(s$&k) val=$&vlow fall=1 td=190n
  let hold[k]  = tclose
  let track[k] = tclose - topen
  let fall[k]  = tfall
  let trackns  = 1e9*track[k]
  echo "track_{$&k}_ns = $&trackns"
  let k = k + 1
end

let interval = (hold[15] - hold[0])/15
let window_ns = 16e9*interval
let interval_ps = 1e12*interval
let slope = (mean(cell*hold) - mean(cell)*mean(hold))/(mean(cell*cell) - mean(cell)^2)
let offset = mean(hold) - slope*mean(cell)
let interval_dev_ps = 1e12*vecmax(abs(hold - offset - slope*cell))
let t_first_ns = 1e9*(hold[0] - tfire)
let track_min_ns = 1e9*vecmin(track)
let track_max_ns = 1e9*vecmax(track)
let hold_fall_ps = 1e12*vecmax(fall)
echo "window_ns = $&window_ns"
echo "interval_ps = $&interval_ps"
echo "interval_dev_ps = $&interval_dev_ps"
echo "t_first_ns = $&t_first_ns"
echo "track_min_ns = $&track_min_ns"
echo "track_max_ns = $&track_max_ns"
echo "hold_fall_ps = $&hold_fall_ps"

let d = 0
while d < 3
  meas tran topen  when v(sd$&d)=$&vhalf rise=1 td=190n
  meas tran tclose when v(sd$&d)=$&vhalf fall=1 td=190n
  let sdns = 1e9*(tclose - topen)
  echo "sd_track_{$&d}_ns = $&sdns"
  let d = d + 1
end

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

meas tran iidle  avg i(vavdd) from=60n  to=95n
meas tran iarmed avg i(vavdd) from=150n to=195n
let idd_idle_ua  = -1e6*iidle
let idd_armed_ua = -1e6*iarmed
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_armed_ua = $&idd_armed_ua"

* ------------------------------------------------------------------------------
* Re-sample with ARM low and no bias, and quiet lines after FIRE falls
* ------------------------------------------------------------------------------

let opened = vector(16)
let closed = vector(19)
let after  = vector(19)
let k = 0
while k < 16
  meas tran veven find v(s$&k) at=12n
  meas tran vodd  find v(s$&k) at=27n
  meas tran vlate max  v(s$&k) from=302n to=330n
  if k % 2 = 0
    let opened[k] = veven
    let closed[k] = vodd
  else
    let opened[k] = vodd
    let closed[k] = veven
  end
  let after[k] = vlate
  let k = k + 1
end
let d = 0
while d < 3
  meas tran veven find v(sd$&d) at=12n
  meas tran vodd  find v(sd$&d) at=27n
  meas tran vlate max  v(sd$&d) from=302n to=330n
  let closed[16 + d] = vecmax(veven + vodd)
  let after[16 + d]  = vlate
  let d = d + 1
end
let resample_open_min_v    = vecmin(opened)
let resample_closed_max_mv = 1e3*vecmax(closed)
let disarmed_max_mv        = 1e3*vecmax(after)
echo "resample_open_min_v = $&resample_open_min_v"
echo "resample_closed_max_mv = $&resample_closed_max_mv"
echo "disarmed_max_mv = $&disarmed_max_mv"
.endc

.end
