v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_cell.sch  Hold switch, hold capacitor and column follower} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -230 0 0 {name=p1 lab=SBUS}
C {devices/ipin.sym} 40 -200 0 0 {name=p2 lab=S}
C {devices/ipin.sym} 40 -170 0 0 {name=p3 lab=MUX}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=COL}
C {devices/iopin.sym} 40 -110 0 0 {name=p5 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} 220 0 2 0 {name=l2 lab=AVSS}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 220 30 2 0 {name=l4 lab=SBUS}
T {hold switch, 2 x 4/0.15: cell 0 tracks in about 170 ps at ss_cold with 19 cells on SBUS,
hold on the shared middle drain for the least junction} 260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 2 0 {name=l5 lab=HOLD}
C {devices/lab_pin.sym} 200 230 2 0 {name=l6 lab=AVSS}
T {0.3 pF hold, kT/C and gate-charge term} 240 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=HOLD}
C {devices/lab_pin.sym} 620 0 2 0 {name=l8 lab=COL}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l9 lab=COL}
C {devices/lab_pin.sym} 620 30 2 0 {name=l10 lab=DRAIN}
T {lvt for COL headroom at ss_cold, small area for the gate-charge term} 660 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l11 lab=MUX}
C {devices/lab_pin.sym} 620 200 2 0 {name=l12 lab=AVSS}
C {devices/lab_pin.sym} 620 170 2 0 {name=l13 lab=DRAIN}
C {devices/lab_pin.sym} 620 230 2 0 {name=l14 lab=AVSS}
T {mux in the drain, 20 uA drops under 50 mV} 660 190 0 0 0.25 0.25 {}
