v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Two-stage Miller OTA with NMOS input} 0 -260 0 0 0.4 0.4 {}
T {input pair, lvt keeps the tail above 0.15 V at ss_cold} 460 130 0 0 0.25 0.25 {}
T {lvt load leaves the pair drain headroom at ss_cold} 460 -30 0 0 0.25 0.25 {}
T {tail, units of the W=2 L=1 VBO master} 380 290 0 0 0.25 0.25 {}
T {second stage, load units in the ratio of the currents} 1140 -30 0 0 0.25 0.25 {}
T {output sink, units of the VBO master} 1140 310 0 0 0.25 0.25 {}
T {nulling resistor near 1/gm of M6} 720 230 0 0 0.25 0.25 {}
T {Miller capacitor, bottom plate on OUT} 930 150 0 0 0.25 0.25 {}
N 100 -100 280 -100 {lab=AVDD}
N 280 -100 420 -100 {lab=AVDD}
N 420 -100 1120 -100 {lab=AVDD}
N 1120 -100 1160 -100 {lab=AVDD}
N 100 400 350 400 {lab=AVSS}
N 350 400 1120 400 {lab=AVSS}
N 1120 400 1160 400 {lab=AVSS}
N 280 0 280 -30 {lab=AVDD}
N 280 -30 280 -100 {lab=AVDD}
N 420 0 420 -30 {lab=AVDD}
N 420 -30 420 -100 {lab=AVDD}
N 1120 0 1120 -30 {lab=AVDD}
N 1120 -30 1120 -100 {lab=AVDD}
N 350 300 350 330 {lab=AVSS}
N 350 330 350 400 {lab=AVSS}
N 1120 300 1120 330 {lab=AVSS}
N 1120 330 1120 400 {lab=AVSS}
N 280 160 300 160 {lab=AVSS}
N 420 160 440 160 {lab=AVSS}
N 860 180 860 160 {lab=AVSS}
N 100 160 240 160 {lab=INN}
N 100 100 360 100 {lab=INP}
N 360 100 360 160 {lab=INP}
N 360 160 380 160 {lab=INP}
N 280 30 280 60 {lab=DIODE}
N 280 60 280 130 {lab=DIODE}
N 280 60 320 60 {lab=DIODE}
N 320 60 320 0 {lab=DIODE}
N 320 0 350 0 {lab=DIODE}
N 350 0 380 0 {lab=DIODE}
N 280 190 280 220 {lab=TAIL}
N 280 220 350 220 {lab=TAIL}
N 350 220 385 220 {lab=TAIL}
N 385 220 420 220 {lab=TAIL}
N 420 220 420 190 {lab=TAIL}
N 350 220 350 270 {lab=TAIL}
N 100 300 290 300 {lab=VBO}
N 290 300 310 300 {lab=VBO}
N 290 300 290 240 {lab=VBO}
N 290 240 1060 240 {lab=VBO}
N 1060 240 1060 300 {lab=VBO}
N 1060 300 1080 300 {lab=VBO}
N 420 30 420 80 {lab=FIRST}
N 420 80 420 130 {lab=FIRST}
N 420 80 620 80 {lab=FIRST}
N 620 80 800 80 {lab=FIRST}
N 800 80 1060 80 {lab=FIRST}
N 1060 80 1060 0 {lab=FIRST}
N 1060 0 1080 0 {lab=FIRST}
N 800 80 800 200 {lab=FIRST}
N 800 200 830 200 {lab=FIRST}
N 890 200 920 200 {lab=ZERO}
N 920 200 950 200 {lab=ZERO}
N 1010 200 1120 200 {lab=OUT}
N 1120 200 1220 200 {lab=OUT}
N 1120 30 1120 200 {lab=OUT}
N 1120 200 1120 270 {lab=OUT}
C {devices/ipin.sym} 100 100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 100 160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1220 200 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 100 300 0 0 {name=p4 lab=VBO}
C {devices/iopin.sym} 100 -100 2 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} 100 400 2 0 {name=p6 lab=AVSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 1 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 330 300 0 0 {name=M5 L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M6 L=0.5 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M7 L=1 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 200 3 1 {name=R1 L=15 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 3 0 {name=C1 model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 160 2 0 {name=l1 lab=AVSS}
C {devices/lab_pin.sym} 440 160 2 0 {name=l2 lab=AVSS}
C {devices/lab_pin.sym} 860 160 1 0 {name=l3 lab=AVSS}
C {devices/lab_wire.sym} 350 0 0 0 {name=l4 lab=DIODE}
C {devices/lab_wire.sym} 385 220 0 0 {name=l5 lab=TAIL}
C {devices/lab_wire.sym} 620 80 0 0 {name=l6 lab=FIRST}
C {devices/lab_wire.sym} 920 200 0 0 {name=l7 lab=ZERO}
