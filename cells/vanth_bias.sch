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
C {devices/opin.sym} -260 60 0 0 {name=p7 lab=hf_en}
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
T {Start-up before the power-on gate (stress bench, hf = 1, 100 ns ramp), volts:
          ss_cold                        ff_cold
t (ns)    vdd   vbn   vbp   refa         vdd   vbn   vbp   refa
 40       0.68  0.43  0.67  0.68         0.76  0.50  0.74  0.74
 60       1.03  0.64  1.00  1.00         1.13  0.71  1.07  1.05
 80       1.37  0.77  1.21  1.20         1.51  0.79  1.07  1.13
100       1.71  0.82  1.09  1.44         1.89  0.84  0.79  1.35
120       1.71  0.83  0.59  0.99         1.89  0.83  0.65  1.20
140       1.71  0.82  0.48  1.08         1.89  0.83  0.64  1.23
300       1.71  0.82  0.47  0.91         1.89  0.83  0.64  1.20
vbn follows R1 within a few ns. vbp rides up with vdd, because M2 cannot
pull the followers' gates down as fast as the ramp couples them up, and
settles only near 150 ns at ss_cold. The gate below waits for it.} 1300 100 0 0 0.18 0.18 {}
T {Power-on gate} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6
W=2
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
C {devices/lab_pin.sym} -20 800 0 0 {name=lM6g lab=vbn}
C {devices/lab_pin.sym} 20 770 0 1 {name=lM6d lab=det}
C {devices/lab_pin.sym} 20 830 0 1 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=lM6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 800 0 0 {name=M7
W=2.8
L=0.5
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
C {devices/lab_pin.sym} 140 800 0 0 {name=lM7g lab=vdd}
C {devices/lab_pin.sym} 180 770 0 1 {name=lM7d lab=vdd}
C {devices/lab_pin.sym} 180 830 0 1 {name=lM7s lab=det}
C {devices/lab_pin.sym} 180 800 0 1 {name=lM7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 920 0 0 {name=lM8g lab=det}
C {devices/lab_pin.sym} 620 890 0 1 {name=lM8d lab=det_b}
C {devices/lab_pin.sym} 620 950 0 1 {name=lM8s lab=hys}
C {devices/lab_pin.sym} 620 920 0 1 {name=lM8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lM9g lab=ok}
C {devices/lab_pin.sym} 620 970 0 1 {name=lM9d lab=hys}
C {devices/lab_pin.sym} 620 1030 0 1 {name=lM9s lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=lM9b lab=vss}
T {Supply detector. M7 pulls det up against M6, half
the resistor current, and ok rises at 1.61 to 1.63 V
and falls at 1.38 to 1.45 V over the corners (por
bench). An LVT M6 spread the rise over 1.56 to 1.66 V.} -30 880 0 0 0.18 0.18 {}
T {M6 at W 2, half of R1's current. At a quarter,
M7 had to be narrow to reach 1.6 V, and the rise
sat 30 mV higher at ss_hot than at ss_cold.} -420 730 0 0 0.18 0.18 {}
T {M7 at W 2.8 sets the rise with the stacked
inverter. The rise moves by about 2.4 times
M7's offset, so it is kept wide.} 230 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 760 0 0 {name=M12
W=1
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
C {devices/lab_pin.sym} 740 760 0 0 {name=lM12g lab=det_b}
C {devices/lab_pin.sym} 780 730 0 1 {name=lM12d lab=vdd}
C {devices/lab_pin.sym} 780 790 0 1 {name=lM12s lab=ok}
C {devices/lab_pin.sym} 780 760 0 1 {name=lM12b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 840 0 0 {name=M13
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 740 840 0 0 {name=lM13g lab=det_b}
C {devices/lab_pin.sym} 780 810 0 1 {name=lM13d lab=ok}
C {devices/lab_pin.sym} 780 870 0 1 {name=lM13s lab=vss}
C {devices/lab_pin.sym} 780 840 0 1 {name=lM13b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M10a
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
C {devices/lab_pin.sym} 280 1100 0 0 {name=lM10ag lab=det}
C {devices/lab_pin.sym} 320 1070 0 1 {name=lM10at lab=vdd}
C {devices/lab_pin.sym} 320 1130 0 1 {name=lM10au lab=inv_p1}
C {devices/lab_pin.sym} 320 1100 0 1 {name=lM10ab lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1180 0 0 {name=M10b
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
C {devices/lab_pin.sym} 280 1180 0 0 {name=lM10bg lab=det}
C {devices/lab_pin.sym} 320 1150 0 1 {name=lM10bt lab=inv_p1}
C {devices/lab_pin.sym} 320 1210 0 1 {name=lM10bu lab=inv_p2}
C {devices/lab_pin.sym} 320 1180 0 1 {name=lM10bb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1260 0 0 {name=M10c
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
C {devices/lab_pin.sym} 280 1260 0 0 {name=lM10cg lab=det}
C {devices/lab_pin.sym} 320 1230 0 1 {name=lM10ct lab=inv_p2}
C {devices/lab_pin.sym} 320 1290 0 1 {name=lM10cu lab=inv_p3}
C {devices/lab_pin.sym} 320 1260 0 1 {name=lM10cb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1340 0 0 {name=M10d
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
C {devices/lab_pin.sym} 280 1340 0 0 {name=lM10dg lab=det}
C {devices/lab_pin.sym} 320 1310 0 1 {name=lM10dt lab=inv_p3}
C {devices/lab_pin.sym} 320 1370 0 1 {name=lM10du lab=det_b}
C {devices/lab_pin.sym} 320 1340 0 1 {name=lM10db lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=M11a
W=2
L=0.18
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
C {devices/lab_pin.sym} 440 1100 0 0 {name=lM11ag lab=det}
C {devices/lab_pin.sym} 480 1070 0 1 {name=lM11at lab=det_b}
C {devices/lab_pin.sym} 480 1130 0 1 {name=lM11au lab=inv_n1}
C {devices/lab_pin.sym} 480 1100 0 1 {name=lM11ab lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1180 0 0 {name=M11b
W=2
L=0.18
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
C {devices/lab_pin.sym} 440 1180 0 0 {name=lM11bg lab=det}
C {devices/lab_pin.sym} 480 1150 0 1 {name=lM11bt lab=inv_n1}
C {devices/lab_pin.sym} 480 1210 0 1 {name=lM11bu lab=inv_n2}
C {devices/lab_pin.sym} 480 1180 0 1 {name=lM11bb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1260 0 0 {name=M11c
W=2
L=0.18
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
C {devices/lab_pin.sym} 440 1260 0 0 {name=lM11cg lab=det}
C {devices/lab_pin.sym} 480 1230 0 1 {name=lM11ct lab=inv_n2}
C {devices/lab_pin.sym} 480 1290 0 1 {name=lM11cu lab=inv_n3}
C {devices/lab_pin.sym} 480 1260 0 1 {name=lM11cb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1340 0 0 {name=M11d
W=2
L=0.18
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
C {devices/lab_pin.sym} 440 1340 0 0 {name=lM11dg lab=det}
C {devices/lab_pin.sym} 480 1310 0 1 {name=lM11dt lab=inv_n3}
C {devices/lab_pin.sym} 480 1370 0 1 {name=lM11du lab=vss}
C {devices/lab_pin.sym} 480 1340 0 1 {name=lM11db lab=vss}
T {First inverter, four in series on each side. The
stacks keep the short-channel thresholds that set
the rise and average four mismatch draws each. The
single 1 / 0.15 um pair spread the rise over 1.59
to 1.81 V in ten mismatch samples at ss_cold and
drew most of the gate's current. The NMOS is at
L 0.18 because at 0.15 the rise sat 40 mV lower at
ff_cold than at ss_cold, and hf_on rose there with
only 95.5 % of the final bias current.} 260 1400 0 0 0.18 0.18 {}
T {M8 and M9 lower the inverter's
threshold once ok is high,
for hysteresis.} 700 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=lC1t lab=timer}
C {devices/lab_pin.sym} 1000 830 0 0 {name=lC1m lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 760 0 0 {name=M14
W=0.5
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
C {devices/lab_pin.sym} 1140 760 0 0 {name=lM14g lab=ok}
C {devices/lab_pin.sym} 1180 730 0 1 {name=lM14d lab=vdd}
C {devices/lab_pin.sym} 1180 790 0 1 {name=lM14s lab=timer}
C {devices/lab_pin.sym} 1180 760 0 1 {name=lM14b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 840 0 0 {name=M15
W=1
L=4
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
C {devices/lab_pin.sym} 1140 840 0 0 {name=lM15g lab=vbn}
C {devices/lab_pin.sym} 1180 810 0 1 {name=lM15d lab=timer}
C {devices/lab_pin.sym} 1180 870 0 1 {name=lM15s lab=vss}
C {devices/lab_pin.sym} 1180 840 0 1 {name=lM15b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 840 0 0 {name=M20
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1260 840 0 0 {name=lM20g lab=hf_en}
C {devices/lab_pin.sym} 1300 810 0 1 {name=lM20d lab=timer}
C {devices/lab_pin.sym} 1300 870 0 1 {name=lM20s lab=vss}
C {devices/lab_pin.sym} 1300 840 0 1 {name=lM20b lab=vss}
T {Delay: C1 to vdd, so timer rides up with the
supply however fast it ramps. M14 empties C1
until ok, then M15 charges it with a share of
the resistor current. M20 holds timer low once
hf_en is high, so a supply step cannot toggle it.} 970 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=M16
W=1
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
C {devices/lab_pin.sym} 1480 760 0 0 {name=lM16g lab=det_b}
C {devices/lab_pin.sym} 1520 730 0 1 {name=lM16d lab=vdd}
C {devices/lab_pin.sym} 1520 790 0 1 {name=lM16s lab=nor_mid}
C {devices/lab_pin.sym} 1520 760 0 1 {name=lM16b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 840 0 0 {name=M17
W=1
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
C {devices/lab_pin.sym} 1480 840 0 0 {name=lM17g lab=timer}
C {devices/lab_pin.sym} 1520 810 0 1 {name=lM17d lab=nor_mid}
C {devices/lab_pin.sym} 1520 870 0 1 {name=lM17s lab=hf_en}
C {devices/lab_pin.sym} 1520 840 0 1 {name=lM17b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 920 0 0 {name=M18
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 1480 920 0 0 {name=lM18g lab=timer}
C {devices/lab_pin.sym} 1520 890 0 1 {name=lM18d lab=hf_en}
C {devices/lab_pin.sym} 1520 950 0 1 {name=lM18s lab=vss}
C {devices/lab_pin.sym} 1520 920 0 1 {name=lM18b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 920 0 0 {name=M19
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 1600 920 0 0 {name=lM19g lab=det_b}
C {devices/lab_pin.sym} 1640 890 0 1 {name=lM19d lab=hf_en}
C {devices/lab_pin.sym} 1640 950 0 1 {name=lM19s lab=vss}
C {devices/lab_pin.sym} 1640 920 0 1 {name=lM19b lab=vss}
T {hf_en high once the supply is
above the detector and the
delay has run out. A brown-out
resets det_b, hf_en and C1.} 1470 960 0 0 0.18 0.18 {}
