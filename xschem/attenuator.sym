v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 100 -30 100 30 {}
L 4 100 30 -100 30 {}
L 4 -100 30 -100 -30 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VPROBE dir=in}
L 7 -120 -10 -100 -10 {}
T {VPROBE} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=N1 dir=out}
L 7 120 -10 100 -10 {}
T {N1} 95 -16 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=RANGE_R2 dir=in}
L 7 -120 10 -100 10 {}
T {RANGE_R2} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=AVSS dir=inout}
L 7 120 10 100 10 {}
T {AVSS} 95 4 0 1 0.2 0.2 {}
T {@symname} -100 -70 0 0 0.3 0.3 {}
T {@name} -100 -50 0 0 0.25 0.25 {}
