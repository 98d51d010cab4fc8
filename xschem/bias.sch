v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Bias mirrors, follower replicas, VREF and VCM} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -130 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} 40 -100 0 0 {name=p2 lab=BUSY_A}
C {devices/ipin.sym} 40 -70 0 0 {name=p3 lab=BUSY_A_B}
C {devices/opin.sym} 40 -40 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 40 -10 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 40 20 0 0 {name=p6 lab=VPRE}
C {devices/opin.sym} 40 50 0 0 {name=p7 lab=VREF}
C {devices/opin.sym} 40 80 0 0 {name=p8 lab=VCM}
C {devices/opin.sym} 40 110 0 0 {name=p11 lab=VBO}
C {devices/iopin.sym} 40 140 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} 40 170 0 0 {name=p10 lab=AVSS}
T {master mirrors} 200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 2 0 {name=l3 lab=AVSS}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=AVSS}
T {VBN master, 10 uA} 260 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 lab=BUSY_A}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 520 30 2 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 520 0 2 0 {name=l8 lab=AVSS}
T {closes the diode, carries no DC; W=2 so VBN settles at ss_cold} 560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=BUSY_A_B}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 lab=AVSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 lab=AVSS}
T {takes IBIAS while off} 860 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 lab=BUSY_A_B}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l15 lab=AVSS}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l16 lab=AVSS}
T {VBN to AVSS while off} 1160 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=1 W=2 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 220 170 2 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 220 230 2 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 220 200 2 0 {name=l20 lab=AVSS}
T {70 uA into the VBP diode, seven units so that the OTA master adds no supply} 260 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M6 L=1 W=8 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 520 170 2 0 {name=l22 lab=AVDD}
C {devices/lab_pin.sym} 520 230 2 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 520 200 2 0 {name=l24 lab=AVDD}
T {VBP master, 10 uA per 8/1} 560 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l25 lab=BUSY_A}
C {devices/lab_pin.sym} 820 170 2 0 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 820 230 2 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 820 200 2 0 {name=l28 lab=AVDD}
T {VBP to AVDD while off} 860 160 0 0 0.25 0.25 {}
T {precharge leg} 200 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M8 L=0.5 W=10 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 220 570 2 0 {name=l30 lab=AVDD}
C {devices/lab_pin.sym} 220 630 2 0 {name=l31 lab=VPRE}
C {devices/lab_pin.sym} 220 600 2 0 {name=l32 lab=AVDD}
T {about 8 x 30 uA, refills N1 within the pulse; L=0.5 keeps VBP light} 260 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l33 lab=VPRE}
C {devices/lab_pin.sym} 520 570 2 0 {name=l34 lab=VPRE}
C {devices/lab_pin.sym} 520 630 2 0 {name=l35 lab=VSP}
C {devices/lab_pin.sym} 520 600 2 0 {name=l36 lab=AVSS}
T {4 units, so Vgs9 less the follower's Vgs equals Vgs13 less Vgs14 and SBUS lands on VREF} 560 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=R1[7:0] L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l37 lab=VSP}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 lab=AVSS}
C {devices/lab_pin.sym} 780 600 0 0 {name=l39 lab=AVSS}
T {8 copies of R4} 840 560 0 0 0.25 0.25 {}
T {gate leg} 200 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M12 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l40 lab=VBP}
C {devices/lab_pin.sym} 220 970 2 0 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l42 lab=VG}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l43 lab=AVDD}
T {one unit of the precharge source} 260 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l44 lab=VG}
C {devices/lab_pin.sym} 520 970 2 0 {name=l45 lab=VG}
C {devices/lab_pin.sym} 520 1030 2 0 {name=l46 lab=VSR}
C {devices/lab_pin.sym} 520 1000 2 0 {name=l47 lab=AVSS}
T {one follower unit} 560 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1000 0 0 {name=R4 L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l48 lab=VSR}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l49 lab=AVSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l50 lab=AVSS}
T {sets VREF, about 0.45 V} 840 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l51 lab=VG}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l52 lab=AVSS}
T {0.2 pF, filters the mirror kicks at the precharge edge} 1140 960 0 0 0.25 0.25 {}
T {VREF follower} 200 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=M14 L=0.15 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l53 lab=VG}
C {devices/lab_pin.sym} 220 1370 2 0 {name=l54 lab=AVDD}
C {devices/lab_pin.sym} 220 1430 2 0 {name=l55 lab=VREF}
C {devices/lab_pin.sym} 220 1400 2 0 {name=l56 lab=AVSS}
T {4 follower units at 25 uA, drain on AVDD like the follower} 260 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=M15 L=1 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 520 1370 2 0 {name=l58 lab=VREF}
C {devices/lab_pin.sym} 520 1430 2 0 {name=l59 lab=AVSS}
C {devices/lab_pin.sym} 520 1400 2 0 {name=l60 lab=AVSS}
T {100 uA, 10 copies of the VBN master} 560 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l61 lab=BUSY_A_B}
C {devices/lab_pin.sym} 820 1370 2 0 {name=l62 lab=VREF}
C {devices/lab_pin.sym} 820 1430 2 0 {name=l63 lab=AVSS}
C {devices/lab_pin.sym} 820 1400 2 0 {name=l64 lab=AVSS}
T {VREF to AVSS while off} 860 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l65 lab=VREF}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l66 lab=AVSS}
T {2 pF, takes the refbus and re-sample charge} 1140 1360 0 0 0.25 0.25 {}
T {common mode} 200 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l67 lab=BUSY_A_B}
C {devices/lab_pin.sym} 220 1770 2 0 {name=l68 lab=AVDD}
C {devices/lab_pin.sym} 220 1830 2 0 {name=l69 lab=VT}
C {devices/lab_pin.sym} 220 1800 2 0 {name=l70 lab=AVDD}
T {top enable, 0.6 kOhm} 260 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1800 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l71 lab=VT}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l72 lab=VCM}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l73 lab=AVSS}
T {half of the AVDD/2 divider, 28 kOhm} 540 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1800 0 0 {name=R3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l74 lab=VCM}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l75 lab=VB}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l76 lab=AVSS}
T {matched lower half} 840 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l77 lab=BUSY_A}
C {devices/lab_pin.sym} 1120 1770 2 0 {name=l78 lab=VB}
C {devices/lab_pin.sym} 1120 1830 2 0 {name=l79 lab=AVSS}
C {devices/lab_pin.sym} 1120 1800 2 0 {name=l80 lab=AVSS}
T {bottom enable, sized like the top one} 1160 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1800 0 0 {name=C2 model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l82 lab=AVSS}
T {0.7 pF, 10 ns with the divider} 1440 1760 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1400 0 0 0 {name=C5 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 -10 0 0 {name=l83 lab=VBN}
T {VBN wire to the other blocks} 1440 -40 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1400 200 0 0 {name=C6 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l84 lab=VBP}
T {VBP wire to the other blocks} 1440 160 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1400 1400 0 0 {name=C7 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l85 lab=VREF}
T {VREF wire to the refbus switch} 1440 1360 0 0 0.25 0.25 {}
T {OTA master} 200 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=M17 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l87 lab=VBP}
C {devices/lab_pin.sym} 220 2170 2 0 {name=l88 lab=AVDD}
C {devices/lab_pin.sym} 220 2230 2 0 {name=l89 lab=VBO}
C {devices/lab_pin.sym} 220 2200 2 0 {name=l90 lab=AVDD}
T {one VBP unit, 10 uA into the OTA master} 260 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=M18 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l91 lab=VBO}
C {devices/lab_pin.sym} 520 2170 2 0 {name=l92 lab=VBO}
C {devices/lab_pin.sym} 520 2230 2 0 {name=l93 lab=AVSS}
C {devices/lab_pin.sym} 520 2200 2 0 {name=l94 lab=AVSS}
T {VBO master, the unit of the OTA tail and output sink} 560 2160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l95 lab=BUSY_A_B}
C {devices/lab_pin.sym} 820 2170 2 0 {name=l96 lab=VBO}
C {devices/lab_pin.sym} 820 2230 2 0 {name=l97 lab=AVSS}
C {devices/lab_pin.sym} 820 2200 2 0 {name=l98 lab=AVSS}
T {VBO to AVSS while off} 860 2160 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1400 2200 0 0 {name=C8 gnd=AVSS value=20f m=1}
C {devices/lab_pin.sym} 1400 2190 0 0 {name=l99 lab=VBO}
T {VBO wire to the OTA} 1440 2160 0 0 0.25 0.25 {}
