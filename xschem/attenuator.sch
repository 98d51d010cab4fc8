v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {attenuator.sch  Two-range capacitive divider onto N1} 0 -260 0 0 0.4 0.4 {}
T {Ctop 0.4 pF, bottom plate on the driven rail} 240 -40 0 0 0.25 0.25 {}
T {Cbot 0.27 pF, 0.40 with the 0.34 pF that N1 carries at tt} 540 -40 0 0 0.25 0.25 {}
T {Cr2 1.01 pF, 0.20 on range 2 through the switch} 840 -40 0 0 0.25 0.25 {}
T {range switch, 40 Ohm at ss_cold, 20 ps with Cr2 in series} 860 160 0 0 0.25 0.25 {}
T {N1 wire to the buffer} 1140 -40 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -130 0 0 {name=p1 lab=VPROBE}
C {devices/opin.sym} 40 -100 0 0 {name=p2 lab=N1}
C {devices/ipin.sym} 40 -70 0 0 {name=p3 lab=RANGE_R2}
C {devices/iopin.sym} 40 -40 0 0 {name=p4 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=VPROBE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=11.38 L=11.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l3 lab=N1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l4 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.33 L=22.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l7 lab=RANGE_R2}
C {devices/lab_pin.sym} 820 170 2 0 {name=l8 lab=R2}
C {devices/lab_pin.sym} 820 230 2 0 {name=l9 lab=AVSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l10 lab=AVSS}
C {devices/parax_cap.sym} 1100 0 0 0 {name=C4 gnd=AVSS value=5f m=1}
C {devices/lab_pin.sym} 1100 -10 0 0 {name=l11 lab=N1}
