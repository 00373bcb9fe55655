v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 70 -120 70 160 {}
L 4 70 160 -70 160 {}
L 4 -70 160 -70 -120 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -40 -70 -40 {}
L 4 70 -80 90 -80 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 70 40 90 40 {}
L 4 70 80 90 80 {}
L 4 70 120 90 120 {}
L 4 -90 120 -70 120 {}
L 4 0 -140 0 -120 {}
L 4 0 160 0 180 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=clk dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=hf dir=in}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=hf_en dir=in}
T {hf_en} -65 -6 0 0 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=trk dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=trk_b dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=hld dir=out}
B 5 87.5 37.5 92.5 42.5 {name=hld_b dir=out}
B 5 87.5 77.5 92.5 82.5 {name=well_b dir=out}
B 5 87.5 117.5 92.5 122.5 {name=hf_on dir=out}
B 5 -92.5 117.5 -87.5 122.5 {name=hf_off dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=trk_hf_b dir=out}
T {trk_hf_b} -65 74 0 0 0.2 0.2 {}
T {clk} -65 -86 0 0 0.2 0.2 {}
T {hf} -65 -46 0 0 0.2 0.2 {}
T {trk} 65 -86 0 1 0.2 0.2 {}
T {trk_b} 65 -46 0 1 0.2 0.2 {}
T {hld} 65 -6 0 1 0.2 0.2 {}
T {hld_b} 65 34 0 1 0.2 0.2 {}
T {well_b} 65 74 0 1 0.2 0.2 {}
T {hf_on} 65 114 0 1 0.2 0.2 {}
T {hf_off} -65 114 0 0 0.2 0.2 {}
T {vdd} -10 -116 0 0 0.2 0.2 {}
T {vss} -10 142 0 0 0.2 0.2 {}
T {@symname} -65 -180 0 0 0.25 0.25 {}
T {@name} -65 190 0 0 0.2 0.2 {}
