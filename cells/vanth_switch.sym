v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=src dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=gate dir=in}
B 5 77.5 17.5 82.5 22.5 {name=well dir=inout}
T {src} -55 -26 0 0 0.2 0.2 {}
T {out} 55 -26 0 1 0.2 0.2 {}
T {gate} -55 14 0 0 0.2 0.2 {}
T {well} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
