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
B 5 -122.5 -72.5 -117.5 -67.5 {name=N1 dir=in}
L 7 -120 -70 -100 -70 {}
T {N1} -95 -76 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=SBUS dir=out}
L 7 120 -70 100 -70 {}
T {SBUS} 95 -76 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VPRE dir=in}
L 7 -120 -50 -100 -50 {}
T {VPRE} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PRECHARGE dir=in}
L 7 -120 -30 -100 -30 {}
T {PRECHARGE} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=PRECHARGE_B dir=in}
L 7 -120 -10 -100 -10 {}
T {PRECHARGE_B} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=DISCHARGE dir=in}
L 7 -120 10 -100 10 {}
T {DISCHARGE} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=SINK_EN dir=in}
L 7 -120 30 -100 30 {}
T {SINK_EN} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SINK_EN_B dir=in}
L 7 -120 50 -100 50 {}
T {SINK_EN_B} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VBN dir=in}
L 7 -120 70 -100 70 {}
T {VBN} -95 64 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=AVDD dir=inout}
L 7 120 -50 100 -50 {}
T {AVDD} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=AVSS dir=inout}
L 7 120 -30 100 -30 {}
T {AVSS} 95 -36 0 1 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 -110 0 0 0.25 0.25 {}
