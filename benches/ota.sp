CDS amplifier loop gain on the real bias block
* ==============================================================================
* ota.sp  CDS amplifier loop gain in both phases
* ==============================================================================
.include ../spice/sample_array.spice
.option num_threads=1
* ------------------------------------------------------------------------------
* Output swing at unity inverting gain
* ------------------------------------------------------------------------------
vsw_cm   sw_cm   0     0.9
vsw_in   sw_in   0     0.9
rsw_in   sw_in   sw_n  100k
rsw_fb   sw_n    sw_out 100k
xswing   sw_cm sw_n sw_out vbo avdd_ota 0 ota
csw      sw_out  0     2p

.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Zero-volt ammeters split the bias supply from the OTAs' own.
vavdd    avdd    0     {vdd}
vdvdd    dvdd    0     {dvdd}
vbsup    bsup    0     {vdd}
ibias    bsup    ibias 10u
vidd_b   avdd    avdd_bias 0
vidd_o   avdd    avdd_ota  0

vbusy    busy_in 0     {dvdd}
xrbusy   busy_in busy_a busy_a_b avdd 0 receiver
xbias    ibias busy_a busy_a_b vbn vbp vpre vref vcm vbo avdd_bias 0 bias

* ------------------------------------------------------------------------------
* Array with cell 0 selected
* ------------------------------------------------------------------------------
* SBUS sits on VREF through the refbus switch, and cell 0 tracks it and drives COL.
vsel     mux0    0     {vdd}
vtrack   s0      0     {vdd}
vrefbus  refbus  0     {vdd}
xarray   sbus col vref refbus 0 vbp
+ s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0
+ mux0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ avdd 0 sample_array

* ------------------------------------------------------------------------------
* CDS stage and OTA
* ------------------------------------------------------------------------------
vclamp   clamp   0     {vdd}
vclampb  clamp_b 0     0
xcds     col inn_c out clamp clamp_b avdd 0 cds_stage
xota     vcm inn_o out vbo avdd_ota 0 ota
cadc     out     0     2p

* Loop break at the OTA gate. The 1 TOhm resistor gives the floating INN a DC
* level in the amplifying phase and has its pole below 1 Hz.
lbreak   inn_c   inn_o 1e6
cbreak   inn_o   inj   1
vinj     inj     0     dc 0 ac 1
rdc      inn_c   out   1e12

* ------------------------------------------------------------------------------
* Clamp resistance at VCM
* ------------------------------------------------------------------------------
xron     0 ron_a ron_b avdd 0 avdd 0 cds_stage
vron_a   ron_a   0     0.9
vron_b   ron_b   ron_m 0.89
vron_m   ron_m   0     0

.control
set num_threads=1
op
let ron = 0.01/abs(i(vron_m))
let idd_bias = 1e6*abs(i(vidd_b))
let idd_ota = 1e6*abs(i(vidd_o))
let vddv = v(avdd)
set vdd_v = $&vddv
echo "clamp_ron_ohm = $&ron"
echo "idd_bias_ua = $&idd_bias"
echo "idd_otas_ua = $&idd_ota"
print v(out) v(col) v(vref) v(vcm) v(vbn) v(vbo) v(xota.first) v(xota.tail)

ac dec 40 10 10g
let tg = -v(inn_c)/v(inn_o)
let tgdb = db(tg)
let tgph = cph(tg)*180/pi
meas ac ugf_c when tgdb=0 fall=1
meas ac ph_c find tgph at=ugf_c
meas ac dc_db find tgdb at=10
let pmc = 180 + ph_c
let ugfc = ugf_c/1e6
set pmc_v = $&pmc
set ugfc_v = $&ugfc
set dc_v = $&dc_db

alter vclamp dc=0
alter vclampb dc=$vdd_v
ac dec 40 10 10g
let tg = -v(inn_c)/v(inn_o)
let tgdb = db(tg)
let tgph = cph(tg)*180/pi
meas ac ugf_a when tgdb=0 fall=1
meas ac ph_a find tgph at=ugf_a
let pma = 180 + ph_a
let ugfa = ugf_a/1e6
let pm = $pmc_v
if pma < pm
  let pm = pma
end
echo "pm_clamped_deg = $pmc_v"
echo "pm_amplify_deg = $&pma"
echo "phase_margin_deg = $&pm"
echo "ugf_clamped_mhz = $ugfc_v"
echo "ugf_amplify_mhz = $&ugfa"
echo "dc_gain_db = $dc_v"

dc vsw_in 0.58 1.22 0.01
let swing_err = abs(v(sw_out) - (1.8 - v(sw_in)))
let swing_mv = 1e3*vecmax(swing_err)
echo "swing_err_mv = $&swing_mv"
.endc
.end
