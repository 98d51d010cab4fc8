* ==============================================================================
* readout.sp  Array read through the CDS stage
* ==============================================================================
.include ../spice/sample_array.spice
* The single leakage cell is the schematic cell, also where the array is drawn.
.include ../build/netlist/sample_cell.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies and bias stand-ins
* ------------------------------------------------------------------------------
vavdd    avdd    0     {vdd}
ibn      avdd    vbn   10u
xbn      vbn     vbn   0     0     sky130_fd_pr__nfet_01v8  W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp      vbp     0     10u
xbp      vbp     vbp   avdd  avdd  sky130_fd_pr__pfet_01v8  W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vvref    vref_s  0     0.45
rvref    vref_s  vref  10k
xcvref   vref    0     sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
vvcm     vcm_s   0     0.9
rvcm     vcm_s   vcm   1k

* ------------------------------------------------------------------------------
* Sampling bus drive
* ------------------------------------------------------------------------------
* The input buffer stand-in is joined to SBUS only during the capture (cycles
* 1 to 4), because its sink is off whenever refbus is on.
vsbus    sbus_s  0     pwl(0 0.45 115n 0.45 115.1n 0.37 132n 0.37 132.1n 0.45
+                          152n 0.45 152.1n 0.53 172n 0.53 172.1n 0.45)
rsbus    sbus_s  sbus_r 100
ssbus    sbus_r  sbus  buffer_on 0 bufsw
vbuffer  buffer_on 0   pwl(0 0 102n 0 102.1n 1 201n 1 201.1n 0)
.model   bufsw   sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* Cells 0 to 2 hold VREF - 80 mV, VREF and VREF + 80 mV and are read in cycles
* starting at 300, 800 and 1300 ns. The read of cell 2 runs 500 ns longer to
* give the final value for the settling figure.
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

* ------------------------------------------------------------------------------
* Array, CDS stage and OTA
* ------------------------------------------------------------------------------
xarray   sbus col vref refbus park vbp
+ s0 s1 s2 sall sall sall sall sall sall sall sall sall sall sall sall sall
+ sall sall sall
+ mux0 mux1 mux2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ avdd 0 sample_array
xcds     col inn out clamp clamp_b avdd 0 cds_stage
xota     vcm inn out vbn avdd 0 ota
cadc     out     0     2p

* ------------------------------------------------------------------------------
* Hold leakage
* ------------------------------------------------------------------------------
* A separate cell starts at VREF + 85 mV with its switch open and SBUS at VREF.
vlk_bus  lk_bus  0     0.45
vlk_col  lk_col  0     1.0
xleak    lk_bus 0 0 lk_col 0 sample_cell
.ic v(xleak.hold)=0.535

.tran 0.2n 2300n
.options method=gear maxstep=1n

.control
set num_threads=1
save v(out) v(col) v(sbus) v(vref) v(xarray.xcell0.hold) v(xarray.xcell1.hold)
+ v(xarray.xcell2.hold) v(xleak.hold)
run

meas tran t63 when v(xarray.xcell0.hold)=0.399431 fall=1 from=115n
let tau_ps = (t63 - 115.05e-9)*1e12

meas tran hold0 find v(xarray.xcell0.hold) at=290n
meas tran hold1 find v(xarray.xcell1.hold) at=290n
meas tran hold2 find v(xarray.xcell2.hold) at=290n
meas tran out0 find v(out) at=750n
meas tran out1 find v(out) at=1250n
meas tran out2 find v(out) at=1750n
meas tran out2_final find v(out) at=2299n
meas tran col2 find v(col) at=1395n
meas tran lk_a find v(xleak.hold) at=300n
meas tran lk_b find v(xleak.hold) at=2300n

let gain = (out2 - out0)/(hold2 - hold0)
let pedestal = abs(out1 - 0.9)*1e3
let settle = abs(out2 - out2_final)*1e3
let leak = abs(lk_b - lk_a)*0.3e-12/2e-6*1e12
echo "readout_gain = $&gain"
echo "out_quiet_v = $&out1"
echo "pedestal_mv = $&pedestal"
let pedsig = (out1 - 0.9)*1e3
echo "pedsig = $&pedsig"
echo "settle_mv = $&settle"
echo "col_read_v = $&col2"
echo "tau_track_ps = $&tau_ps"
echo "leak_pa = $&leak"
.endc
.end
