v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {attenuator.sch  Two-range capacitive divider onto N1} 0 -260 0 0 0.4 0.4 {}
T {Ctop 0.4 pF, bottom plate on the driven rail} 130 -50 0 0 0.25 0.25 {}
T {Cbot 0.27 pF, 0.40 with the 0.34 pF that N1 carries at tt} 380 -90 0 0 0.25 0.25 {}
T {Cr2 1.01 pF, 0.20 on range 2 through the switch} 600 -50 0 0 0.25 0.25 {}
T {range switch, 40 Ohm at ss_cold, 20 ps with Cr2 in series} 660 140 0 0 0.25 0.25 {}
T {N1 wire to the buffer} 830 20 0 0 0.25 0.25 {}
N 60 0 170 0 {lab=VPROBE}
N 230 0 400 0 {lab=N1}
N 400 0 600 0 {lab=N1}
N 600 0 800 0 {lab=N1}
N 800 0 940 0 {lab=N1}
N 60 300 400 300 {lab=AVSS}
N 400 300 620 300 {lab=AVSS}
N 620 300 700 300 {lab=AVSS}
N 400 60 400 300 {lab=AVSS}
N 620 150 620 180 {lab=AVSS}
N 620 180 620 300 {lab=AVSS}
N 600 60 600 90 {lab=R2}
N 600 90 620 90 {lab=R2}
N 620 90 620 105 {lab=R2}
N 620 105 620 120 {lab=R2}
N 500 150 580 150 {lab=RANGE_R2}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=VPROBE}
C {devices/opin.sym} 940 0 0 0 {name=p2 lab=N1}
C {devices/ipin.sym} 500 150 0 0 {name=p3 lab=RANGE_R2}
C {devices/iopin.sym} 60 300 2 0 {name=p4 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 1 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 30 0 0 {name=C2 model=cap_mim_m3_1 W=11.38 L=11.38 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 30 0 0 {name=C3 model=cap_mim_m3_1 W=22.33 L=22.33 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/parax_cap.sym} 800 10 0 0 {name=C4 gnd=AVSS value=5f m=1}
C {devices/lab_pin.sym} 620 105 2 0 {name=l1 lab=R2}
