v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line.sch  Starved-inverter strobe line and switch drivers} 0 -560 0 0 0.4 0.4 {}
T {local bias, on only while armed} 340 -500 0 0 0.3 0.3 {}
T {4x VBP, 40 uA into the local n diode} 460 -350 0 0 0.2 0.2 {}
T {arm switch} 460 -250 0 0 0.2 0.2 {}
T {local n diode at the starvers' length, 1:2 to MN1/MN3, 80 uA a starver} 460 10 0 0 0.2 0.2 {}
T {parks VBN_L at AVSS} 760 10 0 0 0.2 0.2 {}
T {2x VBN, feeds the local p diode} 1060 10 0 0 0.2 0.2 {}
T {arm switch} 1060 -110 0 0 0.2 0.2 {}
T {local p diode at the starvers' length, 1:3.9 to MP1/MP3, 78 uA a starver} 1060 -350 0 0 0.2 0.2 {}
T {parks VBP_L at AVDD} 1360 -350 0 0 0.2 0.2 {}
T {enable: ARM and bias current present} 1640 -500 0 0 0.3 0.3 {}
T {1x VBP, 10 uA} 1760 -350 0 0 0.2 0.2 {}
T {arm switch} 1760 -250 0 0 0.2 0.2 {}
T {long pull-down, a few uA below MS1, two L=10 in series because the ss model has no solution at L=20} 1640 150 0 0 0.2 0.2 {}
T {minimum inverter} 2060 -250 0 0 0.2 0.2 {}
T {minimum inverter} 2060 -110 0 0 0.2 0.2 {}
T {drives 22 reset gates} 2360 -250 0 0 0.2 0.2 {}
T {drives 22 reset gates} 2360 -110 0 0 0.2 0.2 {}
T {22 taps, bit j of each bus is tap j-3; TAP[3] to TAP[18] are taps 0 to 15} 340 330 0 0 0.3 0.3 {}
T {first starved inverter, output A} 340 370 0 0 0.2 0.2 {}
T {starver, sets the rise time; L=0.5, about 80 uA for the extracted tap load} 460 490 0 0 0.2 0.2 {}
T {switch, W/L = 23, so the starver and not the switch's threshold sets the ramp at ss_cold; L=0.15 keeps its gate load small} 460 590 0 0 0.2 0.2 {}
T {switch, W/L = 10, so the starver and not the switch's threshold sets the ramp at ss_cold; L=0.15 keeps its gate load small} 460 690 0 0 0.2 0.2 {}
T {starver, sets the fall time} 460 790 0 0 0.2 0.2 {}
T {reset high while disabled} 960 550 0 0 0.2 0.2 {}
T {starver, sets the rise time; L=0.5, about 80 uA for the extracted tap load} 1260 490 0 0 0.2 0.2 {}
T {switch, W/L = 23, so the starver and not the switch's threshold sets the ramp at ss_cold; L=0.15 keeps its gate load small} 1260 590 0 0 0.2 0.2 {}
T {switch, W/L = 10, so the starver and not the switch's threshold sets the ramp at ss_cold; L=0.15 keeps its gate load small} 1260 690 0 0 0.2 0.2 {}
T {starver, sets the fall time} 1260 790 0 0 0.2 0.2 {}
T {reset low while disabled} 1660 750 0 0 0.2 0.2 {}
T {load of a next stage on tap 18} 2360 590 0 0 0.2 0.2 {}
T {load of a next stage on tap 18} 2360 690 0 0 0.2 0.2 {}
T {second starved inverter, output TAP} 1140 370 0 0 0.2 0.2 {}
T {tap buffers, one gate load on every tap} 1840 370 0 0 0.2 0.2 {}
T {minimum, same load as a stage} 1960 590 0 0 0.2 0.2 {}
T {minimum, same load as a stage} 1960 690 0 0 0.2 0.2 {}
T {strobe gates, bits 18:16 drive the dummies SD[2:0]} 2740 330 0 0 0.3 0.3 {}
T {NAND3 of OPEN, not tap k and ARM} 2740 370 0 0 0.2 0.2 {}
T {pulls X up at the hold edge} 2840 455 0 0 0.2 0.2 {}
T {same as MP8} 3040 455 0 0 0.2 0.2 {}
T {same as MP8} 3240 455 0 0 0.2 0.2 {}
T {stack of three} 2880 630 0 0 0.2 0.2 {}
T {stack of three} 2880 730 0 0 0.2 0.2 {}
T {stack of three} 2880 830 0 0 0.2 0.2 {}
T {NAND2 driver with RESAMPLE_B, about 25 fF of strobe line} 3340 370 0 0 0.2 0.2 {}
T {opens the switch, rise not critical} 3460 490 0 0 0.2 0.2 {}
T {re-sample path} 4160 470 0 0 0.2 0.2 {}
T {hold edge, fall under 60 ps} 3460 630 0 0 0.2 0.2 {}
T {same as MN11} 3460 730 0 0 0.2 0.2 {}
T {dummy strobes: on only when RESAMPLE_0 and RESAMPLE_15 are both asserted, which happens in the cell reset alone, so the dummies are released with the cells} 4440 370 0 0 0.2 0.2 {}
N 200 -420 420 -420 {lab=AVDD}
N 420 -420 1020 -420 {lab=AVDD}
N 1020 -420 1320 -420 {lab=AVDD}
N 1320 -420 1720 -420 {lab=AVDD}
N 1720 -420 2020 -420 {lab=AVDD}
N 2020 -420 2320 -420 {lab=AVDD}
N 2320 -420 2450 -420 {lab=AVDD}
N 200 120 420 120 {lab=AVSS}
N 420 120 720 120 {lab=AVSS}
N 720 120 1020 120 {lab=AVSS}
N 1020 120 1720 120 {lab=AVSS}
N 1720 120 2020 120 {lab=AVSS}
N 2020 120 2320 120 {lab=AVSS}
N 2320 120 2450 120 {lab=AVSS}
N 420 -340 420 -370 {lab=AVDD}
N 420 -370 420 -420 {lab=AVDD}
N 1020 -340 1020 -370 {lab=AVDD}
N 1020 -370 1020 -420 {lab=AVDD}
N 1320 -340 1320 -370 {lab=AVDD}
N 1320 -370 1320 -420 {lab=AVDD}
N 420 0 420 30 {lab=AVSS}
N 420 30 420 120 {lab=AVSS}
N 720 0 720 30 {lab=AVSS}
N 720 30 720 120 {lab=AVSS}
N 1020 0 1020 30 {lab=AVSS}
N 1020 30 1020 120 {lab=AVSS}
N 380 -340 360 -340 {lab=VBP}
N 380 -240 360 -240 {lab=ARM_B}
N 420 -240 440 -240 {lab=AVDD}
N 680 0 660 0 {lab=ARM_B}
N 980 0 960 0 {lab=VBN}
N 980 -100 960 -100 {lab=ARM}
N 1020 -100 1040 -100 {lab=AVSS}
N 1280 -340 1260 -340 {lab=ARM}
N 420 -310 420 -290 {lab=BIAS_N_M}
N 420 -290 420 -270 {lab=BIAS_N_M}
N 420 -210 420 -100 {lab=VBN_L}
N 420 -100 420 -30 {lab=VBN_L}
N 380 0 360 0 {lab=VBN_L}
N 360 0 360 -100 {lab=VBN_L}
N 360 -100 420 -100 {lab=VBN_L}
N 420 -100 600 -100 {lab=VBN_L}
N 600 -100 720 -100 {lab=VBN_L}
N 720 -100 720 -30 {lab=VBN_L}
N 1020 -310 1020 -240 {lab=VBP_L}
N 1020 -240 1020 -130 {lab=VBP_L}
N 980 -340 960 -340 {lab=VBP_L}
N 960 -340 960 -240 {lab=VBP_L}
N 960 -240 1020 -240 {lab=VBP_L}
N 1320 -310 1320 -240 {lab=VBP_L}
N 1320 -240 1170 -240 {lab=VBP_L}
N 1170 -240 1020 -240 {lab=VBP_L}
N 1020 -70 1020 -50 {lab=BIAS_P_M}
N 1020 -50 1020 -30 {lab=BIAS_P_M}
N 1720 -340 1720 -370 {lab=AVDD}
N 1720 -370 1720 -420 {lab=AVDD}
N 2020 -240 2020 -270 {lab=AVDD}
N 2020 -270 2020 -420 {lab=AVDD}
N 2320 -240 2320 -270 {lab=AVDD}
N 2320 -270 2320 -420 {lab=AVDD}
N 1720 0 1720 30 {lab=AVSS}
N 1720 30 1720 120 {lab=AVSS}
N 2020 -100 2020 -70 {lab=AVSS}
N 2020 -70 2020 120 {lab=AVSS}
N 2320 -100 2320 -70 {lab=AVSS}
N 2320 -70 2320 120 {lab=AVSS}
N 1680 -340 1660 -340 {lab=VBP}
N 1680 -240 1660 -240 {lab=ARM_B}
N 1720 -240 1740 -240 {lab=AVDD}
N 1680 -100 1660 -100 {lab=AVDD}
N 1720 -100 1740 -100 {lab=AVSS}
N 1680 0 1660 0 {lab=AVDD}
N 1720 -310 1720 -290 {lab=SENSE_M}
N 1720 -290 1720 -270 {lab=SENSE_M}
N 1720 -210 1720 -170 {lab=SENSE}
N 1720 -170 1720 -130 {lab=SENSE}
N 1720 -170 1840 -170 {lab=SENSE}
N 1840 -170 1960 -170 {lab=SENSE}
N 1960 -170 1980 -170 {lab=SENSE}
N 1980 -240 1960 -240 {lab=SENSE}
N 1960 -240 1960 -170 {lab=SENSE}
N 1960 -170 1960 -100 {lab=SENSE}
N 1960 -100 1980 -100 {lab=SENSE}
N 1720 -70 1720 -50 {lab=SENSE_S}
N 1720 -50 1720 -30 {lab=SENSE_S}
N 2020 -210 2020 -170 {lab=EN_B}
N 2020 -170 2020 -130 {lab=EN_B}
N 2020 -170 2140 -170 {lab=EN_B}
N 2140 -170 2260 -170 {lab=EN_B}
N 2260 -170 2280 -170 {lab=EN_B}
N 2280 -240 2260 -240 {lab=EN_B}
N 2260 -240 2260 -170 {lab=EN_B}
N 2260 -170 2260 -100 {lab=EN_B}
N 2260 -100 2280 -100 {lab=EN_B}
N 2320 -210 2320 -170 {lab=EN}
N 2320 -170 2320 -130 {lab=EN}
N 2320 -170 2400 -170 {lab=EN}
N 200 420 420 420 {lab=AVDD}
N 420 420 920 420 {lab=AVDD}
N 920 420 1220 420 {lab=AVDD}
N 1220 420 1920 420 {lab=AVDD}
N 1920 420 2320 420 {lab=AVDD}
N 2320 420 2820 420 {lab=AVDD}
N 2820 420 3020 420 {lab=AVDD}
N 3020 420 3220 420 {lab=AVDD}
N 3220 420 3420 420 {lab=AVDD}
N 3420 420 4120 420 {lab=AVDD}
N 4120 420 4850 420 {lab=AVDD}
N 200 960 420 960 {lab=AVSS}
N 420 960 1220 960 {lab=AVSS}
N 1220 960 1620 960 {lab=AVSS}
N 1620 960 1920 960 {lab=AVSS}
N 1920 960 2320 960 {lab=AVSS}
N 2320 960 2820 960 {lab=AVSS}
N 2820 960 3420 960 {lab=AVSS}
N 3420 960 4720 960 {lab=AVSS}
N 4720 960 4850 960 {lab=AVSS}
N 420 500 420 470 {lab=AVDD}
N 420 470 420 420 {lab=AVDD}
N 920 560 920 530 {lab=AVDD}
N 920 530 920 420 {lab=AVDD}
N 1220 500 1220 470 {lab=AVDD}
N 1220 470 1220 420 {lab=AVDD}
N 1920 600 1920 570 {lab=AVDD}
N 1920 570 1920 420 {lab=AVDD}
N 2320 600 2320 570 {lab=AVDD}
N 2320 570 2320 420 {lab=AVDD}
N 420 800 420 830 {lab=AVSS}
N 420 830 420 960 {lab=AVSS}
N 1220 800 1220 830 {lab=AVSS}
N 1220 830 1220 960 {lab=AVSS}
N 1620 740 1620 770 {lab=AVSS}
N 1620 770 1620 960 {lab=AVSS}
N 1920 700 1920 730 {lab=AVSS}
N 1920 730 1920 960 {lab=AVSS}
N 2320 700 2320 730 {lab=AVSS}
N 2320 730 2320 960 {lab=AVSS}
N 420 600 440 600 {lab=AVDD}
N 1220 600 1240 600 {lab=AVDD}
N 420 700 440 700 {lab=AVSS}
N 1220 700 1240 700 {lab=AVSS}
N 380 500 360 500 {lab=VBP_L}
N 380 800 360 800 {lab=VBN_L}
N 1180 500 1160 500 {lab=VBP_L}
N 1180 800 1160 800 {lab=VBN_L}
N 880 560 860 560 {lab=EN}
N 1580 740 1560 740 {lab=EN_B}
N 380 600 360 600 {lab=TAP[20:0],FIRE}
N 360 600 360 650 {lab=TAP[20:0],FIRE}
N 360 650 360 700 {lab=TAP[20:0],FIRE}
N 360 700 380 700 {lab=TAP[20:0],FIRE}
N 360 650 340 650 {lab=TAP[20:0],FIRE}
N 420 530 420 550 {lab=PA[21:0]}
N 420 550 420 570 {lab=PA[21:0]}
N 420 630 420 650 {lab=A[21:0]}
N 420 650 420 670 {lab=A[21:0]}
N 420 650 700 650 {lab=A[21:0]}
N 700 650 920 650 {lab=A[21:0]}
N 920 650 1160 650 {lab=A[21:0]}
N 920 590 920 650 {lab=A[21:0]}
N 1180 600 1160 600 {lab=A[21:0]}
N 1160 600 1160 650 {lab=A[21:0]}
N 1160 650 1160 700 {lab=A[21:0]}
N 1160 700 1180 700 {lab=A[21:0]}
N 420 730 420 750 {lab=NA[21:0]}
N 420 750 420 770 {lab=NA[21:0]}
N 1220 530 1220 550 {lab=PB[21:0]}
N 1220 550 1220 570 {lab=PB[21:0]}
N 1220 630 1220 650 {lab=TAP[21:0]}
N 1220 650 1220 670 {lab=TAP[21:0]}
N 1220 650 1450 650 {lab=TAP[21:0]}
N 1450 650 1620 650 {lab=TAP[21:0]}
N 1620 650 1860 650 {lab=TAP[21:0]}
N 1620 710 1620 650 {lab=TAP[21:0]}
N 1880 600 1860 600 {lab=TAP[21:0]}
N 1860 600 1860 650 {lab=TAP[21:0]}
N 1860 650 1860 700 {lab=TAP[21:0]}
N 1860 700 1880 700 {lab=TAP[21:0]}
N 1220 730 1220 750 {lab=NB[21:0]}
N 1220 750 1220 770 {lab=NB[21:0]}
N 1920 630 1920 650 {lab=TN[21:0]}
N 1920 650 1920 670 {lab=TN[21:0]}
N 1920 650 2000 650 {lab=TN[21:0]}
N 2280 600 2260 600 {lab=TAP[21]}
N 2260 600 2260 650 {lab=TAP[21]}
N 2260 650 2260 700 {lab=TAP[21]}
N 2260 700 2280 700 {lab=TAP[21]}
N 2260 650 2240 650 {lab=TAP[21]}
N 2320 630 2320 650 {lab=END}
N 2320 650 2320 670 {lab=END}
N 2820 500 2820 470 {lab=AVDD}
N 2820 470 2820 420 {lab=AVDD}
N 3020 500 3020 470 {lab=AVDD}
N 3020 470 3020 420 {lab=AVDD}
N 3220 500 3220 470 {lab=AVDD}
N 3220 470 3220 420 {lab=AVDD}
N 3420 500 3420 470 {lab=AVDD}
N 3420 470 3420 420 {lab=AVDD}
N 4120 500 4120 470 {lab=AVDD}
N 4120 470 4120 420 {lab=AVDD}
N 2820 840 2820 870 {lab=AVSS}
N 2820 870 2820 960 {lab=AVSS}
N 3420 740 3420 770 {lab=AVSS}
N 3420 770 3420 960 {lab=AVSS}
N 4720 740 4720 770 {lab=AVSS}
N 4720 770 4720 960 {lab=AVSS}
N 2820 640 2840 640 {lab=AVSS}
N 2820 740 2840 740 {lab=AVSS}
N 3420 640 3440 640 {lab=AVSS}
N 4720 600 4740 600 {lab=AVDD}
N 2780 500 2760 500 {lab=TN[21:3]}
N 2760 500 2760 570 {lab=TN[21:3]}
N 2760 570 2760 640 {lab=TN[21:3]}
N 2760 640 2780 640 {lab=TN[21:3]}
N 2760 570 2740 570 {lab=TN[21:3]}
N 2980 500 2960 500 {lab=OPEN}
N 3180 500 3160 500 {lab=ARM}
N 2780 740 2760 740 {lab=OPEN}
N 2780 840 2760 840 {lab=ARM}
N 2820 530 2820 560 {lab=X[18:0]}
N 2820 560 2820 610 {lab=X[18:0]}
N 2820 560 3020 560 {lab=X[18:0]}
N 3020 560 3220 560 {lab=X[18:0]}
N 3220 560 3280 560 {lab=X[18:0]}
N 3280 560 3360 560 {lab=X[18:0]}
N 3020 530 3020 560 {lab=X[18:0]}
N 3220 530 3220 560 {lab=X[18:0]}
N 3380 500 3360 500 {lab=X[18:0]}
N 3360 500 3360 560 {lab=X[18:0]}
N 3360 560 3360 640 {lab=X[18:0]}
N 3360 640 3380 640 {lab=X[18:0]}
N 2820 670 2820 690 {lab=XA[18:0]}
N 2820 690 2820 710 {lab=XA[18:0]}
N 2820 770 2820 790 {lab=XB[18:0]}
N 2820 790 2820 810 {lab=XB[18:0]}
N 3420 530 3420 570 {lab=SD[2:0],S[15:0]}
N 3420 570 3420 610 {lab=SD[2:0],S[15:0]}
N 3420 670 3420 690 {lab=Y[18:0]}
N 3420 690 3420 710 {lab=Y[18:0]}
N 3380 740 3360 740 {lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
N 4080 500 4060 500 {lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
N 4120 530 4120 560 {lab=PD[2:0],S[15:0]}
N 4120 560 4140 560 {lab=PD[2:0],S[15:0]}
N 4680 600 4660 600 {lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
N 4660 600 4660 670 {lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
N 4660 670 4660 740 {lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
N 4660 740 4680 740 {lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
N 4660 670 4640 670 {lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
N 4720 570 4720 550 {lab=PD[2:0]}
N 4720 630 4720 650 {lab=SD[2:0]}
N 4720 650 4760 650 {lab=SD[2:0]}
N 4720 710 4720 690 {lab=Y[18:16]}
N 4720 690 4760 690 {lab=Y[18:16]}
C {devices/ipin.sym} 40 -380 0 0 {name=p1 lab=FIRE}
C {devices/ipin.sym} 40 -350 0 0 {name=p2 lab=ARM}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=ARM_B}
C {devices/ipin.sym} 200 -320 0 0 {name=p11 lab=OPEN}
C {devices/ipin.sym} 40 -290 0 0 {name=p4 lab=RESAMPLE_B[15:0]}
C {devices/ipin.sym} 40 -260 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 40 -230 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 40 -200 0 0 {name=p7 lab=S[15:0]}
C {devices/opin.sym} 40 -170 0 0 {name=p8 lab=SD[2:0]}
C {devices/iopin.sym} 40 -140 0 0 {name=p9 lab=AVDD}
C {devices/iopin.sym} 40 -110 0 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=MB1 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB3 L=0.5 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=MB7 L=0.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=MB8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -340 0 0 {name=MS1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -240 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MS3 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MS8 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -240 0 0 {name=MS4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MS6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP1[21:0] L=0.5 W=9.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP2[21:0] L=0.15 W=3.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN2[21:0] L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN1[21:0] L=0.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MP5[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP3[21:0] L=0.5 W=9.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP4[21:0] L=0.15 W=3.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN4[21:0] L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN3[21:0] L=0.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 740 0 0 {name=MN5[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MP13 L=0.15 W=3.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MN13 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MP6[21:0] L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MN6[21:0] L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=MP8[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MP9[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=MP10[18:0] L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MN8[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 740 0 0 {name=MN9[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MN10[18:0] L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 500 0 0 {name=MP11[18:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4100 500 0 0 {name=MP12[18:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 640 0 0 {name=MN11[18:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 740 0 0 {name=MN12[18:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 600 0 0 {name=MP14[2:0] L=0.15 W=3 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 740 0 0 {name=MN14[2:0] L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} 200 120 0 0 {name=l2 lab=AVSS}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l4 lab=ARM_B}
C {devices/lab_pin.sym} 440 -240 2 0 {name=l5 lab=AVDD}
C {devices/lab_pin.sym} 660 0 0 0 {name=l6 lab=ARM_B}
C {devices/lab_pin.sym} 960 0 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l8 lab=ARM}
C {devices/lab_pin.sym} 1040 -100 2 0 {name=l9 lab=AVSS}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=l10 lab=ARM}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l11 lab=BIAS_N_M}
C {devices/lab_wire.sym} 600 -100 0 0 {name=l12 lab=VBN_L}
C {devices/lab_wire.sym} 1170 -240 0 0 {name=l13 lab=VBP_L}
C {devices/lab_pin.sym} 1020 -50 2 0 {name=l14 lab=BIAS_P_M}
C {devices/lab_pin.sym} 1660 -340 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1660 -240 0 0 {name=l16 lab=ARM_B}
C {devices/lab_pin.sym} 1740 -240 2 0 {name=l17 lab=AVDD}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l18 lab=AVDD}
C {devices/lab_pin.sym} 1740 -100 2 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l20 lab=AVDD}
C {devices/lab_pin.sym} 1720 -290 2 0 {name=l21 lab=SENSE_M}
C {devices/lab_wire.sym} 1840 -170 0 0 {name=l22 lab=SENSE}
C {devices/lab_pin.sym} 1720 -50 2 0 {name=l23 lab=SENSE_S}
C {devices/lab_wire.sym} 2140 -170 0 0 {name=l24 lab=EN_B}
C {devices/lab_pin.sym} 2400 -170 2 0 {name=l25 lab=EN}
C {devices/lab_pin.sym} 200 420 0 0 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 200 960 0 0 {name=l27 lab=AVSS}
C {devices/lab_pin.sym} 440 600 2 0 {name=l28 lab=AVDD}
C {devices/lab_pin.sym} 1240 600 2 0 {name=l29 lab=AVDD}
C {devices/lab_pin.sym} 440 700 2 0 {name=l30 lab=AVSS}
C {devices/lab_pin.sym} 1240 700 2 0 {name=l31 lab=AVSS}
C {devices/lab_pin.sym} 360 500 0 0 {name=l32 lab=VBP_L}
C {devices/lab_pin.sym} 360 800 0 0 {name=l33 lab=VBN_L}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l34 lab=VBP_L}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l35 lab=VBN_L}
C {devices/lab_pin.sym} 860 560 0 0 {name=l36 lab=EN}
C {devices/lab_pin.sym} 1560 740 0 0 {name=l37 lab=EN_B}
C {devices/lab_pin.sym} 340 650 0 0 {name=l38 lab=TAP[20:0],FIRE}
C {devices/lab_pin.sym} 420 550 2 0 {name=l39 lab=PA[21:0]}
C {devices/lab_wire.sym} 700 650 0 0 {name=l40 lab=A[21:0]}
C {devices/lab_pin.sym} 420 750 2 0 {name=l41 lab=NA[21:0]}
C {devices/lab_pin.sym} 1220 550 2 0 {name=l42 lab=PB[21:0]}
C {devices/lab_wire.sym} 1450 650 0 0 {name=l43 lab=TAP[21:0]}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l44 lab=NB[21:0]}
C {devices/lab_pin.sym} 2000 650 2 0 {name=l45 lab=TN[21:0]}
C {devices/lab_pin.sym} 2240 650 0 0 {name=l46 lab=TAP[21]}
C {devices/lab_pin.sym} 2320 650 2 0 {name=l47 lab=END}
C {devices/lab_pin.sym} 2840 640 2 0 {name=l48 lab=AVSS}
C {devices/lab_pin.sym} 2840 740 2 0 {name=l49 lab=AVSS}
C {devices/lab_pin.sym} 3440 640 2 0 {name=l50 lab=AVSS}
C {devices/lab_pin.sym} 4740 600 2 0 {name=l51 lab=AVDD}
C {devices/lab_pin.sym} 2740 570 0 0 {name=l52 lab=TN[21:3]}
C {devices/lab_pin.sym} 2960 500 0 0 {name=l53 lab=OPEN}
C {devices/lab_pin.sym} 3160 500 0 0 {name=l54 lab=ARM}
C {devices/lab_pin.sym} 2760 740 0 0 {name=l55 lab=OPEN}
C {devices/lab_pin.sym} 2760 840 0 0 {name=l56 lab=ARM}
C {devices/lab_wire.sym} 3280 560 0 0 {name=l57 lab=X[18:0]}
C {devices/lab_pin.sym} 2820 690 2 0 {name=l58 lab=XA[18:0]}
C {devices/lab_pin.sym} 2820 790 2 0 {name=l59 lab=XB[18:0]}
C {devices/lab_pin.sym} 3420 570 2 0 {name=l60 lab=SD[2:0],S[15:0]}
C {devices/lab_pin.sym} 3420 690 2 0 {name=l61 lab=Y[18:0]}
C {devices/lab_pin.sym} 3360 740 0 0 {name=l62 lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
C {devices/lab_pin.sym} 4060 500 0 0 {name=l63 lab=RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[0],RESAMPLE_B[15:0]}
C {devices/lab_pin.sym} 4140 560 2 0 {name=l64 lab=PD[2:0],S[15:0]}
C {devices/lab_pin.sym} 4640 670 0 0 {name=l65 lab=RESAMPLE_B[15],RESAMPLE_B[15],RESAMPLE_B[15]}
C {devices/lab_pin.sym} 4720 550 1 0 {name=l66 lab=PD[2:0]}
C {devices/lab_pin.sym} 4760 650 2 0 {name=l67 lab=SD[2:0]}
C {devices/lab_pin.sym} 4760 690 2 0 {name=l68 lab=Y[18:16]}
