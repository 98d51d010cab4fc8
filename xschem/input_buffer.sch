v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_buffer.sch  NMOS source follower onto SBUS with precharge} 0 -260 0 0 0.4 0.4 {}
T {follower} 200 -200 0 0 0.25 0.25 {}
T {160 units, about 10 Ohm at 7 mA, so cell 0 tracks 19 hold capacitors in 200 ps} 260 -40 0 0 0.25 0.25 {}
T {precharge and discharge of N1} 200 200 0 0 0.25 0.25 {}
T {takes N1 up to about 0.9 V at the start of the pulse} 260 360 0 0 0.25 0.25 {}
T {lvt, so it still conducts at 1.2 V and -20 C, under 4 kOhm with Cr2} 560 360 0 0 0.25 0.25 {}
T {N1 to AVSS in a few ns} 860 360 0 0 0.25 0.25 {}
T {sink bias, 100 uA local mirror, 1:10 into the sink diode} 200 600 0 0 0.25 0.25 {}
T {ten VBN master units, 100 uA} 260 760 0 0 0.25 0.25 {}
T {leg enable, no current while the sink is off} 260 960 0 0 0.25 0.25 {}
T {local PMOS diode, 10 units at 100 uA} 560 760 0 0 0.25 0.25 {}
T {1 mA into the sink diode} 560 960 0 0 0.25 0.25 {}
T {turns M8 off} 860 760 0 0 0.25 0.25 {}
T {sink} 200 1200 0 0 0.25 0.25 {}
T {sink diode, 10 units at 1 mA, so SBUS's swing through the sink's Cgd barely moves the sink gate and the follower keeps its gain at 100 MHz} 260 1360 0 0 0.25 0.25 {}
T {6.9 mA at tt, within 5 % down to 0.25 V on SBUS at ss_cold} 560 1360 0 0 0.25 0.25 {}
T {holds the sink off} 860 1360 0 0 0.25 0.25 {}
T {N1 wire} 1140 -40 0 0 0.25 0.25 {}
T {sink gate wire} 1140 160 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -130 0 0 {name=p1 lab=N1}
C {devices/opin.sym} 40 -100 0 0 {name=p2 lab=SBUS}
C {devices/ipin.sym} 40 -70 0 0 {name=p3 lab=VPRE}
C {devices/ipin.sym} 40 -40 0 0 {name=p4 lab=PRECHARGE}
C {devices/ipin.sym} 40 -10 0 0 {name=p5 lab=PRECHARGE_B}
C {devices/ipin.sym} 40 20 0 0 {name=p6 lab=DISCHARGE}
C {devices/ipin.sym} 40 50 0 0 {name=p7 lab=SINK_EN}
C {devices/ipin.sym} 40 80 0 0 {name=p8 lab=SINK_EN_B}
C {devices/ipin.sym} 40 110 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} 40 140 0 0 {name=p10 lab=AVDD}
C {devices/iopin.sym} 40 170 0 0 {name=p11 lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=160
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=SBUS}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l5 lab=PRECHARGE}
C {devices/lab_pin.sym} 220 370 2 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 220 430 2 0 {name=l7 lab=VPRE}
C {devices/lab_pin.sym} 220 400 2 0 {name=l8 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M3 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l9 lab=PRECHARGE_B}
C {devices/lab_pin.sym} 520 370 2 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 520 430 2 0 {name=l11 lab=VPRE}
C {devices/lab_pin.sym} 520 400 2 0 {name=l12 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l13 lab=DISCHARGE}
C {devices/lab_pin.sym} 820 370 2 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 820 430 2 0 {name=l15 lab=AVSS}
C {devices/lab_pin.sym} 820 400 2 0 {name=l16 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M5 L=1 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 220 770 2 0 {name=l18 lab=NA}
C {devices/lab_pin.sym} 220 830 2 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 220 800 2 0 {name=l20 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l21 lab=SINK_EN}
C {devices/lab_pin.sym} 220 970 2 0 {name=l22 lab=VPM}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l23 lab=NA}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l24 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M7 L=1 W=8 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=l25 lab=VPM}
C {devices/lab_pin.sym} 520 770 2 0 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 520 830 2 0 {name=l27 lab=VPM}
C {devices/lab_pin.sym} 520 800 2 0 {name=l28 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M8 L=1 W=8 nf=1 mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l29 lab=VPM}
C {devices/lab_pin.sym} 520 970 2 0 {name=l30 lab=AVDD}
C {devices/lab_pin.sym} 520 1030 2 0 {name=l31 lab=VSG}
C {devices/lab_pin.sym} 520 1000 2 0 {name=l32 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l33 lab=SINK_EN}
C {devices/lab_pin.sym} 820 770 2 0 {name=l34 lab=AVDD}
C {devices/lab_pin.sym} 820 830 2 0 {name=l35 lab=VPM}
C {devices/lab_pin.sym} 820 800 2 0 {name=l36 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M10 L=0.5 W=5 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l37 lab=VSG}
C {devices/lab_pin.sym} 220 1370 2 0 {name=l38 lab=VSG}
C {devices/lab_pin.sym} 220 1430 2 0 {name=l39 lab=AVSS}
C {devices/lab_pin.sym} 220 1400 2 0 {name=l40 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=M11 L=0.5 W=5 nf=1 mult=75
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l41 lab=VSG}
C {devices/lab_pin.sym} 520 1370 2 0 {name=l42 lab=SBUS}
C {devices/lab_pin.sym} 520 1430 2 0 {name=l43 lab=AVSS}
C {devices/lab_pin.sym} 520 1400 2 0 {name=l44 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l45 lab=SINK_EN_B}
C {devices/lab_pin.sym} 820 1370 2 0 {name=l46 lab=VSG}
C {devices/lab_pin.sym} 820 1430 2 0 {name=l47 lab=AVSS}
C {devices/lab_pin.sym} 820 1400 2 0 {name=l48 lab=AVSS}
C {devices/parax_cap.sym} 1100 0 0 0 {name=C1 gnd=AVSS value=10f m=1}
C {devices/lab_pin.sym} 1100 -10 0 0 {name=l49 lab=N1}
C {devices/parax_cap.sym} 1100 200 0 0 {name=C2 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l50 lab=VSG}
