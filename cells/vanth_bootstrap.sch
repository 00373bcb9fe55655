v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap} -300 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -260 -200 0 0 {name=p1 lab=src}
C {devices/opin.sym} -220 -170 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -260 -140 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -260 -110 0 0 {name=p4 lab=trk}
C {devices/ipin.sym} -260 -80 0 0 {name=p5 lab=trk_b}
C {devices/ipin.sym} -260 -50 0 0 {name=p6 lab=hld}
C {devices/ipin.sym} -260 -20 0 0 {name=p7 lab=hld_b}
C {devices/iopin.sym} -260 10 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -260 40 0 0 {name=p9 lab=vss}
C {devices/iopin.sym} -260 70 0 0 {name=p10 lab=boot_hi}
C {devices/iopin.sym} -260 100 0 0 {name=p11 lab=boot_lo}
C {devices/ipin.sym} -260 130 0 0 {name=p12 lab=trk_hf_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cb model=cap_mim_m3_1 W=70.5 L=70.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lCbt lab=boot_lo}
C {devices/lab_pin.sym} 0 30 0 0 {name=lCbm lab=boot_hi}
T {Cb, 10 pF: keeps eta above 0.96 against
0.35 pF of gate node, and the memory
term (W^2 / Cb) inside the settling budget.
capm on boot_lo, met3 on boot_hi.} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 180 0 0 0 {name=lM3g lab=trk}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM3d lab=gate}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM3s lab=boot_lo}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM3b lab=vss}
T {S3: 10 um gives about 400 ohm at
ss_cold with boot_lo at 0.7 V, so
(R3 + R7) x 0.35 pF stays under 0.3 ns.} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4
W=10
L=0.15
nf=2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=lM4g lab=hld_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM4d lab=gate}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM4s lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM4b lab=vdd}
T {S4: sets the sampling instant.
10 um pulls the gate to vdd in about
150 ps. Wider injects enough charge at
turn-off to lift the floating gate
past vdd + 0.09 V.} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M5P
W=10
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
C {devices/lab_pin.sym} 580 0 0 0 {name=lM5Pg lab=hld_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=lM5Pd lab=boot_lo}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lM5Ps lab=ref}
C {devices/lab_pin.sym} 620 0 0 1 {name=lM5Pb lab=vdd}
T {S5, PMOS half: passes ref near
the top (ref up to 1.45 V).} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5N
W=10
L=0.15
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
C {devices/lab_pin.sym} 780 0 0 0 {name=lM5Ng lab=hld}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lM5Nd lab=ref}
C {devices/lab_pin.sym} 820 30 0 1 {name=lM5Ns lab=boot_lo}
C {devices/lab_pin.sym} 820 0 0 1 {name=lM5Nb lab=vss}
T {S5, NMOS half: passes ref near
0.85 V at ss_cold, where the PMOS
half is off.} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6
W=20
L=0.15
nf=4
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
C {devices/lab_pin.sym} -20 300 0 0 {name=lM6g lab=hld_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=lM6d lab=boot_hi}
C {devices/lab_pin.sym} 20 270 0 1 {name=lM6s lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=lM6b lab=vdd}
T {S6: 20 um holds boot_hi at vdd in
hold against the off S7 fingers'
leakage to src (10 um left 0.24 mV
of settling error at ff_hot).} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M7P
W=12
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
C {devices/lab_pin.sym} 180 300 0 0 {name=lM7Pg lab=trk_b}
C {devices/lab_pin.sym} 220 330 0 1 {name=lM7Pd lab=boot_hi}
C {devices/lab_pin.sym} 220 270 0 1 {name=lM7Ps lab=src}
C {devices/lab_pin.sym} 220 300 0 1 {name=lM7Pb lab=vdd}
T {S7, PMOS half: src near 1.45 V.
12 um, not 10, makes up in base mode
for the drain of the off M7H on boot_hi.} 140 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M7N
W=10
L=0.15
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lM7Ng lab=trk}
C {devices/lab_pin.sym} 420 270 0 1 {name=lM7Nd lab=src}
C {devices/lab_pin.sym} 420 330 0 1 {name=lM7Ns lab=boot_hi}
C {devices/lab_pin.sym} 420 300 0 1 {name=lM7Nb lab=vss}
T {S7, NMOS half: src near 0.55 V.
LVT for the middle of the swing,
where both halves are weakest.} 340 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MREF
W=60
L=0.5
nf=6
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
C {devices/lab_pin.sym} 580 300 0 0 {name=lMREFg lab=ref}
C {devices/lab_pin.sym} 620 330 0 1 {name=lMREFd lab=ref}
C {devices/lab_pin.sym} 620 270 0 1 {name=lMREFs lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=lMREFb lab=vdd}
T {Reference diode: the follower's device
(L = 0.5 um, 10 um fingers) at its density
with 0.2 mA, so Vboot tracks Vsg of the
follower. 0.2 mA gives the gm that refills
Cb and CREF within one hold phase.} 540 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CREF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=lCREFt lab=ref}
C {devices/lab_pin.sym} 800 330 0 0 {name=lCREFm lab=vdd}
T {Reference decoupling, 5 pF: holds ref
while S5 recharges Cb.} 740 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M7H
W=20
L=0.35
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
C {devices/lab_pin.sym} -20 600 0 0 {name=lM7Hg lab=trk_hf_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=lM7Hd lab=boot_hi}
C {devices/lab_pin.sym} 20 570 0 1 {name=lM7Hs lab=src}
C {devices/lab_pin.sym} 20 600 0 1 {name=lM7Hb lab=vdd}
T {S7, high-frequency fingers: on only in
track with hf high. The drain's 81 fF of Cb
plate sets the gate's lag at 40 MHz, and the
PMOS half is weakest at the top of the swing.
20 um gave the best worst corner at
39.6875 MHz between 10 and 40 um. trk_hf_b
rises a gate delay before trk_b, so this
channel's charge leaves through the base S7.} -60 645 0 0 0.15 0.15 {}
