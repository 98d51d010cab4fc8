* ==============================================================================
* bucket_scope_core.spice  Analog core of the capture macro
* ==============================================================================

* The sampler array comes with the cells, drawn or from spice/sample_array.spice.

.subckt bucket_scope_core VPROBE IBIAS OUT
+ BUSY_A SINK_EN ARM OPEN DISCHARGE PRECHARGE REFBUS FIRE CLAMP RANGE_R2 PARK
+ MUX0 MUX1 MUX2 MUX3 MUX4 MUX5 MUX6 MUX7 MUX8 MUX9 MUX10 MUX11 MUX12 MUX13 MUX14 MUX15
+ RESAMPLE0 RESAMPLE1 RESAMPLE2 RESAMPLE3 RESAMPLE4 RESAMPLE5 RESAMPLE6 RESAMPLE7 RESAMPLE8 RESAMPLE9 RESAMPLE10 RESAMPLE11 RESAMPLE12 RESAMPLE13 RESAMPLE14 RESAMPLE15
+ AVDD AVSS

* ------------------------------------------------------------------------------
* Line receivers
* ------------------------------------------------------------------------------

* Every sequencer line is buffered again on AVDD, so each block sees AVDD
* levels and both polarities whatever the sequencer supply does.
xr_busy_a     BUSY_A      L_BUSY_A      L_BUSY_A_B      AVDD AVSS receiver
xr_sink_en    SINK_EN     L_SINK_EN     L_SINK_EN_B     AVDD AVSS receiver
xr_arm        ARM         L_ARM         L_ARM_B         AVDD AVSS receiver
xr_open       OPEN        L_OPEN        L_OPEN_B        AVDD AVSS receiver
xr_discharge  DISCHARGE   L_DISCHARGE   L_DISCHARGE_B   AVDD AVSS receiver
xr_precharge  PRECHARGE   L_PRECHARGE   L_PRECHARGE_B   AVDD AVSS receiver
xr_refbus     REFBUS      L_REFBUS      L_REFBUS_B      AVDD AVSS receiver
xr_fire       FIRE        L_FIRE        L_FIRE_B        AVDD AVSS receiver
xr_clamp      CLAMP       L_CLAMP       L_CLAMP_B       AVDD AVSS receiver
xr_range_r2   RANGE_R2    L_RANGE_R2    L_RANGE_R2_B    AVDD AVSS receiver
xr_park       PARK        L_PARK        L_PARK_B        AVDD AVSS receiver
xr_mux0       MUX0        L_MUX0        L_MUX0_B        AVDD AVSS receiver
xr_mux1       MUX1        L_MUX1        L_MUX1_B        AVDD AVSS receiver
xr_mux2       MUX2        L_MUX2        L_MUX2_B        AVDD AVSS receiver
xr_mux3       MUX3        L_MUX3        L_MUX3_B        AVDD AVSS receiver
xr_mux4       MUX4        L_MUX4        L_MUX4_B        AVDD AVSS receiver
xr_mux5       MUX5        L_MUX5        L_MUX5_B        AVDD AVSS receiver
xr_mux6       MUX6        L_MUX6        L_MUX6_B        AVDD AVSS receiver
xr_mux7       MUX7        L_MUX7        L_MUX7_B        AVDD AVSS receiver
xr_mux8       MUX8        L_MUX8        L_MUX8_B        AVDD AVSS receiver
xr_mux9       MUX9        L_MUX9        L_MUX9_B        AVDD AVSS receiver
xr_mux10      MUX10       L_MUX10       L_MUX10_B       AVDD AVSS receiver
xr_mux11      MUX11       L_MUX11       L_MUX11_B       AVDD AVSS receiver
xr_mux12      MUX12       L_MUX12       L_MUX12_B       AVDD AVSS receiver
xr_mux13      MUX13       L_MUX13       L_MUX13_B       AVDD AVSS receiver
xr_mux14      MUX14       L_MUX14       L_MUX14_B       AVDD AVSS receiver
xr_mux15      MUX15       L_MUX15       L_MUX15_B       AVDD AVSS receiver
xr_resample0  RESAMPLE0   L_RESAMPLE0   L_RESAMPLE0_B   AVDD AVSS receiver
xr_resample1  RESAMPLE1   L_RESAMPLE1   L_RESAMPLE1_B   AVDD AVSS receiver
xr_resample2  RESAMPLE2   L_RESAMPLE2   L_RESAMPLE2_B   AVDD AVSS receiver
xr_resample3  RESAMPLE3   L_RESAMPLE3   L_RESAMPLE3_B   AVDD AVSS receiver
xr_resample4  RESAMPLE4   L_RESAMPLE4   L_RESAMPLE4_B   AVDD AVSS receiver
xr_resample5  RESAMPLE5   L_RESAMPLE5   L_RESAMPLE5_B   AVDD AVSS receiver
xr_resample6  RESAMPLE6   L_RESAMPLE6   L_RESAMPLE6_B   AVDD AVSS receiver
xr_resample7  RESAMPLE7   L_RESAMPLE7   L_RESAMPLE7_B   AVDD AVSS receiver
xr_resample8  RESAMPLE8   L_RESAMPLE8   L_RESAMPLE8_B   AVDD AVSS receiver
xr_resample9  RESAMPLE9   L_RESAMPLE9   L_RESAMPLE9_B   AVDD AVSS receiver
xr_resample10 RESAMPLE10  L_RESAMPLE10  L_RESAMPLE10_B  AVDD AVSS receiver
xr_resample11 RESAMPLE11  L_RESAMPLE11  L_RESAMPLE11_B  AVDD AVSS receiver
xr_resample12 RESAMPLE12  L_RESAMPLE12  L_RESAMPLE12_B  AVDD AVSS receiver
xr_resample13 RESAMPLE13  L_RESAMPLE13  L_RESAMPLE13_B  AVDD AVSS receiver
xr_resample14 RESAMPLE14  L_RESAMPLE14  L_RESAMPLE14_B  AVDD AVSS receiver
xr_resample15 RESAMPLE15  L_RESAMPLE15  L_RESAMPLE15_B  AVDD AVSS receiver

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias IBIAS L_BUSY_A L_BUSY_A_B VBN VBP VPRE VREF VCM VBO AVDD AVSS bias

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xattenuator VPROBE N1 L_RANGE_R2 AVSS attenuator
xbuffer N1 SBUS VPRE L_PRECHARGE L_PRECHARGE_B L_DISCHARGE L_SINK_EN L_SINK_EN_B VBN
+ AVDD AVSS input_buffer

* ------------------------------------------------------------------------------
* Strobes
* ------------------------------------------------------------------------------

* Bus pins of the delay line run from bit 15 down to bit 0.
xdelay L_FIRE L_ARM L_ARM_B L_OPEN
+ L_RESAMPLE15_B L_RESAMPLE14_B L_RESAMPLE13_B L_RESAMPLE12_B L_RESAMPLE11_B L_RESAMPLE10_B L_RESAMPLE9_B L_RESAMPLE8_B L_RESAMPLE7_B L_RESAMPLE6_B L_RESAMPLE5_B L_RESAMPLE4_B L_RESAMPLE3_B L_RESAMPLE2_B L_RESAMPLE1_B L_RESAMPLE0_B
+ VBN VBP
+ S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2 S1 S0
+ SD2 SD1 SD0
+ AVDD AVSS delay_line

* ------------------------------------------------------------------------------
* Sampler array
* ------------------------------------------------------------------------------

xarray SBUS COL VREF L_REFBUS L_PARK VBP
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SD0 SD1 SD2
+ L_MUX0 L_MUX1 L_MUX2 L_MUX3 L_MUX4 L_MUX5 L_MUX6 L_MUX7 L_MUX8 L_MUX9 L_MUX10 L_MUX11 L_MUX12 L_MUX13 L_MUX14 L_MUX15
+ AVDD AVSS sample_array

* ------------------------------------------------------------------------------
* CDS stage
* ------------------------------------------------------------------------------

xcds COL INN OUT L_CLAMP L_CLAMP_B AVDD AVSS cds_stage
xota VCM INN OUT VBO AVDD AVSS ota

.ends bucket_scope_core
