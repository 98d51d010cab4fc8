* ==============================================================================
* strobe_fixture.inc  Bias, lines and array load of the delay line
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
