ktc_noise: sampled noise of one hold capacitor
* ==============================================================================
* ktc_noise.sp  Sampled noise of one cell's hold capacitor
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27

.param vdd=1.8 vref=0.45 vcol=1.0 rbus=100

* ------------------------------------------------------------------------------
* Cell tracking the bus
* ------------------------------------------------------------------------------
* The switch is on and SBUS sits on VREF behind the bus resistance, so the
* thermal noise of the bus and the switch integrates over the one tracking pole
* (about 1.5 GHz) to the noise that the hold edge freezes on the capacitor.
vbus     bus     0     {vref} ac 1
rbus     bus     sbus  {rbus}
vgate    gate    0     {vdd}
vcol     col     0     {vcol}
xswitch  sbus    gate  hold   0    sky130_fd_pr__nfet_01v8     W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold    hold    0     sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1
xfollow  0       hold  col    col  sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Copy for the node capacitance
* ------------------------------------------------------------------------------
* The imaginary part of the hold node's admittance at 1 MHz gives its total
* capacitance, switch and follower included, for the kT/C comparison.
vbus_c   bus_c   0     {vref}
rbus_c   bus_c   sbus_c {rbus}
xswitch_c sbus_c gate  hold_c 0    sky130_fd_pr__nfet_01v8     W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold_c  hold_c  0     sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1
xfollow_c 0      hold_c col   col  sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vprobe_c hold_c  0     {vref} ac 1

* ------------------------------------------------------------------------------
* Copy with the switch as a resistor
* ------------------------------------------------------------------------------
* A resistor near the switch's on resistance takes its place, which shows what
* the switch model's own noise changes. The integral does not depend on it.
vbus_s   bus_s   0     {vref} ac 1
rbus_s   bus_s   sbus_s {rbus}
rswitch_s sbus_s hold_s 233
xhold_s  hold_s  0     sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1
xfollow_s 0      hold_s col   col  sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Reference RC
* ------------------------------------------------------------------------------
* An ideal 333 Ohm and 0.3 pF must give sqrt(kT/C) over the same band, which
* shows that the band holds the whole pole.
vbus_r   bus_r   0     {vref} ac 1
rbus_r   bus_r   hold_r 333
chold_r  hold_r  0     0.3p

.control
set num_threads=1

* Node capacitance and switch resistance from the admittance at 1 MHz
ac lin 1 1e6 1e6
let kt            = 1.380649e-23 * (27 + 273.15)
let hold_cap_ff   = -1e15 * imag(i(vprobe_c)) / (2 * pi * 1e6)
let switch_on_ohm = -1 / real(i(vprobe_c)) - @rbus_c[resistance]
let ktc_node_uv   = 1e6 * sqrt(kt / (1e-15 * hold_cap_ff))
let ktc_300f_uv   = 1e6 * sqrt(kt / 0.3e-12)
echo "hold_cap_ff = $&hold_cap_ff"
echo "switch_on_ohm = $&switch_on_ohm"
echo "ktc_node_uv = $&ktc_node_uv"
echo "ktc_300f_uv = $&ktc_300f_uv"

* Each noise run adds two plots, the spectra and then the totals
noise v(hold) vbus dec 20 1 1e12
setplot noise2
let hold_noise_uv = 1e6 * onoise_total
echo "hold_noise_uv = $&hold_noise_uv"

noise v(hold_s) vbus_s dec 20 1 1e12
setplot noise4
let resistor_switch_uv = 1e6 * onoise_total
echo "resistor_switch_uv = $&resistor_switch_uv"

noise v(hold_r) vbus_r dec 20 1 1e12
setplot noise6
let reference_rc_uv = 1e6 * onoise_total
echo "reference_rc_uv = $&reference_rc_uv"
.endc
.end
