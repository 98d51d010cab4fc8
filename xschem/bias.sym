v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=IBIAS dir=in}
L 7 -120 -70 -100 -70 {}
T {IBIAS} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=BUSY_A dir=in}
L 7 -120 -50 -100 -50 {}
T {BUSY_A} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=BUSY_A_B dir=in}
L 7 -120 -30 -100 -30 {}
T {BUSY_A_B} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=VBN dir=out}
L 7 120 -70 100 -70 {}
T {VBN} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VBP dir=out}
L 7 120 -50 100 -50 {}
T {VBP} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VPRE dir=out}
L 7 120 -30 100 -30 {}
T {VPRE} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VREF dir=out}
L 7 120 -10 100 -10 {}
T {VREF} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VCM dir=out}
L 7 120 10 100 10 {}
T {VCM} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VBO dir=out}
L 7 120 30 100 30 {}
T {VBO} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=AVDD dir=inout}
L 7 120 50 100 50 {}
T {AVDD} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=AVSS dir=inout}
L 7 120 70 100 70 {}
T {AVSS} 95 64 0 1 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 -110 0 0 0.25 0.25 {}
