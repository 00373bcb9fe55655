v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input follower} -300 -300 0 0 0.5 0.5 {}
T {Own well tied to src, so no body effect.
L = 0.5 um: at 0.35 um DIBL against the src swing gave
-62 dBc static HD3 at ff_hot, at 0.5 um -67 dBc.
W = 280 um keeps Vsg at 0.80 V at ss_cold, so src tops
out at 1.40 V. Input capacitance near 0.1 pF.
10 um fingers, as in the bootstrap reference diode.} 60 -170 0 0 0.2 0.2 {}
T {0.9 mA at tt from a 10:1 copy of the bias cell's PMOS diode (W = 40 um, 100 uA).
L = 0.5 um for output resistance against the src swing.
W = 400 um holds Vdsat near 0.1 V, so it stays saturated
with src at 1.45 V and vdd at 1.71 V.} 60 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -260 -200 0 0 {name=p1 lab=vin}
C {devices/opin.sym} -220 -170 0 0 {name=p2 lab=src}
C {devices/ipin.sym} -260 -140 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -260 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -260 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M2
W=400
L=0.5
nf=40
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
C {devices/lab_pin.sym} -20 -280 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M1
W=280
L=0.5
nf=28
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
C {devices/lab_pin.sym} -20 -120 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 lab=src}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 lab=src}
