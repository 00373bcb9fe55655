v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input follower} -300 -300 0 0 0.5 0.5 {}
T {Figures (followers and follower_tone benches, schematic)

                          tt      ss_cold  ss_hot   ff_hot   ff_cold
hd3_static_dbc (base)    -80.78   -75.81   -76.97   -68.30   -83.02
mode_drop_mv              1.16     0.84     1.30     1.77     0.91
hd3_static_hf_dbc        -82.08   -73.63   -79.23   -77.24   -84.17
src_top_hf_v              1.264    1.418    1.180    1.085    1.303
source_margin_hf_v        0.363    0.154    0.346    0.589    0.422
drain_loop_pm_deg         72.8     71.1     70.3     76.9     75.5
drain_startup_ns          24.1     38.0     35.1     15.0     14.7
hd3_tone_dbc, 39.6875 MHz, high-frequency mode
                         -88.8    -86.5    -77.9    -72.6    -91.6
hd3_tone_dbc, 39.6875 MHz, base mode
                         -85.6    -80.5    -78.3    -70.9    -88.2
hd3_tone_dbc, 9.6875 MHz, high-frequency mode
                         -81.9    -73.7    -78.6    -75.8    -83.6
hd3_tone_dbc, 9.6875 MHz, base mode
                         -80.8    -76.1    -77.1    -68.1    -82.9} 500 -1100 0 0 0.2 0.2 {}
T {Drain buffer nodes in high-frequency mode (V, followers bench, schematic)

                    src     drain   level   sense   feed
ff_hot, bottom      0.598   0.175   0.841   0.658   1.034
ff_hot, top         1.085   0.604   0.779   0.605   1.004
ss_cold, bottom     0.926   0.294   1.130   0.773   1.311
ss_cold, top        1.418   0.760   1.100   0.747   1.300

In base mode hf_off turns M3 and M12 on and M8 off, and hf_on
turns M14 and M15 off and M9, M13 and M16 on, so drain sits at
vss, level and sense rest at vdd, M11's gate sits on src and
M4 is off.} 500 -700 0 0 0.2 0.2 {}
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
keeps the drain 0.8 to 1.8 mV above vss at the follower's
current (M6 is on too). Each mV of drop costs about
0.07 dB of base-mode HD3 at ff_hot.} -60 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M4
W=200
L=0.15
nf=20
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
C {devices/lab_pin.sym} 420 70 0 1 {name=lM4t lab=level}
C {devices/lab_pin.sym} 420 130 0 1 {name=lM4u lab=drain}
C {devices/lab_pin.sym} 420 100 0 1 {name=lM4b lab=drain}
T {Level follower: its source holds drain one Vgs below src.
LVT, W = 200 um, L = 0.15 um: Vgs of 0.42 to 0.65 V over
the corners, so drain stays 0.17 V above vss at the bottom
at ff_hot. Body on its source in its own p-well (deep
n-well), which flattens Vgs across the swing. A wider one
loads level_gate more: 280 um lost 2.7 dB at 40 MHz at ff_hot.} 340 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6
W=300
L=0.15
nf=30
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
C {devices/lab_pin.sym} 820 70 0 1 {name=lM6t lab=drain}
C {devices/lab_pin.sym} 820 130 0 1 {name=lM6u lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=lM6b lab=vss}
T {Sink for the follower's current plus M4's. W = 300 um,
L = 0.15 um keeps Vdsat near 0.09 V, so it stays out of
triode with drain at 0.17 V at ff_hot, and its gm sets the
loop gain at 40 MHz.} 740 145 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 420 -410 0 1 {name=lM7t lab=vdd}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lM7u lab=feed}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lM7b lab=vdd}
T {Loop current from vbp, 300 uA at tt (265 to 326 uA).
L = 1 um for output resistance at level.} 340 -335 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=M8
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
C {devices/lab_pin.sym} 380 -220 0 0 {name=lM8g lab=hf_off}
C {devices/lab_pin.sym} 420 -250 0 1 {name=lM8t lab=feed}
C {devices/lab_pin.sym} 420 -190 0 1 {name=lM8u lab=level}
C {devices/lab_pin.sym} 420 -220 0 1 {name=lM8b lab=vdd}
T {Turns the loop current off in base mode.} 340 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=M9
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
C {devices/lab_pin.sym} 780 -220 0 0 {name=lM9g lab=hf_on}
C {devices/lab_pin.sym} 820 -250 0 1 {name=lM9t lab=vdd}
C {devices/lab_pin.sym} 820 -190 0 1 {name=lM9u lab=sense}
C {devices/lab_pin.sym} 820 -220 0 1 {name=lM9b lab=vdd}
T {Holds sense at vdd in base mode, so M6 helps M3 and
the loop starts from a held drain when the mode changes.} 740 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M13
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
C {devices/lab_pin.sym} 1180 -220 0 0 {name=lM13g lab=hf_on}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=lM13t lab=vdd}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=lM13u lab=level}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=lM13b lab=vdd}
T {Holds level at vdd in base mode, so R1 carries no current
and M4 is off with its drain high.} 1140 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 -60 0 0 {name=R1
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -90 0 0 {name=lR1t lab=level}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lR1b lab=sense}
C {devices/lab_pin.sym} 780 -60 0 0 {name=lR1s lab=vss}
T {Level shift, about 4.5 kOhm. Its 37 to 76 uA put level
0.17 to 0.35 V above sense, so M4 keeps 0.09 V over Vdsat at the
top of the swing at ff_hot and M7 0.27 V at ss_cold.} 740 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14
W=2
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
C {devices/lab_pin.sym} 1180 100 0 0 {name=lM14g lab=hf_on}
C {devices/lab_pin.sym} 1220 70 0 1 {name=lM14t lab=sense}
C {devices/lab_pin.sym} 1220 130 0 1 {name=lM14u lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=lM14b lab=vss}
T {Current for R1, on only in high-frequency mode. A long
device in triode, 37 uA at ss_hot to 76 uA at ss_cold.} 1140 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=C1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=lC1t lab=level}
C {devices/lab_pin.sym} 1500 130 0 0 {name=lC1m lab=vdd}
T {Dominant pole at level, 3 pF. It gives at least 69 degrees
of loop phase margin at every corner and over the swing.
Returned to vdd so that level rises with the supply at
start-up; to vss, level lagged drain by 0.5 V and
forward-biased the well of M4.} 1440 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=lC2t lab=level}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=lC2m lab=sense}
T {Bypass of R1, 1.8 pF, so M6's gate sees level at high
frequency with no pole from R1.} 1440 -55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M11
W=14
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
C {devices/lab_pin.sym} 380 300 0 0 {name=lM11g lab=switch_gate}
C {devices/lab_pin.sym} 420 270 0 1 {name=lM11t lab=src}
C {devices/lab_pin.sym} 420 330 0 1 {name=lM11u lab=level_gate}
C {devices/lab_pin.sym} 420 300 0 1 {name=lM11b lab=src}
T {Gate switch for M4. PMOS only, LVT, well on src, so its
resistance moves little with the swing. A well at vdd cost
2.8 dB at ff_hot and 5 dB at ff_cold at 40 MHz, and an NMOS
half 5 to 14 dB at tt, ss_hot and ff_cold. Wider ones load
src more, so 14 um.} 340 345 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 820 270 0 1 {name=lM12t lab=level_gate}
C {devices/lab_pin.sym} 820 330 0 1 {name=lM12u lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=lM12b lab=vss}
T {Holds M4 off in base mode. L = 1 um slows the fall of
level_gate, so the step coupled into drain stays small.} 740 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lM15g lab=hf_on}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lM15t lab=switch_gate}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lM15u lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lM15b lab=vss}
T {Turns M11 on in high-frequency mode.} 1140 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M16
W=1
L=0.35
nf=1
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
C {devices/lab_pin.sym} 1480 300 0 0 {name=lM16g lab=hf_on}
C {devices/lab_pin.sym} 1520 270 0 1 {name=lM16t lab=src}
C {devices/lab_pin.sym} 1520 330 0 1 {name=lM16u lab=switch_gate}
C {devices/lab_pin.sym} 1520 300 0 1 {name=lM16b lab=src}
T {Ties M11's gate to src in base mode rather than to vdd, so
M11's gate is not accumulated against src and base mode
keeps its figures.} 1440 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M17
W=0.42
L=8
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
C {devices/lab_pin.sym} 1780 300 0 0 {name=lM17g lab=hf_on}
C {devices/lab_pin.sym} 1820 270 0 1 {name=lM17t lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 1 {name=lM17u lab=switch_gate}
C {devices/lab_pin.sym} 1820 300 0 1 {name=lM17b lab=vdd}
T {Weak pull-up on M11's gate in base mode, about 1 uA.
While vdd ramps, src sits near 0.1 V and M16 is off, so M11's
gate floated at src and its leakage into M12 pulled src low
enough that the hold edge took the gate node to -1.5 mV at
ff_hot. With this device M11's gate sits 50 mV above src there.
Once src is up, M16 holds the gate within a few mV of src.} 1740 345 0 0 0.15 0.15 {}
