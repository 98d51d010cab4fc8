v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Bias mirrors, replica leg, VREF and VCM} 0 -260 0 0 0.4 0.4 {}
T {master mirrors} 200 -200 0 0 0.25 0.25 {}
T {VBN master, 10 uA} 260 -40 0 0 0.25 0.25 {}
T {closes the diode, carries no DC} 560 -40 0 0 0.25 0.25 {}
T {takes IBIAS while off} 860 -40 0 0 0.25 0.25 {}
T {VBN to AVSS while off} 1160 -40 0 0 0.25 0.25 {}
T {10 uA into the VBP diode} 260 160 0 0 0.25 0.25 {}
T {VBP master, 10 uA} 560 160 0 0 0.25 0.25 {}
T {VBP to AVDD while off} 860 160 0 0 0.25 0.25 {}
T {replica leg} 200 400 0 0 0.25 0.25 {}
T {100 uA, 0.3 V source-drain left at ss_cold} 260 560 0 0 0.25 0.25 {}
T {follower copy, 1/20 of its units at the same density} 560 560 0 0 0.25 0.25 {}
T {sets VREF with 50 uA, wide for matching} 840 560 0 0 0.25 0.25 {}
T {decap, small enough for 0.1 mV recovery in 100 ns} 1140 560 0 0 0.25 0.25 {}
T {common mode} 200 800 0 0 0.25 0.25 {}
T {top enable, 0.6 kOhm} 260 960 0 0 0.25 0.25 {}
T {half of the AVDD/2 divider} 540 960 0 0 0.25 0.25 {}
T {matched lower half} 840 960 0 0 0.25 0.25 {}
T {bottom enable, sized like the top one} 1160 960 0 0 0.25 0.25 {}
T {1 pF, holds VCM against OTA kick-back} 1440 960 0 0 0.25 0.25 {}
T {VBN wire to the other blocks} 1440 -40 0 0 0.25 0.25 {}
T {VBP wire to the other blocks} 1440 160 0 0 0.25 0.25 {}
T {VREF wire to the refbus switch} 1440 560 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 -130 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} 40 -100 0 0 {name=p2 lab=BUSY_A}
C {devices/ipin.sym} 40 -70 0 0 {name=p3 lab=BUSY_A_B}
C {devices/opin.sym} 40 -40 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 40 -10 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 40 20 0 0 {name=p6 lab=VPRE}
C {devices/opin.sym} 40 50 0 0 {name=p7 lab=VREF}
C {devices/opin.sym} 40 80 0 0 {name=p8 lab=VCM}
C {devices/iopin.sym} 40 110 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} 40 140 0 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=AVSS}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 lab=BUSY_A}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 520 30 2 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 520 0 2 0 {name=l8 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=BUSY_A_B}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=AVSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 lab=BUSY_A_B}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l15 lab=AVSS}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l16 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 220 170 2 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 220 230 2 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 220 200 2 0 {name=l20 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M6 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 520 170 2 0 {name=l22 lab=AVDD}
C {devices/lab_pin.sym} 520 230 2 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 520 200 2 0 {name=l24 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l25 lab=BUSY_A}
C {devices/lab_pin.sym} 820 170 2 0 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 820 230 2 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 820 200 2 0 {name=l28 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M8 L=1 W=8 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 220 570 2 0 {name=l30 lab=AVDD}
C {devices/lab_pin.sym} 220 630 2 0 {name=l31 lab=VPRE}
C {devices/lab_pin.sym} 220 600 2 0 {name=l32 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l33 lab=VPRE}
C {devices/lab_pin.sym} 520 570 2 0 {name=l34 lab=VPRE}
C {devices/lab_pin.sym} 520 630 2 0 {name=l35 lab=VREF}
C {devices/lab_pin.sym} 520 600 2 0 {name=l36 lab=AVSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=R1 L=18.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 lab=AVSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l39 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C1 model=cap_mim_m3_1 W=38.58 L=38.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l40 lab=VREF}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l41 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l42 lab=BUSY_A_B}
C {devices/lab_pin.sym} 220 970 2 0 {name=l43 lab=AVDD}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l44 lab=VT}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l45 lab=AVDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1000 0 0 {name=R2 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 0 0 {name=l46 lab=VT}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l47 lab=VCM}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l48 lab=AVSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1000 0 0 {name=R3 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l49 lab=VCM}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l50 lab=VB}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l51 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l52 lab=BUSY_A}
C {devices/lab_pin.sym} 1120 970 2 0 {name=l53 lab=VB}
C {devices/lab_pin.sym} 1120 1030 2 0 {name=l54 lab=AVSS}
C {devices/lab_pin.sym} 1120 1000 2 0 {name=l55 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l56 lab=VCM}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l57 lab=AVSS}
C {devices/parax_cap.sym} 1400 0 0 0 {name=C3 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 -10 0 0 {name=l58 lab=VBN}
C {devices/parax_cap.sym} 1400 200 0 0 {name=C4 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l59 lab=VBP}
C {devices/parax_cap.sym} 1400 600 0 0 {name=C5 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l60 lab=VREF}
