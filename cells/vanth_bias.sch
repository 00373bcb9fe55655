v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -300 -250 0 0 0.5 0.5 {}
T {Plain resistor reference, not self-biased: the diode pulls the current as soon as vdd is up,
so no start-up circuit is needed. The current follows vdd and the res_high_po corner.} -300 -200 0 0 0.2 0.2 {}
C {devices/opin.sym} -260 -120 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -260 -90 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -260 -60 0 0 {name=p3 lab=refa}
C {devices/iopin.sym} -260 -30 0 0 {name=p4 lab=refb}
C {devices/iopin.sym} -260 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -260 30 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=R1
W=1
L=121
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 10 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l3 lab=vss}
T {res_high_po, not xhigh: xhigh loses its tempco in ngspice.
W = 1 um for matching, L sets 25 uA at tt into M1.} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M1
W=4
L=1
nf=1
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
C {devices/lab_pin.sym} -20 140 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 20 110 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 lab=vss}
T {Reference diode, 25 uA. L = 1 um so the mirrors
keep their ratio at 1.0 to 1.2 V drain.} 70 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
W=16
L=1
nf=4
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
T {Four fingers of M1, 100 uA into the PMOS diode.
At 25 uA vbp was still 0.2 V high when the first
track began after the supply ramp, the followers
could not refill the empty hold capacitors, and
the gate went 9 mV below ground at ff_cold.} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=M3
W=40
L=0.5
nf=8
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
C {devices/lab_pin.sym} -20 460 0 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 20 460 0 1 {name=l15 lab=vdd}
T {PMOS diode, 100 uA. Followers use L = 0.5 W = 400 nf = 40
(10 times this, 1 mA each).} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M4
W=32
L=1
nf=8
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
C {devices/lab_pin.sym} 580 140 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 620 110 0 1 {name=l17 lab=refa}
C {devices/lab_pin.sym} 620 170 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 140 0 1 {name=l19 lab=vss}
T {Eight fingers of M1, 200 uA sink for
the reference diode of half a. At 100 uA
the diode refilled Cb too slowly in hold,
and a step left 0.2 mV of memory.} 670 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5
W=32
L=1
nf=8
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 lab=refb}
C {devices/lab_pin.sym} 620 330 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l23 lab=vss}
T {Eight fingers of M1, 200 uA sink for
the reference diode of half b. At 100 uA
the diode refilled Cb too slowly in hold,
and a step left 0.2 mV of memory.} 670 280 0 0 0.2 0.2 {}
