v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Bias mirrors, follower replicas, VREF and VCM} 0 -260 0 0 0.4 0.4 {}
T {master mirrors} 200 -60 0 0 0.25 0.25 {}
T {VBN master, 10 uA} 240 280 0 0 0.25 0.25 {}
T {closes the diode, carries no DC; W=2 so VBN settles at ss_cold} 250 30 0 0 0.25 0.25 {}
T {takes IBIAS while off} 20 300 0 0 0.25 0.25 {}
T {VBN to AVSS while off} 440 300 0 0 0.25 0.25 {}
T {70 uA into the VBP diode, seven units so that the OTA master adds no supply} 600 270 0 0 0.25 0.25 {}
T {VBP master, 10 uA per 8/1} 600 40 0 0 0.25 0.25 {}
T {VBP to AVDD while off} 940 60 0 0 0.25 0.25 {}
T {precharge leg} 200 540 0 0 0.25 0.25 {}
T {about 8 x 30 uA, refills N1 within the pulse; L=0.5 keeps VBP light} 260 640 0 0 0.25 0.25 {}
T {4 units, so Vgs9 less the follower's Vgs equals Vgs13 less Vgs14 and SBUS lands on VREF} 460 780 0 0 0.25 0.25 {}
T {8 copies of R4} 640 850 0 0 0.25 0.25 {}
T {gate leg} 200 940 0 0 0.25 0.25 {}
T {one unit of the precharge source} 260 1040 0 0 0.25 0.25 {}
T {one follower unit} 460 1180 0 0 0.25 0.25 {}
T {sets VREF, about 0.45 V} 640 1250 0 0 0.25 0.25 {}
T {0.2 pF, filters the mirror kicks at the precharge edge} 840 1190 0 0 0.25 0.25 {}
T {VREF follower} 200 1340 0 0 0.25 0.25 {}
T {4 follower units at 25 uA, drain on AVDD like the follower} 260 1460 0 0 0.25 0.25 {}
T {100 uA, 10 copies of the VBN master} 300 1650 0 0 0.25 0.25 {}
T {VREF to AVSS while off} 500 1670 0 0 0.25 0.25 {}
T {2 pF, takes the refbus and re-sample charge} 740 1600 0 0 0.25 0.25 {}
T {common mode} 200 1740 0 0 0.25 0.25 {}
T {top enable, 0.6 kOhm} 260 1860 0 0 0.25 0.25 {}
T {half of the AVDD/2 divider, 28 kOhm} 260 1960 0 0 0.25 0.25 {}
T {matched lower half} 260 2070 0 0 0.25 0.25 {}
T {bottom enable, sized like the top one} 260 2180 0 0 0.25 0.25 {}
T {0.7 pF, 10 ns with the divider} 640 2070 0 0 0.25 0.25 {}
T {VBN wire to the other blocks} 860 370 0 0 0.25 0.25 {}
T {VBP wire to the other blocks} 860 175 0 0 0.25 0.25 {}
T {VREF wire to the refbus switch} 880 1570 0 0 0.25 0.25 {}
T {OTA master} 200 2280 0 0 0.25 0.25 {}
T {one VBP unit, 10 uA into the OTA master} 260 2380 0 0 0.25 0.25 {}
T {VBO master, the unit of the OTA tail and output sink} 300 2600 0 0 0.25 0.25 {}
T {VBO to AVSS while off} 620 2560 0 0 0.25 0.25 {}
T {VBO wire to the OTA} 820 2510 0 0 0.25 0.25 {}
N 40 0 760 0 {lab=AVDD}
N 760 0 920 0 {lab=AVDD}
N 920 0 1040 0 {lab=AVDD}
N 40 400 120 400 {lab=AVSS}
N 120 400 220 400 {lab=AVSS}
N 220 400 420 400 {lab=AVSS}
N 420 400 760 400 {lab=AVSS}
N 760 400 1040 400 {lab=AVSS}
N 40 80 120 80 {lab=IBIAS}
N 120 80 220 80 {lab=IBIAS}
N 220 80 320 80 {lab=IBIAS}
N 320 80 320 110 {lab=IBIAS}
N 220 80 220 200 {lab=IBIAS}
N 120 80 120 200 {lab=IBIAS}
N 320 170 320 230 {lab=VBN}
N 260 230 320 230 {lab=VBN}
N 320 230 420 230 {lab=VBN}
N 420 230 460 230 {lab=VBN}
N 460 230 600 230 {lab=VBN}
N 600 230 720 230 {lab=VBN}
N 420 230 420 260 {lab=VBN}
N 460 230 460 340 {lab=VBN}
N 460 340 1000 340 {lab=VBN}
N 1000 340 1100 340 {lab=VBN}
N 760 110 760 150 {lab=VBP}
N 760 150 760 200 {lab=VBP}
N 720 80 700 80 {lab=VBP}
N 700 80 700 150 {lab=VBP}
N 700 150 760 150 {lab=VBP}
N 760 150 920 150 {lab=VBP}
N 920 150 920 110 {lab=VBP}
N 920 150 1000 150 {lab=VBP}
N 1000 150 1100 150 {lab=VBP}
N 120 230 120 260 {lab=AVSS}
N 120 260 120 400 {lab=AVSS}
N 220 230 220 260 {lab=AVSS}
N 220 260 220 400 {lab=AVSS}
N 420 290 420 320 {lab=AVSS}
N 420 320 420 400 {lab=AVSS}
N 760 230 760 260 {lab=AVSS}
N 760 260 760 400 {lab=AVSS}
N 760 80 760 50 {lab=AVDD}
N 760 50 760 0 {lab=AVDD}
N 920 80 920 50 {lab=AVDD}
N 920 50 920 0 {lab=AVDD}
N 80 230 60 230 {lab=BUSY_A_B}
N 280 140 260 140 {lab=BUSY_A}
N 320 140 340 140 {lab=AVSS}
N 380 290 360 290 {lab=BUSY_A_B}
N 880 80 860 80 {lab=BUSY_A}
N 40 600 220 600 {lab=AVDD}
N 220 600 1040 600 {lab=AVDD}
N 40 900 580 900 {lab=AVSS}
N 580 900 600 900 {lab=AVSS}
N 600 900 1040 900 {lab=AVSS}
N 220 680 220 650 {lab=AVDD}
N 220 650 220 600 {lab=AVDD}
N 180 680 160 680 {lab=VBP}
N 220 710 220 750 {lab=VPRE}
N 220 750 360 750 {lab=VPRE}
N 360 750 420 750 {lab=VPRE}
N 420 750 1100 750 {lab=VPRE}
N 420 750 420 760 {lab=VPRE}
N 380 790 360 790 {lab=VPRE}
N 360 790 360 750 {lab=VPRE}
N 420 790 440 790 {lab=AVSS}
N 420 820 420 830 {lab=VSP}
N 420 830 510 830 {lab=VSP}
N 510 830 600 830 {lab=VSP}
N 600 890 600 900 {lab=AVSS}
N 580 860 580 900 {lab=AVSS}
N 40 1000 220 1000 {lab=AVDD}
N 220 1000 1040 1000 {lab=AVDD}
N 40 1300 580 1300 {lab=AVSS}
N 580 1300 600 1300 {lab=AVSS}
N 600 1300 800 1300 {lab=AVSS}
N 800 1300 1040 1300 {lab=AVSS}
N 220 1080 220 1050 {lab=AVDD}
N 220 1050 220 1000 {lab=AVDD}
N 180 1080 160 1080 {lab=VBP}
N 220 1110 220 1150 {lab=VG}
N 220 1150 360 1150 {lab=VG}
N 360 1150 420 1150 {lab=VG}
N 420 1150 700 1150 {lab=VG}
N 700 1150 800 1150 {lab=VG}
N 800 1150 800 1170 {lab=VG}
N 420 1150 420 1160 {lab=VG}
N 380 1190 360 1190 {lab=VG}
N 360 1190 360 1150 {lab=VG}
N 420 1190 440 1190 {lab=AVSS}
N 420 1220 420 1230 {lab=VSR}
N 420 1230 510 1230 {lab=VSR}
N 510 1230 600 1230 {lab=VSR}
N 600 1290 600 1300 {lab=AVSS}
N 580 1260 580 1300 {lab=AVSS}
N 800 1230 800 1300 {lab=AVSS}
N 40 1400 220 1400 {lab=AVDD}
N 220 1400 1040 1400 {lab=AVDD}
N 40 1700 420 1700 {lab=AVSS}
N 420 1700 580 1700 {lab=AVSS}
N 580 1700 720 1700 {lab=AVSS}
N 720 1700 1040 1700 {lab=AVSS}
N 220 1450 220 1400 {lab=AVDD}
N 180 1480 160 1480 {lab=VG}
N 220 1480 240 1480 {lab=AVSS}
N 220 1510 220 1550 {lab=VREF}
N 220 1550 420 1550 {lab=VREF}
N 420 1550 580 1550 {lab=VREF}
N 580 1550 720 1550 {lab=VREF}
N 720 1550 860 1550 {lab=VREF}
N 860 1550 1100 1550 {lab=VREF}
N 420 1550 420 1580 {lab=VREF}
N 580 1550 580 1580 {lab=VREF}
N 720 1550 720 1580 {lab=VREF}
N 420 1610 420 1640 {lab=AVSS}
N 420 1640 420 1700 {lab=AVSS}
N 580 1610 580 1640 {lab=AVSS}
N 580 1640 580 1700 {lab=AVSS}
N 720 1640 720 1700 {lab=AVSS}
N 380 1610 360 1610 {lab=VBN}
N 540 1610 520 1610 {lab=BUSY_A_B}
N 40 1800 220 1800 {lab=AVDD}
N 220 1800 1040 1800 {lab=AVDD}
N 40 2240 220 2240 {lab=AVSS}
N 220 2240 600 2240 {lab=AVSS}
N 600 2240 1040 2240 {lab=AVSS}
N 220 1880 220 1850 {lab=AVDD}
N 220 1850 220 1800 {lab=AVDD}
N 180 1880 160 1880 {lab=BUSY_A_B}
N 220 1910 220 1925 {lab=VT}
N 220 1925 220 1940 {lab=VT}
N 220 2000 220 2020 {lab=VCM}
N 220 2020 220 2050 {lab=VCM}
N 220 2020 600 2020 {lab=VCM}
N 600 2020 1100 2020 {lab=VCM}
N 600 2020 600 2050 {lab=VCM}
N 220 2110 220 2125 {lab=VB}
N 220 2125 220 2140 {lab=VB}
N 200 1970 180 1970 {lab=AVSS}
N 200 2080 180 2080 {lab=AVSS}
N 220 2170 220 2200 {lab=AVSS}
N 220 2200 220 2240 {lab=AVSS}
N 180 2170 160 2170 {lab=BUSY_A}
N 600 2110 600 2240 {lab=AVSS}
N 40 2340 220 2340 {lab=AVDD}
N 220 2340 1040 2340 {lab=AVDD}
N 40 2640 420 2640 {lab=AVSS}
N 420 2640 580 2640 {lab=AVSS}
N 580 2640 1040 2640 {lab=AVSS}
N 220 2420 220 2390 {lab=AVDD}
N 220 2390 220 2340 {lab=AVDD}
N 180 2420 160 2420 {lab=VBP}
N 220 2450 220 2490 {lab=VBO}
N 220 2490 360 2490 {lab=VBO}
N 360 2490 420 2490 {lab=VBO}
N 420 2490 580 2490 {lab=VBO}
N 580 2490 800 2490 {lab=VBO}
N 800 2490 1100 2490 {lab=VBO}
N 420 2490 420 2520 {lab=VBO}
N 580 2490 580 2520 {lab=VBO}
N 380 2550 360 2550 {lab=VBO}
N 360 2550 360 2490 {lab=VBO}
N 420 2550 420 2580 {lab=AVSS}
N 420 2580 420 2640 {lab=AVSS}
N 580 2550 580 2580 {lab=AVSS}
N 580 2580 580 2640 {lab=AVSS}
N 540 2550 520 2550 {lab=BUSY_A_B}
C {devices/ipin.sym} 40 80 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} 40 -150 0 0 {name=p2 lab=BUSY_A}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=BUSY_A_B}
C {devices/opin.sym} 1100 340 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1100 150 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 1100 750 0 0 {name=p6 lab=VPRE}
C {devices/opin.sym} 1100 1550 0 0 {name=p7 lab=VREF}
C {devices/opin.sym} 1100 2020 0 0 {name=p8 lab=VCM}
C {devices/opin.sym} 1100 2490 0 0 {name=p11 lab=VBO}
C {devices/iopin.sym} 40 0 2 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} 40 400 2 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 230 0 1 {name=M1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 230 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 290 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 230 0 0 {name=M5 L=1 W=2 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 80 0 0 {name=M6 L=1 W=8 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=M8 L=0.5 W=10 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 790 0 0 {name=M9 L=0.15 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 860 0 0 {name=R1[7:0] L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 1080 0 0 {name=M12 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1190 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1260 0 0 {name=R4 L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1480 0 0 {name=M14 L=0.15 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1610 0 0 {name=M15 L=1 W=2 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1610 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1610 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1880 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 1970 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2080 0 0 {name=R3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 2170 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2080 0 0 {name=C2 model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {devices/parax_cap.sym} 1000 350 0 0 {name=C5 gnd=AVSS value=20f m=1}
C {devices/parax_cap.sym} 1000 160 0 0 {name=C6 gnd=AVSS value=20f m=1}
C {devices/parax_cap.sym} 860 1560 0 0 {name=C7 gnd=AVSS value=20f m=1}
C {sky130_fd_pr/pfet_01v8.sym} 200 2420 0 0 {name=M17 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 2550 0 0 {name=M18 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 2550 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/parax_cap.sym} 800 2500 0 0 {name=C8 gnd=AVSS value=20f m=1}
C {devices/lab_wire.sym} 600 230 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 60 230 0 0 {name=l2 lab=BUSY_A_B}
C {devices/lab_pin.sym} 260 140 0 0 {name=l3 lab=BUSY_A}
C {devices/lab_pin.sym} 340 140 2 0 {name=l4 lab=AVSS}
C {devices/lab_pin.sym} 360 290 0 0 {name=l5 lab=BUSY_A_B}
C {devices/lab_pin.sym} 860 80 0 0 {name=l6 lab=BUSY_A}
C {devices/lab_pin.sym} 40 600 0 0 {name=l7 lab=AVDD}
C {devices/lab_pin.sym} 40 900 0 0 {name=l8 lab=AVSS}
C {devices/lab_pin.sym} 160 680 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 440 790 2 0 {name=l10 lab=AVSS}
C {devices/lab_wire.sym} 510 830 0 0 {name=l11 lab=VSP}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l12 lab=AVDD}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l13 lab=AVSS}
C {devices/lab_pin.sym} 160 1080 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 440 1190 2 0 {name=l15 lab=AVSS}
C {devices/lab_wire.sym} 700 1150 0 0 {name=l16 lab=VG}
C {devices/lab_wire.sym} 510 1230 0 0 {name=l17 lab=VSR}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l18 lab=AVDD}
C {devices/lab_pin.sym} 40 1700 0 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 160 1480 0 0 {name=l20 lab=VG}
C {devices/lab_pin.sym} 240 1480 2 0 {name=l21 lab=AVSS}
C {devices/lab_pin.sym} 360 1610 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l23 lab=BUSY_A_B}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l24 lab=AVDD}
C {devices/lab_pin.sym} 40 2240 0 0 {name=l25 lab=AVSS}
C {devices/lab_pin.sym} 160 1880 0 0 {name=l26 lab=BUSY_A_B}
C {devices/lab_pin.sym} 220 1925 2 0 {name=l27 lab=VT}
C {devices/lab_pin.sym} 220 2125 2 0 {name=l28 lab=VB}
C {devices/lab_pin.sym} 180 1970 0 0 {name=l29 lab=AVSS}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l30 lab=AVSS}
C {devices/lab_pin.sym} 160 2170 0 0 {name=l31 lab=BUSY_A}
C {devices/lab_pin.sym} 40 2340 0 0 {name=l32 lab=AVDD}
C {devices/lab_pin.sym} 40 2640 0 0 {name=l33 lab=AVSS}
C {devices/lab_pin.sym} 160 2420 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l35 lab=BUSY_A_B}
