v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=FIRE dir=in}
L 7 -120 -60 -100 -60 {}
T {FIRE} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ARM dir=in}
L 7 -120 -40 -100 -40 {}
T {ARM} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ARM_B dir=in}
L 7 -120 -20 -100 -20 {}
T {ARM_B} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=OPEN dir=in}
L 7 -120 0 -100 0 {}
T {OPEN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RESAMPLE_B[15:0] dir=in}
L 7 -120 20 -100 20 {}
T {RESAMPLE_B[15:0]} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
L 7 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=in}
L 7 -120 60 -100 60 {}
T {VBP} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=S[15:0] dir=out}
L 7 120 -60 100 -60 {}
T {S[15:0]} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=SD[2:0] dir=out}
L 7 120 -40 100 -40 {}
T {SD[2:0]} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=AVDD dir=inout}
L 7 120 -20 100 -20 {}
T {AVDD} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=AVSS dir=inout}
L 7 120 0 100 0 {}
T {AVSS} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.3 0.3 {}
T {@name} -100 -100 0 0 0.25 0.25 {}
