* ==============================================================================
* strobe.inc  Stimulus and figures of the strobe benches
* ==============================================================================
.include strobe_fixture.inc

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

