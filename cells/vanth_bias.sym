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
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vbp dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=vbn dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=refa dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=refb dir=inout}
L 4 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=hf_en dir=out}
T {hf_en} 65 44 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vbp} -65 -26 0 0 0.2 0.2 {}
T {vbn} -65 14 0 0 0.2 0.2 {}
T {refa} 65 -26 0 1 0.2 0.2 {}
T {refb} 65 14 0 1 0.2 0.2 {}
T {vdd} -10 -56 0 0 0.2 0.2 {}
T {vss} -10 42 0 0 0.2 0.2 {}
T {@symname} -65 -120 0 0 0.25 0.25 {}
T {@name} -65 90 0 0 0.2 0.2 {}
