v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=src dir=in}
T {src} -75 -64 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=well dir=inout}
T {well} 75 -64 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in}
T {vbn} -75 -34 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trk dir=in}
T {trk} -75 -4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trk_b dir=in}
T {trk_b} -75 26 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=well_b dir=in}
T {well_b} -75 56 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
T {vdd} 75 -34 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=buf dir=out}
T {buf} 75 26 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=sense dir=in}
T {sense} 75 56 0 1 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.2 0.2 {}
