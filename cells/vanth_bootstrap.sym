v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=src dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=gate dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=trk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trk_b dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=hld dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=hld_b dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {src} -75 -65 0 0 0.2 0.2 {}
T {gate} 75 -65 0 1 0.2 0.2 {}
T {ref} -75 -25 0 0 0.2 0.2 {}
T {trk} -75 -5 0 0 0.2 0.2 {}
T {trk_b} -75 15 0 0 0.2 0.2 {}
T {hld} -75 35 0 0 0.2 0.2 {}
T {hld_b} -75 55 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=boot_hi dir=inout}
T {boot_hi} 75 15 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=boot_lo dir=inout}
T {boot_lo} 75 55 0 1 0.2 0.2 {}
T {@symname} -75 -125 0 0 0.25 0.25 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trk_hf_b dir=in}
T {trk_hf_b} -75 75 0 0 0.2 0.2 {}
T {@name} -75 125 0 0 0.2 0.2 {}
