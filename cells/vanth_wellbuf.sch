v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Well buffer} -300 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -260 -200 0 0 {name=p1 lab=src}
C {devices/iopin.sym} -260 -170 0 0 {name=p2 lab=well}
C {devices/ipin.sym} -260 -140 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -260 -110 0 0 {name=p4 lab=trk}
C {devices/ipin.sym} -260 -80 0 0 {name=p5 lab=trk_b}
C {devices/ipin.sym} -260 -50 0 0 {name=p6 lab=well_b}
C {devices/iopin.sym} -260 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -260 10 0 0 {name=p8 lab=vss}
C {devices/opin.sym} -220 40 0 0 {name=p9 lab=buf}
C {devices/ipin.sym} -260 70 0 0 {name=p10 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=src}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1d lab=mirror}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1s lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=vss}
T {Pair, src side: LVT so the tail keeps
0.2 V at the bottom of the swing.
L = 0.5 um for gain near 40.} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2g lab=sense}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM2d lab=buf}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM2s lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM2b lab=vss}
T {Pair, feedback side: matched to M1.} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lM3g lab=mirror}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lM3d lab=mirror}
C {devices/lab_pin.sym} 20 -230 0 1 {name=lM3s lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lM3b lab=vdd}
T {Mirror diode: LVT and wide, so the
mirror node stays high enough for M1
at the top of the swing.} -60 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lM4g lab=mirror}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lM4d lab=buf}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lM4s lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lM4b lab=vdd}
T {Mirror output: matched to M3.} 140 -155 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M5
W=24
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 200 0 0 {name=lM5g lab=vbn}
C {devices/lab_pin.sym} 120 170 0 1 {name=lM5d lab=tail}
C {devices/lab_pin.sym} 120 230 0 1 {name=lM5s lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=lM5b lab=vss}
T {Tail: six times the 4 um bias diode,
150 uA, slews 0.4 pF at 0.4 V/ns.} 40 245 0 0 0.15 0.15 {}
T {buf and sense are separate ports, joined
one level up, so the stability bench can
open the loop between them.} 340 -55 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M6N
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM6Ng lab=trk}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM6Nd lab=buf}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM6Ns lab=well}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM6Nb lab=vss}
T {S1, NMOS half: passes the bottom of
the swing with trk at vdd.} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6P
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=lM6Pg lab=trk_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=lM6Pd lab=buf}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lM6Ps lab=well}
C {devices/lab_pin.sym} 820 0 0 1 {name=lM6Pb lab=vdd}
T {S1, PMOS half: passes the top of the
swing. Together near 1 kOhm, so the
well lags src by under 0.5 ns.} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=lM7g lab=well_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lM7d lab=well}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lM7s lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lM7b lab=vdd}
T {S2: weak on purpose. The well returns
to vdd in about 1 ns, which keeps its
step through the gate and drain
junction small.} 940 45 0 0 0.15 0.15 {}
