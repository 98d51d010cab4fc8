Array read through the CDS stage into the switched ADC load
* ==============================================================================
* readout.sp  Array read through the CDS stage
* ==============================================================================
.include ../spice/sample_array.spice
* The single leakage cell is the schematic cell, also where the array is drawn.
.include ../build/netlist/sample_cell.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd    avdd    0     {vdd}
vdvdd    dvdd    0     {dvdd}
vbsup    bsup    0     {vdd}
ibias    bsup    ibias 10u
vidd_b   avdd    avdd_bias 0

vbusy    busy_in 0     {dvdd}
xrbusy   busy_in busy_a busy_a_b avdd 0 receiver
xbias    ibias busy_a busy_a_b vbn vbp vpre vref vcm vbo avdd_bias 0 bias

* ------------------------------------------------------------------------------
* Sampling bus drive
* ------------------------------------------------------------------------------
* The input buffer stand-in is joined to SBUS only during the capture (cycles
* 1 to 4), because its sink is off whenever refbus is on. Its levels are set
* from a buffered copy of VREF, so the cells hold VREF - 80 mV, VREF and
* VREF + 80 mV at every corner and the stand-in never loads the bias.
ecopy    vref_copy 0   vref 0 1
vsbus    sbus_s  vref_copy pwl(0 0 115n 0 115.1n -0.08 132n -0.08 132.1n 0
+                          152n 0 152.1n 0.08 172n 0.08 172.1n 0)
rsbus    sbus_s  sbus_r 100
ssbus    sbus_r  sbus  buffer_on 0 bufsw
vbuffer  buffer_on 0   pwl(0 0 102n 0 102.1n 1 201n 1 201.1n 0)
.model   bufsw   sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* Cells 0 to 2 are read in cycles starting at 302, 802 and 1302 ns: select with
* the clamp on, clamp off, re-sample, settle, hold. The read of cell 2 runs
* 500 ns longer, with the ADC kept on OUT, to give the final value for the
* settling figure.
vsall    sall    0     pwl(0 {vdd} 102n {vdd} 102.1n 0)
vs0      s0      0     pwl(0 {vdd} 102n {vdd} 102.1n 0 110n 0 110.1n {vdd} 130n {vdd} 130.1n 0
+                          502n 0 502.1n {vdd} 602n {vdd} 602.1n 0)
vs1      s1      0     pwl(0 {vdd} 102n {vdd} 102.1n 0 135n 0 135.1n {vdd} 150n {vdd} 150.1n 0
+                          1002n 0 1002.1n {vdd} 1102n {vdd} 1102.1n 0)
vs2      s2      0     pwl(0 {vdd} 102n {vdd} 102.1n 0 155n 0 155.1n {vdd} 170n {vdd} 170.1n 0
+                          1502n 0 1502.1n {vdd} 1602n {vdd} 1602.1n 0)
vrefbus  refbus  0     pwl(0 {vdd} 102n {vdd} 102.1n 0 202n 0 202.1n {vdd})
vpark    park    0     pwl(0 {vdd} 302n {vdd} 302.1n 0)
vmux0    mux0    0     pwl(0 0 302n 0 302.1n {vdd} 802n {vdd} 802.1n 0)
vmux1    mux1    0     pwl(0 0 802n 0 802.1n {vdd} 1302n {vdd} 1302.1n 0)
vmux2    mux2    0     pwl(0 0 1302n 0 1302.1n {vdd})
vclamp   clamp   0     pwl(0 {vdd} 402n {vdd} 402.1n 0 802n 0 802.1n {vdd} 902n {vdd} 902.1n 0
+                          1302n 0 1302.1n {vdd} 1402n {vdd} 1402.1n 0)
vclampb  clamp_b 0     pwl(0 0 402n 0 402.1n {vdd} 802n {vdd} 802.1n 0 902n 0 902.1n {vdd}
+                          1302n {vdd} 1302.1n 0 1402n 0 1402.1n {vdd})

* SAMPLE from the middle of the re-sample cycle to the middle of the last one
vsample  sample  0     pwl(0 0 552n 0 552.1n {dvdd} 752n {dvdd} 752.1n 0
+                          1052n 0 1052.1n {dvdd} 1252n {dvdd} 1252.1n 0
+                          1552n 0 1552.1n {dvdd})
vsampleb sample_b 0    pwl(0 {dvdd} 552n {dvdd} 552.1n 0 752n 0 752.1n {dvdd}
+                          1052n {dvdd} 1052.1n 0 1252n 0 1252.1n {dvdd}
+                          1552n {dvdd} 1552.1n 0)

* ------------------------------------------------------------------------------
* Array, CDS stage and OTA
* ------------------------------------------------------------------------------
xarray   sbus col vref refbus park vbp
+ s0 s1 s2 sall sall sall sall sall sall sall sall sall sall sall sall sall
+ sall sall sall
+ mux0 mux1 mux2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ avdd 0 sample_array
xcds     col inn out clamp clamp_b avdd 0 cds_stage
xota     vcm inn out vbo avdd 0 ota

* ------------------------------------------------------------------------------
* Column ADC sampling load
* ------------------------------------------------------------------------------
* The 2 pF is set to its prior level before the first read and then floats
* between the open switches until the first SAMPLE. The level is AVSS in the
* first run, AVDD in the second and the first read's own result in the third.
xadcn    out     sample   adc   0     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcp    out     sample_b adc   dvdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cadc     adc     0     2p
vadc_set adc_set 0     0
sadc_set adc_set adc   adc_preset 0 bufsw
vpreset  adc_preset 0  pwl(0 1 290n 1 290.1n 0)

* ------------------------------------------------------------------------------
* Hold leakage
* ------------------------------------------------------------------------------
* A separate cell starts at VREF + 85 mV with its switch open and SBUS at VREF.
vlk_bus  lk_bus  0     0.45
vlk_col  lk_col  0     1.0
xleak    lk_bus 0 0 lk_col 0 sample_cell
.ic v(xleak.hold)=0.535

.options method=gear maxstep=1n

.control
set num_threads=1
save v(avdd) v(vcm) v(out) v(col) v(sbus) v(vref) v(vbn) v(vbo) v(xbias.vg) v(adc)
+ v(xarray.xcell0.hold) v(xarray.xcell1.hold) v(xarray.xcell2.hold) v(xleak.hold)
+ i(vidd_b) i(vavdd)

* ------------------------------------------------------------------------------
* First run, ADC from AVSS
* ------------------------------------------------------------------------------
tran 0.2n 2300n

meas tran vref_114 find v(vref) at=114n
let t63_level = vref_114 - 0.08*(1 - exp(-1))
meas tran t63 when v(xarray.xcell0.hold)=$&t63_level fall=1 from=115n
let tau_ps = (t63 - 115.05e-9)*1e12

meas tran hold0 find v(xarray.xcell0.hold) at=290n
meas tran hold2 find v(xarray.xcell2.hold) at=290n
meas tran out0 find v(out) at=752n
meas tran out1 find v(out) at=1252n
meas tran vcm1 find v(vcm) at=1252n
meas tran out2 find v(out) at=1752n
meas tran out2_final find v(out) at=2299n
meas tran col2 find v(col) at=1395n
meas tran lk_a find v(xleak.hold) at=300n
meas tran lk_b find v(xleak.hold) at=2300n
meas tran idd_bias avg i(vidd_b) from=300n to=2300n
meas tran idd_all avg i(vavdd) from=300n to=2300n

* VREF 1 ns before the end of each re-sample cycle, against VREF before the
* first read
meas tran vref_set find v(vref) at=300n
meas tran vref_r0 find v(vref) at=601n
meas tran vref_r1 find v(vref) at=1101n
meas tran vref_r2 find v(vref) at=1601n
let vref_err = 1e3*abs(vref_r0 - vref_set)
if 1e3*abs(vref_r1 - vref_set) > vref_err
  let vref_err = 1e3*abs(vref_r1 - vref_set)
end
if 1e3*abs(vref_r2 - vref_set) > vref_err
  let vref_err = 1e3*abs(vref_r2 - vref_set)
end

* bias nodes over the first re-sample cycle
meas tran vbn_lo min v(vbn) from=552n to=602n
meas tran vbn_hi max v(vbn) from=552n to=602n
meas tran vbo_lo min v(vbo) from=552n to=602n
meas tran vbo_hi max v(vbo) from=552n to=602n
meas tran vg_lo min v(xbias.vg) from=552n to=602n
meas tran vg_hi max v(xbias.vg) from=552n to=602n
meas tran vref_lo min v(vref) from=552n to=602n
meas tran vref_hi max v(vref) from=552n to=602n

let gain = (out2 - out0)/(hold2 - hold0)
let pedestal = abs(out1 - vcm1)*1e3
let settle = abs(out2 - out2_final)*1e3
let leak = abs(lk_b - lk_a)*0.3e-12/2e-6*1e12
let bias_ua = 1e6*idd_bias
let avdd_ua = -1e6*idd_all
let vbn_step = 1e3*(vbn_hi - vbn_lo)
let vbo_step = 1e3*(vbo_hi - vbo_lo)
let vg_step = 1e3*(vg_hi - vg_lo)
let vref_ring = 1e3*(vref_hi - vref_lo)
echo "readout_gain = $&gain"
echo "out_quiet_v = $&out1"
echo "pedestal_mv = $&pedestal"
echo "settle_mv = $&settle"
echo "col_read_v = $&col2"
echo "tau_track_ps = $&tau_ps"
echo "leak_pa = $&leak"
echo "idd_bias_ua = $&bias_ua"
echo "idd_avdd_ua = $&avdd_ua"
echo "out_from_avss_v = $&out0"
echo "vref_resample_avss_mv = $&vref_err"
echo "vbn_step_avss_mv = $&vbn_step"
echo "vbo_step_avss_mv = $&vbo_step"
echo "vg_step_avss_mv = $&vg_step"
echo "vref_ring_avss_mv = $&vref_ring"
set out_avss = $&out0
let vdd_level = v(avdd)[0]
set vdd_now = $&vdd_level

* ------------------------------------------------------------------------------
* Second run, ADC from AVDD
* ------------------------------------------------------------------------------
alter vadc_set dc=$vdd_now
tran 0.2n 2300n

meas tran out0 find v(out) at=752n
meas tran vref_set find v(vref) at=300n
meas tran vref_r0 find v(vref) at=601n
meas tran vref_r1 find v(vref) at=1101n
meas tran vref_r2 find v(vref) at=1601n
let vref_err = 1e3*abs(vref_r0 - vref_set)
if 1e3*abs(vref_r1 - vref_set) > vref_err
  let vref_err = 1e3*abs(vref_r1 - vref_set)
end
if 1e3*abs(vref_r2 - vref_set) > vref_err
  let vref_err = 1e3*abs(vref_r2 - vref_set)
end
meas tran vbn_lo min v(vbn) from=552n to=602n
meas tran vbn_hi max v(vbn) from=552n to=602n
meas tran vbo_lo min v(vbo) from=552n to=602n
meas tran vbo_hi max v(vbo) from=552n to=602n
meas tran vref_lo min v(vref) from=552n to=602n
meas tran vref_hi max v(vref) from=552n to=602n
let vbn_step = 1e3*(vbn_hi - vbn_lo)
let vbo_step = 1e3*(vbo_hi - vbo_lo)
let vref_ring = 1e3*(vref_hi - vref_lo)
echo "out_from_avdd_v = $&out0"
echo "vref_resample_avdd_mv = $&vref_err"
echo "vbn_step_avdd_mv = $&vbn_step"
echo "vbo_step_avdd_mv = $&vbo_step"
echo "vref_ring_avdd_mv = $&vref_ring"
set out_avdd = $&out0

* ------------------------------------------------------------------------------
* Third run, ADC from the first read's own level
* ------------------------------------------------------------------------------
alter vadc_set dc=$out_avss
tran 0.2n 800n

meas tran out0 find v(out) at=752n
let first_diff = 1e3*abs($out_avss - $out_avdd)
let err_avss = 1e3*abs($out_avss - out0)
let err_avdd = 1e3*abs($out_avdd - out0)
echo "first_read_diff_mv = $&first_diff"
echo "first_read_err_avss_mv = $&err_avss"
echo "first_read_err_avdd_mv = $&err_avdd"
.endc
.end
