v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {receiver.sch  AVDD buffer for one sequencer line} 0 -260 0 0 0.4 0.4 {}
T {input inverter, minimum length for speed} 140 -200 0 0 0.25 0.25 {}
T {output inverter, 2x to drive gate loads} 420 -200 0 0 0.25 0.25 {}
T {about 20 fF of line to the block it serves} 620 -200 0 0 0.25 0.25 {}
N 220 -30 220 30 {lab=OUT_B}
N 180 -60 180 60 {lab=IN}
N 500 -30 500 30 {lab=OUT}
N 460 -60 460 60 {lab=OUT_B}
C {devices/ipin.sym} 40 -140 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 40 -110 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 40 -80 0 0 {name=p3 lab=OUT_B}
C {devices/iopin.sym} 40 -50 0 0 {name=p4 lab=AVDD}
C {devices/iopin.sym} 40 -20 0 0 {name=p5 lab=AVSS}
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} 220 -60 2 0 {name=l3 lab=AVDD}
C {devices/lab_pin.sym} 220 90 0 0 {name=l4 lab=AVSS}
C {devices/lab_pin.sym} 220 60 2 0 {name=l5 lab=AVSS}
C {devices/lab_pin.sym} 220 0 2 0 {name=l6 lab=OUT_B}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l7 lab=AVDD}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l8 lab=AVDD}
C {devices/lab_pin.sym} 500 90 0 0 {name=l9 lab=AVSS}
C {devices/lab_pin.sym} 500 60 2 0 {name=l10 lab=AVSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l11 lab=OUT_B}
C {devices/lab_pin.sym} 500 0 2 0 {name=l12 lab=OUT}
C {devices/parax_cap.sym} 640 10 0 0 {name=C1 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 640 0 2 0 {name=l13 lab=OUT}
