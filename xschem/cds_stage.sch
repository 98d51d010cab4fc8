v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_stage.sch  CDS capacitors and clamp switch} 0 -300 0 0 0.4 0.4 {}
T {three units of C2 for a gain of 3, bottom plate on COL} 100 80 0 0 0.25 0.25 {}
T {0.2 pF unit, bottom plate on OUT} 450 -160 0 0 0.25 0.25 {}
T {conducts at tt and ff and cancels part of the PMOS injection} 620 85 0 0 0.25 0.25 {}
T {carries the clamp at ss_cold, under 1 kOhm at VCM} 620 215 0 0 0.25 0.25 {}
T {OUT route to the ADC pad ring} 720 0 0 0 0.25 0.25 {}
N 60 50 170 50 {lab=COL}
N 230 50 400 50 {lab=INN}
N 400 -140 400 -100 {lab=INN}
N 400 -100 400 50 {lab=INN}
N 400 50 400 200 {lab=INN}
N 340 -140 400 -140 {lab=INN}
N 400 -100 470 -100 {lab=INN}
N 400 50 470 50 {lab=INN}
N 400 200 470 200 {lab=INN}
N 600 -100 600 50 {lab=OUT}
N 600 50 600 200 {lab=OUT}
N 600 50 700 50 {lab=OUT}
N 700 50 780 50 {lab=OUT}
N 530 -100 600 -100 {lab=OUT}
N 530 50 600 50 {lab=OUT}
N 530 200 600 200 {lab=OUT}
N 440 110 500 110 {lab=CLAMP}
N 500 110 500 90 {lab=CLAMP}
N 440 260 500 260 {lab=CLAMP_B}
N 500 260 500 240 {lab=CLAMP_B}
N 500 50 500 20 {lab=AVSS}
N 500 200 500 170 {lab=AVDD}
C {devices/iopin.sym} 60 50 2 0 {name=p1 lab=COL}
C {devices/iopin.sym} 340 -140 2 0 {name=p2 lab=INN}
C {devices/iopin.sym} 780 50 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 440 110 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 440 260 0 0 {name=p5 lab=CLAMP_B}
C {devices/iopin.sym} 60 -220 2 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} 60 -190 2 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 50 1 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 3 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 70 3 0 {name=M1 L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 220 3 0 {name=M2 L=0.35 W=30 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/parax_cap.sym} 700 60 0 0 {name=C3 gnd=AVSS value=30f m=1}
C {devices/lab_pin.sym} 500 20 1 0 {name=l1 lab=AVSS}
C {devices/lab_pin.sym} 500 170 1 0 {name=l2 lab=AVDD}
