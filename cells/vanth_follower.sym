v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -20 90 -20 {}
L 4 -90 20 -70 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 70 20 90 20 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vin dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=src dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=vbp dir=in}
B 5 87.5 17.5 92.5 22.5 {name=hf_on dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=hf_off dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vin} -65 -25 0 0 0.2 0.2 {}
T {src} 65 -25 0 1 0.2 0.2 {}
T {vbp} -65 15 0 0 0.2 0.2 {}
T {hf_on} 65 15 0 1 0.2 0.2 {}
T {hf_off} -65 35 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -65 -85 0 0 0.25 0.25 {}
T {@name} -65 65 0 0 0.2 0.2 {}
