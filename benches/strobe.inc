* ==============================================================================
* strobe.inc  Stimulus and figures of the strobe benches
* ==============================================================================
.option num_threads=1 reltol=1e-4 trtol=1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd     avdd       0          {vdd}
vbsup     bsup       0          {vdd}
ibias     bsup       ibias      10u

* Zero-volt ammeter in the delay line supply, so the current figures are the
* line's own and leave out the bias, the receivers and the column source.
vline     avdd       avdd_line  0

xbias     ibias busy_a busy_a_b vbn vbp vpre vref vcm vbo avdd 0 bias

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* The run starts from the operating point with BUSY_A, ARM and OPEN high, the
* state the sequencer leaves 50 ns after OPEN, so no settling time is simulated.
vbusy     busy_in    0  {dvdd}
vrefbus   refbus_in  0  {dvdd}
vpark     park_in    0  {dvdd}
vfire     fire_in    0  pwl(0 0 1n 0 1.15n {dvdd} 22n {dvdd} 22.15n 0)

* Every cell tracks from OPEN, which falls after the last trailing tap and
* before FIRE falls, as in the capture cycle.
vopen     open_in    0  pwl(0 {dvdd} 20n {dvdd} 20.15n 0)

* ARM falls once the falling FIRE edge has left the last stage (about 37 ns at
* ss_cold), as it does in the sequence.
varm      arm_in     0  pwl(0 {dvdd} 41n {dvdd} 41.15n 0)

* even cells re-sampled from 43 ns, odd cells from 48 ns, with ARM low
vrs_even  rs_even    0  pwl(0 0 43n 0 43.15n {dvdd} 46n {dvdd} 46.15n 0)
vrs_odd   rs_odd     0  pwl(0 0 48n 0 48.15n {dvdd} 51n {dvdd} 51.15n 0)

xrbusy    busy_in    busy_a  busy_a_b  avdd 0 receiver
xrrefbus  refbus_in  refbus  refbus_b  avdd 0 receiver
xrpark    park_in    park    park_b    avdd 0 receiver
xrfire    fire_in    fire    fire_b    avdd 0 receiver
xrarm     arm_in     arm     arm_b     avdd 0 receiver
xropen    open_in    open    open_b    avdd 0 receiver
xrrs0     rs_even    rs0     rsb0      avdd 0 receiver
xrrs1     rs_odd     rs1     rsb1      avdd 0 receiver
xrrs2     rs_even    rs2     rsb2      avdd 0 receiver
xrrs3     rs_odd     rs3     rsb3      avdd 0 receiver
xrrs4     rs_even    rs4     rsb4      avdd 0 receiver
xrrs5     rs_odd     rs5     rsb5      avdd 0 receiver
xrrs6     rs_even    rs6     rsb6      avdd 0 receiver
xrrs7     rs_odd     rs7     rsb7      avdd 0 receiver
xrrs8     rs_even    rs8     rsb8      avdd 0 receiver
xrrs9     rs_odd     rs9     rsb9      avdd 0 receiver
xrrs10    rs_even    rs10    rsb10     avdd 0 receiver
xrrs11    rs_odd     rs11    rsb11     avdd 0 receiver
xrrs12    rs_even    rs12    rsb12     avdd 0 receiver
xrrs13    rs_odd     rs13    rsb13     avdd 0 receiver
xrrs14    rs_even    rs14    rsb14     avdd 0 receiver
xrrs15    rs_odd     rs15    rsb15     avdd 0 receiver

* ------------------------------------------------------------------------------
* Delay line and sampler array
* ------------------------------------------------------------------------------
xdut fire arm arm_b open
+ rsb15 rsb14 rsb13 rsb12 rsb11 rsb10 rsb9 rsb8 rsb7 rsb6 rsb5 rsb4 rsb3 rsb2 rsb1 rsb0
+ vbn vbp
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ sd2 sd1 sd0 avdd_line 0 delay_line

* SBUS sits on VREF through the refbus switch, COL on the park follower.
xarray sbus col vref refbus park vbp
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sd0 sd1 sd2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ avdd 0 sample_array

.tran 5p 52n 0 0.5n

.control
set num_threads=1
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(sd0) v(sd1) v(sd2) v(fire) v(avdd) i(vline)
run

* ------------------------------------------------------------------------------
* Hold edges
* ------------------------------------------------------------------------------
meas tran vsupply avg v(avdd) from=0.2n to=0.9n
let vhalf = vsupply/2
let vhigh = 0.9*vsupply
let vlow  = 0.1*vsupply
meas tran tfire when v(fire)=$&vhalf rise=1

let cell  = vector(16)
let hold  = vector(16)
let fall  = vector(16)
let k = 0
while k < 16
  meas tran tclose when v(s$&k)=$&vhalf fall=1
  meas tran tfall  trig v(s$&k) val=$&vhigh fall=1 targ v(s$&k) val=$&vlow fall=1
  let hold[k]  = tclose
  let fall[k]  = tfall
  let k = k + 1
end

let interval = (hold[15] - hold[0])/15
let window_ns = 16e9*interval
let interval_ps = 1e12*interval
let slope = (mean(cell*hold) - mean(cell)*mean(hold))/(mean(cell*cell) - mean(cell)^2)
let offset = mean(hold) - slope*mean(cell)
let interval_dev_ps = 1e12*vecmax(abs(hold - offset - slope*cell))
let gap = vector(15)
let k = 0
while k < 15
  let gap[k] = hold[k + 1] - hold[k]
  let k = k + 1
end
let interval_rms_ps = 1e12*sqrt(mean((gap - mean(gap))^2))
let t_first_ns = 1e9*(hold[0] - tfire)
let hold_fall_ps = 1e12*vecmax(fall)
echo "window_ns = $&window_ns"
echo "interval_ps = $&interval_ps"
echo "interval_dev_ps = $&interval_dev_ps"
echo "interval_rms_ps = $&interval_rms_ps"
echo "t_first_ns = $&t_first_ns"
echo "hold_fall_ps = $&hold_fall_ps"

let d = 0
while d < 3
  meas tran tclose when v(sd$&d)=$&vhalf fall=1
  let sdns = 1e9*(tclose - tfire)
  echo "sd_hold_{$&d}_ns = $&sdns"
  let d = d + 1
end

* ------------------------------------------------------------------------------
* Quiet lines after FIRE and ARM fall, and re-sample with ARM low
* ------------------------------------------------------------------------------
let opened = vector(16)
let closed = vector(19)
let after  = vector(19)
let k = 0
while k < 16
  meas tran veven find v(s$&k) at=45.5n
  meas tran vodd  find v(s$&k) at=50.5n
  meas tran vlate max  v(s$&k) from=22n to=43n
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
  meas tran veven find v(sd$&d) at=45.5n
  meas tran vodd  find v(sd$&d) at=50.5n
  meas tran vlate max  v(sd$&d) from=22n to=43n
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

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
* The idle current is taken from a second operating point with ARM low,
* because VBP_L needs well over 30 ns to recover after ARM falls.
meas tran iarmed avg i(vline) from=0.2n to=0.9n
let idd_armed_ua = 1e6*iarmed
echo "idd_armed_ua = $&idd_armed_ua"

alter @varm[pwl] = [ 0 0 ]
op
let idd_idle_ua = 1e6*i(vline)
echo "idd_idle_ua = $&idd_idle_ua"
.endc

