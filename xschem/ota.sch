v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Two-stage Miller OTA with NMOS input} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -230 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -200 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -170 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 40 -140 0 0 {name=p4 lab=VBO}
C {devices/iopin.sym} 40 -110 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} 40 -80 0 0 {name=p6 lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l1 lab=INN}
C {devices/lab_pin.sym} 220 200 2 0 {name=l2 lab=AVSS}
C {devices/lab_pin.sym} 220 170 2 0 {name=l3 lab=DIODE}
C {devices/lab_pin.sym} 220 230 2 0 {name=l4 lab=TAIL}
T {input pair, lvt keeps the tail above 0.15 V at ss_cold} 260 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 520 200 2 0 {name=l6 lab=AVSS}
C {devices/lab_pin.sym} 520 170 2 0 {name=l7 lab=FIRST}
C {devices/lab_pin.sym} 520 230 2 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=DIODE}
C {devices/lab_pin.sym} 220 0 2 0 {name=l10 lab=AVDD}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l11 lab=AVDD}
C {devices/lab_pin.sym} 220 30 2 0 {name=l12 lab=DIODE}
T {lvt load leaves the pair drain headroom at ss_cold} 260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l13 lab=DIODE}
C {devices/lab_pin.sym} 520 0 2 0 {name=l14 lab=AVDD}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l15 lab=AVDD}
C {devices/lab_pin.sym} 520 30 2 0 {name=l16 lab=FIRST}
C {sky130_fd_pr/nfet_01v8.sym} 350 400 0 0 {name=M5 L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 400 0 0 {name=l17 lab=VBO}
C {devices/lab_pin.sym} 370 400 2 0 {name=l18 lab=AVSS}
C {devices/lab_pin.sym} 370 370 2 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 370 430 2 0 {name=l20 lab=AVSS}
T {tail, units of the W=2 L=1 VBO master} 410 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M6 L=0.5 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=FIRST}
C {devices/lab_pin.sym} 920 0 2 0 {name=l22 lab=AVDD}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l23 lab=AVDD}
C {devices/lab_pin.sym} 920 30 2 0 {name=l24 lab=OUT}
T {second stage, load units in the ratio of the currents} 960 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M7 L=1 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l25 lab=VBO}
C {devices/lab_pin.sym} 920 200 2 0 {name=l26 lab=AVSS}
C {devices/lab_pin.sym} 920 170 2 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 920 230 2 0 {name=l28 lab=AVSS}
T {output sink, units of the VBO master} 960 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 400 0 0 {name=R1 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 2 0 {name=l29 lab=FIRST}
C {devices/lab_pin.sym} 700 430 2 0 {name=l30 lab=ZERO}
C {devices/lab_pin.sym} 680 400 0 0 {name=l31 lab=AVSS}
T {nulling resistor near 1/gm of M6} 740 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C1 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 2 0 {name=l32 lab=ZERO}
C {devices/lab_pin.sym} 900 430 2 0 {name=l33 lab=OUT}
T {Miller capacitor, bottom plate on OUT} 940 390 0 0 0.25 0.25 {}
