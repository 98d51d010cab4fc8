v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SBUS dir=in}
L 7 -120 -20 -100 -20 {}
T {SBUS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=S dir=in}
L 7 -120 0 -100 0 {}
T {S} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=MUX dir=in}
L 7 -120 20 -100 20 {}
T {MUX} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=COL dir=inout}
L 7 120 -20 100 -20 {}
T {COL} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=AVSS dir=inout}
L 7 120 0 100 0 {}
T {AVSS} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -80 0 0 0.3 0.3 {}
T {@name} -100 -60 0 0 0.25 0.25 {}
