v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input follower} -300 -300 0 0 0.5 0.5 {}
T {Figures (followers and follower_tone benches, schematic)

                          tt      ss_cold  ss_hot   ff_hot   ff_cold
hd3_static_dbc (base)    -80.76   -75.81   -76.94   -68.23   -83.02
mode_drop_mv              1.87     1.34     2.12     2.87     1.48
hd3_static_hf_dbc        -81.01   -72.86   -78.48   -73.72   -83.18
src_top_hf_v              1.260    1.415    1.176    1.078    1.297
source_margin_hf_v        0.367    0.157    0.349    0.596    0.427
drain_loop_pm_deg         67.5     66.0     69.0     69.0     66.3
drain_startup_ns          24.8     42.3     34.7     15.0     15.1
hd3_tone_dbc, 39.6875 MHz, high-frequency mode
                         -71.7    -51.9    -57.2    -49.5    -72.7
hd3_tone_dbc, 9.6875 MHz, high-frequency mode
                         -81.2    -59.6    -65.5    -54.8    -83.8
hd3_tone_dbc, 9.6875 MHz, base mode
                         -80.8    -76.1    -77.0    -68.0    -82.9} 500 -1100 0 0 0.2 0.2 {}
T {Drain buffer nodes in high-frequency mode (V, followers bench, schematic)

                    src     drain   level   sense   feed
ff_hot, bottom      0.590   0.079   1.190   1.341   1.497
ff_hot, top         1.078   0.492   0.844   0.861   1.164
ss_cold, bottom     0.924   0.256   0.830   0.874   1.363
ss_cold, top        1.415   0.680   0.822   0.860   1.361

level_gate follows src through M10 and M11. In base mode
hf_off turns M3, M12 and M13 on and M8 off, and hf_on turns
M5, M10 and M11 off and M9 on, so drain sits at vss, the
loop carries no current and M4 is off.} 500 -700 0 0 0.2 0.2 {}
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
C {devices/ipin.sym} -260 -50 0 0 {name=p6 lab=hf_on}
C {devices/ipin.sym} -260 -20 0 0 {name=p7 lab=hf_off}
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
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 lab=drain}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3
W=400
L=0.15
nf=40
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
C {devices/lab_pin.sym} -20 100 0 0 {name=lM3g lab=hf_off}
C {devices/lab_pin.sym} 20 70 0 1 {name=lM3d lab=drain}
C {devices/lab_pin.sym} 20 130 0 1 {name=lM3s lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=lM3b lab=vss}
T {Mode switch, on in base mode. W = 400 um, L = 0.15 um
keeps the drain 1.3 to 2.9 mV above vss at the follower's
current (M6 is on too). Each mV of drop costs about
0.07 dB of base-mode HD3 at ff_hot.} -60 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M4
W=150
L=0.5
nf=15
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
C {devices/lab_pin.sym} 380 100 0 0 {name=lM4g lab=level_gate}
C {devices/lab_pin.sym} 420 70 0 1 {name=lM4d lab=level}
C {devices/lab_pin.sym} 420 130 0 1 {name=lM4s lab=drain}
C {devices/lab_pin.sym} 420 100 0 1 {name=lM4b lab=vss}
T {Level follower: its source holds drain one Vgs below src,
and the loop through M6 keeps its current at M7's.
LVT, W = 150 um, L = 0.5 um: Vgs of 0.51 to 0.73 V over the
corners, and the 300 uA absorbs the follower's load current
at 40 MHz that the loop cannot. Body on vss, so the body
effect adds 70 mV across the swing.} 340 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=M5
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 380 -60 0 0 {name=lM5g lab=hf_on}
C {devices/lab_pin.sym} 420 -90 0 1 {name=lM5d lab=sense}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM5s lab=level}
C {devices/lab_pin.sym} 420 -60 0 1 {name=lM5b lab=vss}
T {Opens the level path in base mode, so sense can rest at vdd.
LVT because at ss_cold its gate has only 0.9 V over level.} 340 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6
W=80
L=0.5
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
C {devices/lab_pin.sym} 780 100 0 0 {name=lM6g lab=sense}
C {devices/lab_pin.sym} 820 70 0 1 {name=lM6d lab=drain}
C {devices/lab_pin.sym} 820 130 0 1 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=lM6b lab=vss}
T {Sink for the follower's current plus M7's. W = 80 um,
L = 0.5 um puts sense near 0.86 V at the top of the swing,
which leaves M4 0.14 V at ss_cold. At the bottom it runs in
triode and sense rises to 1.34 V at ff_hot.} 740 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=M7
W=360
L=1
nf=72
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
C {devices/lab_pin.sym} 380 -380 0 0 {name=lM7g lab=vbp}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lM7d lab=feed}
C {devices/lab_pin.sym} 420 -410 0 1 {name=lM7s lab=vdd}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lM7b lab=vdd}
T {Loop current from vbp, 300 uA at tt (265 to 326 uA).
L = 1 um so the rise of sense at the bottom of the swing
moves it little.} 340 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=M8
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
C {devices/lab_pin.sym} 380 -220 0 0 {name=lM8g lab=hf_off}
C {devices/lab_pin.sym} 420 -190 0 1 {name=lM8d lab=sense}
C {devices/lab_pin.sym} 420 -250 0 1 {name=lM8s lab=feed}
C {devices/lab_pin.sym} 420 -220 0 1 {name=lM8b lab=vdd}
T {Turns the loop current off in base mode.} 340 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=M9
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
C {devices/lab_pin.sym} 780 -220 0 0 {name=lM9g lab=hf_on}
C {devices/lab_pin.sym} 820 -190 0 1 {name=lM9d lab=sense}
C {devices/lab_pin.sym} 820 -250 0 1 {name=lM9s lab=vdd}
C {devices/lab_pin.sym} 820 -220 0 1 {name=lM9b lab=vdd}
T {Holds sense at vdd in base mode, so M6 helps M3 and
the loop starts from a held drain when the mode changes.} 740 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=lC1t lab=sense}
C {devices/lab_pin.sym} 1100 130 0 0 {name=lC1m lab=vss}
T {Dominant pole at sense, 3.5 pF.} 1040 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C2 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lC2t lab=sense}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lC2m lab=drain}
T {Miller capacitor across M6, 1 pF. It splits the poles at
sense and drain, and with C1 gives at least 66 degrees of
loop phase margin at every corner and over the swing.} 1040 -55 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM10g lab=hf_on}
C {devices/lab_pin.sym} 20 270 0 1 {name=lM10d lab=src}
C {devices/lab_pin.sym} 20 330 0 1 {name=lM10s lab=level_gate}
C {devices/lab_pin.sym} 20 300 0 1 {name=lM10b lab=vss}
T {Gate switch for M4, with M11. In base mode M4's channel
on src cost 12 dB of HD3 at 40 MHz (tt), so the gate is
cut off from src. 20 um and 40 um keep the lag of M4's
gate small at 40 MHz.} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M11
W=40
L=0.15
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lM11g lab=hf_off}
C {devices/lab_pin.sym} 420 330 0 1 {name=lM11d lab=level_gate}
C {devices/lab_pin.sym} 420 270 0 1 {name=lM11s lab=src}
C {devices/lab_pin.sym} 420 300 0 1 {name=lM11b lab=vdd}
T {PMOS half of the gate switch.} 340 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M12
W=1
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
C {devices/lab_pin.sym} 780 300 0 0 {name=lM12g lab=hf_off}
C {devices/lab_pin.sym} 820 270 0 1 {name=lM12d lab=level_gate}
C {devices/lab_pin.sym} 820 330 0 1 {name=lM12s lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=lM12b lab=vss}
T {Holds M4 off in base mode. L = 1 um slows the fall of
level_gate, so the step coupled into level stays small.} 740 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 300 0 0 {name=lM13g lab=hf_off}
C {devices/lab_pin.sym} 1120 270 0 1 {name=lM13d lab=level}
C {devices/lab_pin.sym} 1120 330 0 1 {name=lM13s lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=lM13b lab=vss}
T {Ties level to vss in base mode. Left floating, it was
coupled to -0.32 V by the falling gate of M4 and put
2.11 V across M5 at ff_cold.} 1040 345 0 0 0.15 0.15 {}
