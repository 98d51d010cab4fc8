v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_buffer.sch  NMOS source follower onto SBUS with precharge} 0 -320 0 0 0.4 0.4 {}
T {follower} 960 -140 0 0 0.25 0.25 {}
T {160 units, about 10 Ohm at 7 mA, so cell 0 tracks 19 hold capacitors in 200 ps} 1060 -20 0 0 0.25 0.25 {}
T {precharge and discharge of N1} 100 -130 0 0 0.25 0.25 {}
T {takes N1 up to about 0.9 V at the start of the pulse} 100 145 0 0 0.25 0.25 {}
T {lvt, so it still conducts at 1.2 V and -20 C, under 4 kOhm with Cr2} 100 168 0 0 0.25 0.25 {}
T {N1 to AVSS in a few ns} 700 50 0 0 0.25 0.25 {}
T {sink bias, 100 uA local mirror, 1:10 into the sink diode} 100 235 0 0 0.25 0.25 {}
T {ten VBN master units, 100 uA} 260 650 0 0 0.25 0.25 {}
T {leg enable, no current while the sink is off} 290 500 0 0 0.25 0.25 {}
T {local PMOS diode, 10 units at 100 uA} 270 400 0 0 0.25 0.25 {}
T {1 mA into the sink diode} 540 400 0 0 0.25 0.25 {}
T {turns M8 off} -100 400 0 0 0.25 0.25 {}
T {sink} 1000 480 0 0 0.25 0.25 {}
T {sink diode, 10 units at 1 mA, so SBUS's swing through the sink's Cgd barely moves the sink gate and the follower keeps its gain at 100 MHz} 300 770 0 0 0.25 0.25 {}
T {6.9 mA at tt, within 5 % down to 0.25 V on SBUS at ss_cold} 1160 620 0 0 0.25 0.25 {}
T {holds the sink off} 740 620 0 0 0.25 0.25 {}
T {N1 wire} 820 10 0 0 0.25 0.25 {}
T {sink gate wire} 820 550 0 0 0.25 0.25 {}
N 60 -200 1020 -200 {lab=AVDD}
N 1020 -200 1060 -200 {lab=AVDD}
N 1020 -30 1020 -200 {lab=AVDD}
N 60 200 660 200 {lab=AVSS}
N 660 200 700 200 {lab=AVSS}
N 660 60 660 90 {lab=AVSS}
N 660 90 660 200 {lab=AVSS}
N 220 60 240 60 {lab=AVSS}
N 420 60 440 60 {lab=AVDD}
N 1020 0 1040 0 {lab=AVSS}
N 60 0 220 0 {lab=N1}
N 220 0 420 0 {lab=N1}
N 420 0 660 0 {lab=N1}
N 660 0 800 0 {lab=N1}
N 800 0 980 0 {lab=N1}
N 220 0 220 30 {lab=N1}
N 420 0 420 30 {lab=N1}
N 660 0 660 30 {lab=N1}
N 60 130 220 130 {lab=VPRE}
N 220 130 420 130 {lab=VPRE}
N 220 90 220 130 {lab=VPRE}
N 420 90 420 130 {lab=VPRE}
N 120 60 180 60 {lab=PRECHARGE}
N 320 60 380 60 {lab=PRECHARGE_B}
N 560 60 620 60 {lab=DISCHARGE}
N 1020 30 1020 100 {lab=SBUS}
N 1020 100 1120 100 {lab=SBUS}
N 1120 100 1240 100 {lab=SBUS}
N 1120 100 1120 610 {lab=SBUS}
N 40 300 120 300 {lab=AVDD}
N 120 300 220 300 {lab=AVDD}
N 220 300 520 300 {lab=AVDD}
N 520 300 560 300 {lab=AVDD}
N 40 740 220 740 {lab=AVSS}
N 220 740 520 740 {lab=AVSS}
N 520 740 720 740 {lab=AVSS}
N 720 740 1120 740 {lab=AVSS}
N 1120 740 1160 740 {lab=AVSS}
N 120 380 120 350 {lab=AVDD}
N 120 350 120 300 {lab=AVDD}
N 220 380 220 350 {lab=AVDD}
N 220 350 220 300 {lab=AVDD}
N 520 380 520 350 {lab=AVDD}
N 520 350 520 300 {lab=AVDD}
N 220 640 220 670 {lab=AVSS}
N 220 670 220 740 {lab=AVSS}
N 520 640 520 670 {lab=AVSS}
N 520 670 520 740 {lab=AVSS}
N 720 640 720 670 {lab=AVSS}
N 720 670 720 740 {lab=AVSS}
N 1120 640 1120 670 {lab=AVSS}
N 1120 670 1120 740 {lab=AVSS}
N 220 540 240 540 {lab=AVSS}
N 0 640 180 640 {lab=VBN}
N 0 540 60 540 {lab=SINK_EN}
N 60 540 180 540 {lab=SINK_EN}
N 60 540 60 380 {lab=SINK_EN}
N 60 380 80 380 {lab=SINK_EN}
N 220 570 220 590 {lab=NA}
N 220 590 220 610 {lab=NA}
N 220 410 220 450 {lab=VPM}
N 220 450 220 510 {lab=VPM}
N 120 410 120 450 {lab=VPM}
N 120 450 220 450 {lab=VPM}
N 220 450 260 450 {lab=VPM}
N 260 450 260 380 {lab=VPM}
N 260 380 370 380 {lab=VPM}
N 370 380 480 380 {lab=VPM}
N 520 410 520 540 {lab=VSG}
N 520 540 520 610 {lab=VSG}
N 520 540 560 540 {lab=VSG}
N 560 540 720 540 {lab=VSG}
N 720 540 800 540 {lab=VSG}
N 800 540 900 540 {lab=VSG}
N 900 540 1060 540 {lab=VSG}
N 1060 540 1060 640 {lab=VSG}
N 1060 640 1080 640 {lab=VSG}
N 560 640 560 540 {lab=VSG}
N 720 610 720 540 {lab=VSG}
N 620 640 680 640 {lab=SINK_EN_B}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=N1}
C {devices/opin.sym} 1240 100 0 0 {name=p2 lab=SBUS}
C {devices/ipin.sym} 60 130 0 0 {name=p3 lab=VPRE}
C {devices/ipin.sym} 120 60 0 0 {name=p4 lab=PRECHARGE}
C {devices/ipin.sym} 320 60 0 0 {name=p5 lab=PRECHARGE_B}
C {devices/ipin.sym} 560 60 0 0 {name=p6 lab=DISCHARGE}
C {devices/ipin.sym} 0 540 0 0 {name=p7 lab=SINK_EN}
C {devices/ipin.sym} 620 640 0 0 {name=p8 lab=SINK_EN_B}
C {devices/ipin.sym} 0 640 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} 60 -200 2 0 {name=p10 lab=AVDD}
C {devices/iopin.sym} 60 200 2 0 {name=p11 lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=160
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 0 {name=M3 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M5 L=1 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 380 0 1 {name=M7 L=1 W=8 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=M8 L=1 W=8 nf=1 mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 1 {name=M10 L=0.5 W=5 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=M11 L=0.5 W=5 nf=1 mult=75
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/parax_cap.sym} 800 10 0 0 {name=C1 gnd=AVSS value=10f m=1}
C {devices/parax_cap.sym} 800 550 0 0 {name=C2 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 240 60 2 0 {name=l1 lab=AVSS}
C {devices/lab_pin.sym} 440 60 2 0 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l3 lab=AVSS}
C {devices/lab_pin.sym} 40 300 0 0 {name=l4 lab=AVDD}
C {devices/lab_pin.sym} 40 740 0 0 {name=l5 lab=AVSS}
C {devices/lab_pin.sym} 240 540 2 0 {name=l6 lab=AVSS}
C {devices/lab_pin.sym} 220 590 2 0 {name=l7 lab=NA}
C {devices/lab_wire.sym} 370 380 0 0 {name=l8 lab=VPM}
C {devices/lab_wire.sym} 900 540 0 0 {name=l9 lab=VSG}
