* ==============================================================================
* sample_array.spice  Sampling bus, 16 cells and column bus
* ==============================================================================

.subckt sample_array SBUS COL VREF REFBUS PARK VBP
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SD0 SD1 SD2
+ MUX0 MUX1 MUX2 MUX3 MUX4 MUX5 MUX6 MUX7 MUX8 MUX9 MUX10 MUX11 MUX12 MUX13 MUX14 MUX15
+ AVDD AVSS

* ------------------------------------------------------------------------------
* Active cells
* ------------------------------------------------------------------------------
xcell0  SBUS S0  MUX0  COL AVSS sample_cell
xcell1  SBUS S1  MUX1  COL AVSS sample_cell
xcell2  SBUS S2  MUX2  COL AVSS sample_cell
xcell3  SBUS S3  MUX3  COL AVSS sample_cell
xcell4  SBUS S4  MUX4  COL AVSS sample_cell
xcell5  SBUS S5  MUX5  COL AVSS sample_cell
xcell6  SBUS S6  MUX6  COL AVSS sample_cell
xcell7  SBUS S7  MUX7  COL AVSS sample_cell
xcell8  SBUS S8  MUX8  COL AVSS sample_cell
xcell9  SBUS S9  MUX9  COL AVSS sample_cell
xcell10 SBUS S10 MUX10 COL AVSS sample_cell
xcell11 SBUS S11 MUX11 COL AVSS sample_cell
xcell12 SBUS S12 MUX12 COL AVSS sample_cell
xcell13 SBUS S13 MUX13 COL AVSS sample_cell
xcell14 SBUS S14 MUX14 COL AVSS sample_cell
xcell15 SBUS S15 MUX15 COL AVSS sample_cell

* ------------------------------------------------------------------------------
* Trailing dummy cells
* ------------------------------------------------------------------------------
* The dummies load SBUS like cells 13 to 15 see from their neighbours and are never read.
xdummy0 SBUS SD0  AVSS  COL AVSS sample_cell
xdummy1 SBUS SD1  AVSS  COL AVSS sample_cell
xdummy2 SBUS SD2  AVSS  COL AVSS sample_cell

* ------------------------------------------------------------------------------
* Reference bus switch
* ------------------------------------------------------------------------------
* W=4: about 1 kOhm at ss_cold, far below the 10 kOhm VREF source
xrefbus  SBUS  REFBUS VREF AVSS sky130_fd_pr__nfet_01v8      W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Column source
* ------------------------------------------------------------------------------
* twice the W=8 L=1 bias diode for 20 uA
xcolsrc  COL   VBP    AVDD AVDD sky130_fd_pr__pfet_01v8      W=16 L=1    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Park follower
* ------------------------------------------------------------------------------
* Gate at VREF, and 10 % wider than the cell follower, so COL rests at the level
* of a re-sampled cell (VREF less the 12 to 15 mV re-sample pedestal). The idle
* hold nodes then see no COL step when the first read starts.
xpark    PDRAIN VREF  COL  COL  sky130_fd_pr__pfet_01v8_lvt  W=3.3 L=0.35 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* same size as the cell's mux switch
xparksw  PDRAIN PARK  AVSS AVSS sky130_fd_pr__nfet_01v8      W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sample_array
