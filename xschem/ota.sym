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
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
L 7 -120 -20 -100 -20 {}
T {INP} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
L 7 -120 0 -100 0 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
L 7 120 -20 100 -20 {}
T {OUT} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBO dir=in}
L 7 -120 20 -100 20 {}
T {VBO} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=AVDD dir=inout}
L 7 120 0 100 0 {}
T {AVDD} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=AVSS dir=inout}
L 7 120 20 100 20 {}
T {AVSS} 95 14 0 1 0.2 0.2 {}
T {@symname} -100 -80 0 0 0.3 0.3 {}
T {@name} -100 -60 0 0 0.25 0.25 {}
