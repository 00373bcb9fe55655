v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch} -300 -250 0 0 0.5 0.5 {}
T {LVT at L = 0.35 um for overdrive: Vsg is Vboot (0.47 to 0.81 V) against |Vth| of 0.43 to 0.68 V.
W = 80 um gives Ron of 410 to 500 ohm at ss_hot, so tau2 stays near 1 ns with 2 pF.
Wider lets the bootstrap memory (W^2 / Cb) eat the settling budget.
Ten 8 um fingers keep the gate RC well under 10 ps.
Well brought out as its own port for the back-gate buffer.} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -260 -160 0 0 {name=p1 lab=src}
C {devices/iopin.sym} -260 -130 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -260 -100 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -260 -70 0 0 {name=p4 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=80
L=0.35
nf=10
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=src}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=well}
