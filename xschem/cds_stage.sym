v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 117.5 -42.5 122.5 -37.5 {name=COL dir=inout}
L 7 120 -40 100 -40 {}
T {COL} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=INN dir=inout}
L 7 120 -20 100 -20 {}
T {INN} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=inout}
L 7 120 0 100 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLAMP dir=in}
L 7 -120 -40 -100 -40 {}
T {CLAMP} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLAMP_B dir=in}
L 7 -120 -20 -100 -20 {}
T {CLAMP_B} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=AVDD dir=inout}
L 7 120 20 100 20 {}
T {AVDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=AVSS dir=inout}
L 7 120 40 100 40 {}
T {AVSS} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 -100 0 0 0.3 0.3 {}
T {@name} -100 -80 0 0 0.25 0.25 {}
