v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -145 80 -145 {}
L 4 80 -145 80 175 {}
L 4 80 175 -80 175 {}
L 4 -80 175 -80 -145 {}
L 4 -80 -125 -100 -125 {}
B 5 -102.5 -127.5 -97.5 -122.5 {name=src dir=inout}
T {src} -75 -129 0 0 0.2 0.2 {}
L 4 -80 -95 -100 -95 {}
B 5 -102.5 -97.5 -97.5 -92.5 {name=out dir=inout}
T {out} -75 -99 0 0 0.2 0.2 {}
L 4 -80 -65 -100 -65 {}
B 5 -102.5 -67.5 -97.5 -62.5 {name=xout dir=inout}
T {xout} -75 -69 0 0 0.2 0.2 {}
L 4 -80 -35 -100 -35 {}
B 5 -102.5 -37.5 -97.5 -32.5 {name=gate dir=inout}
T {gate} -75 -39 0 0 0.2 0.2 {}
L 4 -80 -5 -100 -5 {}
B 5 -102.5 -7.5 -97.5 -2.5 {name=well dir=inout}
T {well} -75 -9 0 0 0.2 0.2 {}
L 4 -80 25 -100 25 {}
B 5 -102.5 22.5 -97.5 27.5 {name=boot_hi dir=inout}
T {boot_hi} -75 21 0 0 0.2 0.2 {}
L 4 -80 55 -100 55 {}
B 5 -102.5 52.5 -97.5 57.5 {name=boot_lo dir=inout}
T {boot_lo} -75 51 0 0 0.2 0.2 {}
L 4 -80 85 -100 85 {}
B 5 -102.5 82.5 -97.5 87.5 {name=buf dir=out}
T {buf} -75 81 0 0 0.2 0.2 {}
L 4 -80 115 -100 115 {}
B 5 -102.5 112.5 -97.5 117.5 {name=sense dir=in}
T {sense} -75 111 0 0 0.2 0.2 {}
L 4 80 -125 100 -125 {}
B 5 97.5 -127.5 102.5 -122.5 {name=vbn dir=in}
T {vbn} 75 -129 0 1 0.2 0.2 {}
L 4 80 -95 100 -95 {}
B 5 97.5 -97.5 102.5 -92.5 {name=ref dir=inout}
T {ref} 75 -99 0 1 0.2 0.2 {}
L 4 80 -65 100 -65 {}
B 5 97.5 -67.5 102.5 -62.5 {name=trk dir=in}
T {trk} 75 -69 0 1 0.2 0.2 {}
L 4 80 -35 100 -35 {}
B 5 97.5 -37.5 102.5 -32.5 {name=trk_b dir=in}
T {trk_b} 75 -39 0 1 0.2 0.2 {}
L 4 80 -5 100 -5 {}
B 5 97.5 -7.5 102.5 -2.5 {name=hld dir=in}
T {hld} 75 -9 0 1 0.2 0.2 {}
L 4 80 25 100 25 {}
B 5 97.5 22.5 102.5 27.5 {name=hld_b dir=in}
T {hld_b} 75 21 0 1 0.2 0.2 {}
L 4 80 55 100 55 {}
B 5 97.5 52.5 102.5 57.5 {name=well_b dir=in}
T {well_b} 75 51 0 1 0.2 0.2 {}
L 4 80 85 100 85 {}
B 5 97.5 82.5 102.5 87.5 {name=vdd dir=inout}
T {vdd} 75 81 0 1 0.2 0.2 {}
L 4 80 115 100 115 {}
B 5 97.5 112.5 102.5 117.5 {name=vss dir=inout}
T {vss} 75 111 0 1 0.2 0.2 {}
L 4 80 145 100 145 {}
B 5 97.5 142.5 102.5 147.5 {name=trk_hf_b dir=in}
T {trk_hf_b} 75 141 0 1 0.2 0.2 {}
T {@symname} -75 -165 0 0 0.25 0.25 {}
T {@name} -75 180 0 0 0.2 0.2 {}
