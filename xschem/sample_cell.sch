v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_cell.sch  Hold switch, hold capacitor and column follower} 0 -300 0 0 0.4 0.4 {}
T {hold switch, 2 x 4/0.15: cell 0 tracks in about 170 ps at ss_cold with 19 cells on SBUS,
hold on the shared middle drain for the least junction} 160 -190 0 0 0.25 0.25 {}
T {0.3 pF hold, kT/C and gate-charge term} 420 30 0 0 0.25 0.25 {}
T {lvt for COL headroom at ss_cold, small area for the gate-charge term} 660 -30 0 0 0.25 0.25 {}
T {mux in the drain, 20 uA drops under 50 mV} 660 190 0 0 0.25 0.25 {}
N 60 300 400 300 {lab=AVSS}
N 400 300 620 300 {lab=AVSS}
N 620 300 700 300 {lab=AVSS}
N 400 70 400 300 {lab=AVSS}
N 620 200 620 230 {lab=AVSS}
N 620 230 620 300 {lab=AVSS}
N 220 0 240 0 {lab=AVSS}
N 60 80 220 80 {lab=SBUS}
N 220 80 220 30 {lab=SBUS}
N 60 0 180 0 {lab=S}
N 220 -30 220 -80 {lab=HOLD}
N 220 -80 310 -80 {lab=HOLD}
N 310 -80 400 -80 {lab=HOLD}
N 400 -80 500 -80 {lab=HOLD}
N 500 -80 500 0 {lab=HOLD}
N 500 0 580 0 {lab=HOLD}
N 400 -80 400 10 {lab=HOLD}
N 620 0 620 -30 {lab=COL}
N 620 -30 620 -80 {lab=COL}
N 620 -80 780 -80 {lab=COL}
N 620 30 620 100 {lab=DRAIN}
N 620 100 620 170 {lab=DRAIN}
N 500 200 580 200 {lab=MUX}
C {devices/ipin.sym} 60 80 0 0 {name=p1 lab=SBUS}
C {devices/ipin.sym} 60 0 0 0 {name=p2 lab=S}
C {devices/ipin.sym} 500 200 0 0 {name=p3 lab=MUX}
C {devices/iopin.sym} 780 -80 0 0 {name=p4 lab=COL}
C {devices/iopin.sym} 60 300 2 0 {name=p5 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 40 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 2 0 {name=l1 lab=AVSS}
C {devices/lab_wire.sym} 310 -80 0 0 {name=l2 lab=HOLD}
C {devices/lab_pin.sym} 620 100 2 0 {name=l3 lab=DRAIN}
