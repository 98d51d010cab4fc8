v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {receiver.sch  AVDD buffer for one sequencer line} 0 -300 0 0 0.4 0.4 {}
T {input inverter, minimum length for speed} 140 -220 0 0 0.25 0.25 {}
T {output inverter, 2x to drive gate loads} 420 -220 0 0 0.25 0.25 {}
T {about 20 fF of line to the block it serves} 670 20 0 0 0.25 0.25 {}
N 60 -160 220 -160 {lab=AVDD}
N 220 -160 500 -160 {lab=AVDD}
N 500 -160 600 -160 {lab=AVDD}
N 60 160 220 160 {lab=AVSS}
N 220 160 500 160 {lab=AVSS}
N 500 160 600 160 {lab=AVSS}
N 220 -60 220 -90 {lab=AVDD}
N 220 -90 220 -160 {lab=AVDD}
N 220 60 220 90 {lab=AVSS}
N 220 90 220 160 {lab=AVSS}
N 500 -60 500 -90 {lab=AVDD}
N 500 -90 500 -160 {lab=AVDD}
N 500 60 500 90 {lab=AVSS}
N 500 90 500 160 {lab=AVSS}
N 180 -60 180 0 {lab=IN}
N 180 0 180 60 {lab=IN}
N 60 0 180 0 {lab=IN}
N 220 -30 220 0 {lab=OUT_B}
N 220 0 220 30 {lab=OUT_B}
N 220 0 340 0 {lab=OUT_B}
N 340 0 460 0 {lab=OUT_B}
N 460 -60 460 0 {lab=OUT_B}
N 460 0 460 60 {lab=OUT_B}
N 340 0 340 110 {lab=OUT_B}
N 340 110 380 110 {lab=OUT_B}
N 500 -30 500 0 {lab=OUT}
N 500 0 500 30 {lab=OUT}
N 500 0 640 0 {lab=OUT}
N 640 0 720 0 {lab=OUT}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 720 0 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 380 110 0 0 {name=p3 lab=OUT_B}
C {devices/iopin.sym} 60 -160 2 0 {name=p4 lab=AVDD}
C {devices/iopin.sym} 60 160 2 0 {name=p5 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M4 L=0.15 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/parax_cap.sym} 640 10 0 0 {name=C1 gnd=AVSS value=20f m=1}
