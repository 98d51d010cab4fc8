v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=IN dir=in}
L 7 -120 -30 -100 -30 {}
T {IN} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT dir=out}
L 7 120 -30 100 -30 {}
T {OUT} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUT_B dir=out}
L 7 120 -10 100 -10 {}
T {OUT_B} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=AVDD dir=inout}
L 7 120 10 100 10 {}
T {AVDD} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=AVSS dir=inout}
L 7 120 30 100 30 {}
T {AVSS} 95 24 0 1 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.3 0.3 {}
T {@name} -100 -70 0 0 0.25 0.25 {}
