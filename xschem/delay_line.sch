v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line.sch  Starved-inverter strobe line and switch drivers} 0 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=FIRE}
C {devices/ipin.sym} 40 -350 0 0 {name=p2 lab=ARM}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=ARM_B}
C {devices/ipin.sym} 200 -320 0 0 {name=p11 lab=OPEN}
C {devices/ipin.sym} 40 -290 0 0 {name=p4 lab=RESAMPLE_B[15:0]}
C {devices/ipin.sym} 40 -260 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 40 -230 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 40 -200 0 0 {name=p7 lab=S[15:0]}
C {devices/opin.sym} 40 -170 0 0 {name=p8 lab=SD[2:0]}
C {devices/iopin.sym} 40 -140 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} 40 -110 0 0 {name=p10 lab=AVSS}
T {local bias, on only while armed} 340 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MB1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l3 lab=AVDD}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l4 lab=BIAS_N_M}
T {2x VBP, feeds the local n diode} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l5 lab=ARM_B}
C {devices/lab_pin.sym} 420 -80 2 0 {name=l6 lab=AVDD}
C {devices/lab_pin.sym} 420 -110 2 0 {name=l7 lab=BIAS_N_M}
C {devices/lab_pin.sym} 420 -50 2 0 {name=l8 lab=VBN_L}
T {arm switch} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MB3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 140 0 0 {name=l9 lab=VBN_L}
C {devices/lab_pin.sym} 420 140 2 0 {name=l10 lab=AVSS}
C {devices/lab_pin.sym} 420 110 2 0 {name=l11 lab=VBN_L}
C {devices/lab_pin.sym} 420 170 2 0 {name=l12 lab=AVSS}
T {local n diode, matches MN1/MN3} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 140 0 0 {name=l13 lab=ARM_B}
C {devices/lab_pin.sym} 680 140 2 0 {name=l14 lab=AVSS}
C {devices/lab_pin.sym} 680 110 2 0 {name=l15 lab=VBN_L}
C {devices/lab_pin.sym} 680 170 2 0 {name=l16 lab=AVSS}
T {parks VBN_L at AVSS} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 140 0 0 {name=MB5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 140 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 940 140 2 0 {name=l18 lab=AVSS}
C {devices/lab_pin.sym} 940 110 2 0 {name=l19 lab=BIAS_P_M}
C {devices/lab_pin.sym} 940 170 2 0 {name=l20 lab=AVSS}
T {2x VBN, feeds the local p diode} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l21 lab=ARM}
C {devices/lab_pin.sym} 940 -80 2 0 {name=l22 lab=AVSS}
C {devices/lab_pin.sym} 940 -110 2 0 {name=l23 lab=VBP_L}
C {devices/lab_pin.sym} 940 -50 2 0 {name=l24 lab=BIAS_P_M}
T {arm switch} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 0 {name=MB7 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l25 lab=VBP_L}
C {devices/lab_pin.sym} 940 -300 2 0 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 940 -330 2 0 {name=l27 lab=AVDD}
C {devices/lab_pin.sym} 940 -270 2 0 {name=l28 lab=VBP_L}
T {local p diode, matches MP1/MP3} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -300 0 0 {name=MB8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l29 lab=ARM}
C {devices/lab_pin.sym} 1200 -300 2 0 {name=l30 lab=AVDD}
C {devices/lab_pin.sym} 1200 -330 2 0 {name=l31 lab=AVDD}
C {devices/lab_pin.sym} 1200 -270 2 0 {name=l32 lab=VBP_L}
T {parks VBP_L at AVDD} 1120 -380 0 0 0.2 0.2 {}
T {enable: ARM and bias current present} 1640 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MS1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 1720 -300 2 0 {name=l36 lab=AVDD}
C {devices/lab_pin.sym} 1720 -330 2 0 {name=l37 lab=AVDD}
C {devices/lab_pin.sym} 1720 -270 2 0 {name=l38 lab=SENSE_M}
T {1x VBP, 10 uA} 1640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -80 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l39 lab=ARM_B}
C {devices/lab_pin.sym} 1720 -80 2 0 {name=l40 lab=AVDD}
C {devices/lab_pin.sym} 1720 -110 2 0 {name=l41 lab=SENSE_M}
C {devices/lab_pin.sym} 1720 -50 2 0 {name=l42 lab=SENSE}
T {arm switch} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MS3 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l43 lab=AVDD}
C {devices/lab_pin.sym} 1720 140 2 0 {name=l44 lab=AVSS}
C {devices/lab_pin.sym} 1720 110 2 0 {name=l45 lab=SENSE}
C {devices/lab_pin.sym} 1720 170 2 0 {name=l46 lab=SENSE_S}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=MS8 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l900 lab=AVDD}
C {devices/lab_pin.sym} 1720 240 2 0 {name=l901 lab=AVSS}
C {devices/lab_pin.sym} 1720 210 2 0 {name=l902 lab=SENSE_S}
C {devices/lab_pin.sym} 1720 270 2 0 {name=l903 lab=AVSS}
T {long pull-down, a few uA below MS1, two L=10 in series because the ss model has no solution at L=20} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=MS4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l47 lab=SENSE}
C {devices/lab_pin.sym} 1980 -300 2 0 {name=l48 lab=AVDD}
C {devices/lab_pin.sym} 1980 -330 2 0 {name=l49 lab=AVDD}
C {devices/lab_pin.sym} 1980 -270 2 0 {name=l50 lab=EN_B}
T {minimum inverter} 1900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -80 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l51 lab=SENSE}
C {devices/lab_pin.sym} 1980 -80 2 0 {name=l52 lab=AVSS}
C {devices/lab_pin.sym} 1980 -110 2 0 {name=l53 lab=EN_B}
C {devices/lab_pin.sym} 1980 -50 2 0 {name=l54 lab=AVSS}
T {minimum inverter} 1900 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -300 0 0 {name=MS6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -300 0 0 {name=l55 lab=EN_B}
C {devices/lab_pin.sym} 2240 -300 2 0 {name=l56 lab=AVDD}
C {devices/lab_pin.sym} 2240 -330 2 0 {name=l57 lab=AVDD}
C {devices/lab_pin.sym} 2240 -270 2 0 {name=l58 lab=EN}
T {drives 22 reset gates} 2160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -80 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l59 lab=EN_B}
C {devices/lab_pin.sym} 2240 -80 2 0 {name=l60 lab=AVSS}
C {devices/lab_pin.sym} 2240 -110 2 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 2240 -50 2 0 {name=l62 lab=AVSS}
T {drives 22 reset gates} 2160 -160 0 0 0.2 0.2 {}
T {22 taps, bit j of each bus is tap j-3; TAP[3] to TAP[18] are taps 0 to 15} 340 340 0 0 0.3 0.3 {}
T {first starved inverter, output A} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP1[21:0] L=1 W=9.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l66 lab=VBP_L}
C {devices/lab_pin.sym} 420 500 2 0 {name=l67 lab=AVDD}
C {devices/lab_pin.sym} 420 470 2 0 {name=l68 lab=AVDD}
C {devices/lab_pin.sym} 420 530 2 0 {name=l69 lab=PA[21:0]}
T {starver, sets the rise time; sized with the switch load for 500 ps} 340 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MP2[21:0] L=0.25 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 720 0 0 {name=l70 lab=TAP[20:0],FIRE}
C {devices/lab_pin.sym} 420 720 2 0 {name=l71 lab=AVDD}
C {devices/lab_pin.sym} 420 690 2 0 {name=l72 lab=PA[21:0]}
C {devices/lab_pin.sym} 420 750 2 0 {name=l73 lab=A[21:0]}
T {switch, L=0.25 so the thresholds that set each interval match} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 940 0 0 {name=MN2[21:0] L=0.25 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 940 0 0 {name=l74 lab=TAP[20:0],FIRE}
C {devices/lab_pin.sym} 420 940 2 0 {name=l75 lab=AVSS}
C {devices/lab_pin.sym} 420 910 2 0 {name=l76 lab=A[21:0]}
C {devices/lab_pin.sym} 420 970 2 0 {name=l77 lab=NA[21:0]}
T {switch, L=0.25 so the thresholds that set each interval match} 340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MN1[21:0] L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l78 lab=VBN_L}
C {devices/lab_pin.sym} 420 1160 2 0 {name=l79 lab=AVSS}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l80 lab=NA[21:0]}
C {devices/lab_pin.sym} 420 1190 2 0 {name=l81 lab=AVSS}
T {starver, sets the fall time} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 0 0 {name=MP5[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 720 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 680 720 2 0 {name=l83 lab=AVDD}
C {devices/lab_pin.sym} 680 690 2 0 {name=l84 lab=AVDD}
C {devices/lab_pin.sym} 680 750 2 0 {name=l85 lab=A[21:0]}
T {reset high while disabled} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=MP3[21:0] L=1 W=9.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 500 0 0 {name=l86 lab=VBP_L}
C {devices/lab_pin.sym} 940 500 2 0 {name=l87 lab=AVDD}
C {devices/lab_pin.sym} 940 470 2 0 {name=l88 lab=AVDD}
C {devices/lab_pin.sym} 940 530 2 0 {name=l89 lab=PB[21:0]}
T {starver, sets the rise time; sized with the switch load for 500 ps} 860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 720 0 0 {name=MP4[21:0] L=0.25 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=l90 lab=A[21:0]}
C {devices/lab_pin.sym} 940 720 2 0 {name=l91 lab=AVDD}
C {devices/lab_pin.sym} 940 690 2 0 {name=l92 lab=PB[21:0]}
C {devices/lab_pin.sym} 940 750 2 0 {name=l93 lab=TAP[21:0]}
T {switch, L=0.25 so the thresholds that set each interval match} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 940 0 0 {name=MN4[21:0] L=0.25 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 940 0 0 {name=l94 lab=A[21:0]}
C {devices/lab_pin.sym} 940 940 2 0 {name=l95 lab=AVSS}
C {devices/lab_pin.sym} 940 910 2 0 {name=l96 lab=TAP[21:0]}
C {devices/lab_pin.sym} 940 970 2 0 {name=l97 lab=NB[21:0]}
T {switch, L=0.25 so the thresholds that set each interval match} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1160 0 0 {name=MN3[21:0] L=1 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1160 0 0 {name=l98 lab=VBN_L}
C {devices/lab_pin.sym} 940 1160 2 0 {name=l99 lab=AVSS}
C {devices/lab_pin.sym} 940 1130 2 0 {name=l100 lab=NB[21:0]}
C {devices/lab_pin.sym} 940 1190 2 0 {name=l101 lab=AVSS}
T {starver, sets the fall time} 860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 940 0 0 {name=MN5[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 940 0 0 {name=l102 lab=EN_B}
C {devices/lab_pin.sym} 1200 940 2 0 {name=l103 lab=AVSS}
C {devices/lab_pin.sym} 1200 910 2 0 {name=l104 lab=TAP[21:0]}
C {devices/lab_pin.sym} 1200 970 2 0 {name=l105 lab=AVSS}
T {reset low while disabled} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 500 0 0 {name=MP13 L=0.25 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l106 lab=TAP[21]}
C {devices/lab_pin.sym} 1200 500 2 0 {name=l107 lab=AVDD}
C {devices/lab_pin.sym} 1200 470 2 0 {name=l108 lab=AVDD}
C {devices/lab_pin.sym} 1200 530 2 0 {name=l109 lab=END}
T {load of a next stage on tap 18} 1120 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 720 0 0 {name=MN13 L=0.25 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l110 lab=TAP[21]}
C {devices/lab_pin.sym} 1200 720 2 0 {name=l111 lab=AVSS}
C {devices/lab_pin.sym} 1200 690 2 0 {name=l112 lab=END}
C {devices/lab_pin.sym} 1200 750 2 0 {name=l113 lab=AVSS}
T {load of a next stage on tap 18} 1120 640 0 0 0.2 0.2 {}
T {second starved inverter, output TAP} 860 380 0 0 0.2 0.2 {}
T {tap buffers, one gate load on every tap} 1380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=MP6[21:0] L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l116 lab=TAP[21:0]}
C {devices/lab_pin.sym} 1460 500 2 0 {name=l117 lab=AVDD}
C {devices/lab_pin.sym} 1460 470 2 0 {name=l118 lab=AVDD}
C {devices/lab_pin.sym} 1460 530 2 0 {name=l119 lab=TN[21:0]}
T {minimum, same load as a stage} 1380 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MN6[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l120 lab=TAP[21:0]}
C {devices/lab_pin.sym} 1460 720 2 0 {name=l121 lab=AVSS}
C {devices/lab_pin.sym} 1460 690 2 0 {name=l122 lab=TN[21:0]}
C {devices/lab_pin.sym} 1460 750 2 0 {name=l123 lab=AVSS}
T {minimum, same load as a stage} 1380 640 0 0 0.2 0.2 {}
T {strobe gates, bits 18:16 drive the dummies SD[2:0]} 1960 340 0 0 0.3 0.3 {}
T {NAND3 of OPEN, not tap k and ARM} 1960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 500 0 0 {name=MP8[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l132 lab=TN[21:3]}
C {devices/lab_pin.sym} 2040 500 2 0 {name=l133 lab=AVDD}
C {devices/lab_pin.sym} 2040 470 2 0 {name=l134 lab=AVDD}
C {devices/lab_pin.sym} 2040 530 2 0 {name=l135 lab=X[18:0]}
T {pulls X up at the hold edge} 1960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 500 0 0 {name=MP9[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 500 0 0 {name=l136 lab=OPEN}
C {devices/lab_pin.sym} 2300 500 2 0 {name=l137 lab=AVDD}
C {devices/lab_pin.sym} 2300 470 2 0 {name=l138 lab=AVDD}
C {devices/lab_pin.sym} 2300 530 2 0 {name=l139 lab=X[18:0]}
T {same as MP8} 2220 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 500 0 0 {name=MP10[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l140 lab=ARM}
C {devices/lab_pin.sym} 2560 500 2 0 {name=l141 lab=AVDD}
C {devices/lab_pin.sym} 2560 470 2 0 {name=l142 lab=AVDD}
C {devices/lab_pin.sym} 2560 530 2 0 {name=l143 lab=X[18:0]}
T {same as MP8} 2480 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 720 0 0 {name=MN8[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 720 0 0 {name=l144 lab=TN[21:3]}
C {devices/lab_pin.sym} 2040 720 2 0 {name=l145 lab=AVSS}
C {devices/lab_pin.sym} 2040 690 2 0 {name=l146 lab=X[18:0]}
C {devices/lab_pin.sym} 2040 750 2 0 {name=l147 lab=XA[18:0]}
T {stack of three} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 940 0 0 {name=MN9[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 940 0 0 {name=l148 lab=OPEN}
C {devices/lab_pin.sym} 2040 940 2 0 {name=l149 lab=AVSS}
C {devices/lab_pin.sym} 2040 910 2 0 {name=l150 lab=XA[18:0]}
C {devices/lab_pin.sym} 2040 970 2 0 {name=l151 lab=XB[18:0]}
T {stack of three} 1960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1160 0 0 {name=MN10[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l152 lab=ARM}
C {devices/lab_pin.sym} 2040 1160 2 0 {name=l153 lab=AVSS}
C {devices/lab_pin.sym} 2040 1130 2 0 {name=l154 lab=XB[18:0]}
C {devices/lab_pin.sym} 2040 1190 2 0 {name=l155 lab=AVSS}
T {stack of three} 1960 1080 0 0 0.2 0.2 {}
T {NAND2 driver with RESAMPLE_B, about 25 fF of strobe line} 3000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 500 0 0 {name=MP11[18:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 500 0 0 {name=l157 lab=X[18:0]}
C {devices/lab_pin.sym} 3080 500 2 0 {name=l158 lab=AVDD}
C {devices/lab_pin.sym} 3080 470 2 0 {name=l159 lab=AVDD}
C {devices/lab_pin.sym} 3080 530 2 0 {name=l160 lab=SD[2:0],S[15:0]}
T {opens the switch, rise not critical} 3000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 500 0 0 {name=MP12[18:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 500 0 0 {name=l161 lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
C {devices/lab_pin.sym} 3340 500 2 0 {name=l162 lab=AVDD}
C {devices/lab_pin.sym} 3340 470 2 0 {name=l163 lab=AVDD}
C {devices/lab_pin.sym} 3340 530 2 0 {name=l164 lab=PD[2:0],S[15:0]}
T {re-sample path} 3260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 720 0 0 {name=MN11[18:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 720 0 0 {name=l165 lab=X[18:0]}
C {devices/lab_pin.sym} 3080 720 2 0 {name=l166 lab=AVSS}
C {devices/lab_pin.sym} 3080 690 2 0 {name=l167 lab=SD[2:0],S[15:0]}
C {devices/lab_pin.sym} 3080 750 2 0 {name=l168 lab=Y[18:0]}
T {hold edge, fall under 60 ps} 3000 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 940 0 0 {name=MN12[18:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 940 0 0 {name=l169 lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
C {devices/lab_pin.sym} 3080 940 2 0 {name=l170 lab=AVSS}
C {devices/lab_pin.sym} 3080 910 2 0 {name=l171 lab=Y[18:0]}
C {devices/lab_pin.sym} 3080 970 2 0 {name=l172 lab=AVSS}
T {same as MN11} 3000 860 0 0 0.2 0.2 {}
T {dummy strobes: on only when RESAMPLE_0 and RESAMPLE_15 are both asserted, which happens in the cell reset alone, so the dummies are released with the cells} 3500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 500 0 0 {name=MP14[2:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 500 0 0 {name=l904 lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
C {devices/lab_pin.sym} 3600 470 2 0 {name=l905 lab=PD[2:0]}
C {devices/lab_pin.sym} 3600 500 2 0 {name=l906 lab=AVDD}
C {devices/lab_pin.sym} 3600 530 2 0 {name=l907 lab=SD[2:0]}
C {sky130_fd_pr/nfet_01v8.sym} 3580 940 0 0 {name=MN14[2:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 940 0 0 {name=l908 lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
C {devices/lab_pin.sym} 3600 910 2 0 {name=l909 lab=Y[18:16]}
C {devices/lab_pin.sym} 3600 940 2 0 {name=l910 lab=AVSS}
C {devices/lab_pin.sym} 3600 970 2 0 {name=l911 lab=AVSS}
