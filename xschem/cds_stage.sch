v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_stage.sch  CDS capacitors and clamp switch} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -230 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} 40 -200 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 40 -170 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 40 -140 0 0 {name=p4 lab=CLAMP}
C {devices/ipin.sym} 40 -110 0 0 {name=p5 lab=CLAMP_B}
C {devices/iopin.sym} 40 -80 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} 40 -50 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l1 lab=INN}
C {devices/lab_pin.sym} 200 30 2 0 {name=l2 lab=COL}
T {three units of C2 for a gain of 3, bottom plate on COL} 240 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 2 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 200 230 2 0 {name=l4 lab=OUT}
T {0.2 pF unit, bottom plate on OUT} 240 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 lab=CLAMP}
C {devices/lab_pin.sym} 620 0 2 0 {name=l6 lab=AVSS}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 620 30 2 0 {name=l8 lab=OUT}
T {conducts at tt and ff and cancels part of the PMOS injection} 660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=0.35 W=30 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l9 lab=CLAMP_B}
C {devices/lab_pin.sym} 620 200 2 0 {name=l10 lab=AVDD}
C {devices/lab_pin.sym} 620 170 2 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 620 230 2 0 {name=l12 lab=OUT}
T {carries the clamp at ss_cold, under 1 kOhm at VCM} 660 190 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 900 10 0 0 {name=C3 gnd=AVSS value=30f m=1}
C {devices/lab_pin.sym} 900 0 2 0 {name=l13 lab=OUT}
T {OUT route to the ADC pad ring} 940 0 0 0 0.25 0.25 {}
