* ==============================================================================
* macro.spice  Whole-macro fixture: supplies, sequencer, bridges, ADC
* ==============================================================================

* The deck that includes this file supplies the rail source (node rail), the
* range parameter and the d_cosim model line of the sequencer.

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------
vavdd    avdd     0        {vdd}
vdvdd    dvdd     0        {dvdd}
vbsup    bsup     0        {vdd}
ibias    bsup     ibias    10u

* ------------------------------------------------------------------------------
* Probed rail
* ------------------------------------------------------------------------------
rprobe   rail     vprobe   5

* ------------------------------------------------------------------------------
* Sequencer inputs
* ------------------------------------------------------------------------------
* Rising clock edges at 50 ns + k x 100 ns; START is seen at 50 ns, so cycle 0
* of the sequence runs from 50 to 150 ns and FIRE rises at 350 ns.
vclk     clk_a    0        pulse(0 {dvdd} 50n 0.2n 0.2n 49.8n 100n)
vrst     rstn_a   0        pwl(0 0 10n 0 10.2n {dvdd})
vstart   start_a  0        pwl(0 0 20n 0 20.2n {dvdd} 120n {dvdd} 120.2n 0)
vrange   range_a  0        {range*dvdd}
abridge_in [clk_a rstn_a start_a range_a] [clk_d rstn_d start_d range_d] bridge_in
.model   bridge_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
aseq [clk_d rstn_d start_d range_d]
+ [busy_d sample_d busy_a_d sink_en_d arm_d open_d discharge_d precharge_d refbus_d
+  fire_d clamp_d range_r2_d park_d
+  mux15_d mux14_d mux13_d mux12_d mux11_d mux10_d mux9_d mux8_d
+  mux7_d mux6_d mux5_d mux4_d mux3_d mux2_d mux1_d mux0_d
+  rs15_d rs14_d rs13_d rs12_d rs11_d rs10_d rs9_d rs8_d
+  rs7_d rs6_d rs5_d rs4_d rs3_d rs2_d rs1_d rs0_d] sequencer

* Standard-cell outputs on DVDD: 80 ps edges, not the 1 ns bridge default.
abridge_out [busy_d sample_d busy_a_d sink_en_d arm_d open_d discharge_d precharge_d refbus_d
+  fire_d clamp_d range_r2_d park_d
+  mux15_d mux14_d mux13_d mux12_d mux11_d mux10_d mux9_d mux8_d
+  mux7_d mux6_d mux5_d mux4_d mux3_d mux2_d mux1_d mux0_d
+  rs15_d rs14_d rs13_d rs12_d rs11_d rs10_d rs9_d rs8_d
+  rs7_d rs6_d rs5_d rs4_d rs3_d rs2_d rs1_d rs0_d]
+ [busy sample busy_a sink_en arm open discharge precharge refbus
+  fire clamp range_r2 park
+  mux15 mux14 mux13 mux12 mux11 mux10 mux9 mux8
+  mux7 mux6 mux5 mux4 mux3 mux2 mux1 mux0
+  rs15 rs14 rs13 rs12 rs11 rs10 rs9 rs8
+  rs7 rs6 rs5 rs4 rs3 rs2 rs1 rs0] bridge_out
.model   bridge_out dac_bridge(out_low=0 out_high={dvdd} t_rise=80p t_fall=80p)

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xcore vprobe ibias out busy_a sink_en arm open discharge precharge refbus fire clamp range_r2 park
+ mux0 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 mux11 mux12 mux13 mux14 mux15
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ avdd 0 bucket_scope_core

* ------------------------------------------------------------------------------
* Column ADC sampling load
* ------------------------------------------------------------------------------
* 2 pF behind a transmission gate closed while SAMPLE is high; between reads
* it keeps the previous channel, so OUT takes the kick at every SAMPLE rise.
ainv     sample_d sample_b_d adc_inv
.model   adc_inv  d_inverter(rise_delay=20p fall_delay=20p)
abridge_adc [sample_b_d] [sample_b] bridge_out
xadcn    out      sample   adc   0     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadcp    out      sample_b adc   dvdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cadc     adc      0        2p
