v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling core of one half} -300 -350 0 0 0.5 0.5 {}
C {devices/iopin.sym} -260 -300 0 0 {name=p1 lab=src}
C {devices/iopin.sym} -260 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -260 -240 0 0 {name=p3 lab=xout}
C {devices/iopin.sym} -260 -210 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -260 -180 0 0 {name=p5 lab=well}
C {devices/iopin.sym} -260 -150 0 0 {name=p6 lab=boot_hi}
C {devices/iopin.sym} -260 -120 0 0 {name=p7 lab=boot_lo}
C {devices/opin.sym} -220 -90 0 0 {name=p8 lab=buf}
C {devices/ipin.sym} -260 -60 0 0 {name=p9 lab=sense}
C {devices/ipin.sym} -260 -30 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -260 0 0 0 {name=p11 lab=ref}
C {devices/ipin.sym} -260 30 0 0 {name=p12 lab=trk}
C {devices/ipin.sym} -260 60 0 0 {name=p13 lab=trk_b}
C {devices/ipin.sym} -260 90 0 0 {name=p14 lab=hld}
C {devices/ipin.sym} -260 120 0 0 {name=p15 lab=hld_b}
C {devices/ipin.sym} -260 150 0 0 {name=p16 lab=well_b}
C {devices/iopin.sym} -260 180 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -260 210 0 0 {name=p18 lab=vss}
C {devices/ipin.sym} -260 240 0 0 {name=p19 lab=trk_hf_b}
C {vanth_switch.sym} 0 0 0 0 {name=xswitch}
C {devices/lab_pin.sym} -80 -20 0 0 {name=lxswitch0 lab=src}
C {devices/lab_pin.sym} 80 -20 0 1 {name=lxswitch1 lab=out}
C {devices/lab_pin.sym} -80 20 0 0 {name=lxswitch2 lab=gate}
C {devices/lab_pin.sym} 80 20 0 1 {name=lxswitch3 lab=well}
T {Sampling PMOS in its own n-well.} -60 130 0 0 0.15 0.15 {}
C {vanth_bootstrap.sym} 400 0 0 0 {name=xboot}
C {devices/lab_pin.sym} 300 -60 0 0 {name=lxboot0 lab=src}
C {devices/lab_pin.sym} 500 -60 0 1 {name=lxboot1 lab=gate}
C {devices/lab_pin.sym} 300 -20 0 0 {name=lxboot2 lab=ref}
C {devices/lab_pin.sym} 300 0 0 0 {name=lxboot3 lab=trk}
C {devices/lab_pin.sym} 300 20 0 0 {name=lxboot4 lab=trk_b}
C {devices/lab_pin.sym} 300 40 0 0 {name=lxboot5 lab=hld}
C {devices/lab_pin.sym} 300 60 0 0 {name=lxboot6 lab=hld_b}
C {devices/lab_pin.sym} 400 -120 0 0 {name=lxboot7 lab=vdd}
C {devices/lab_pin.sym} 400 140 0 0 {name=lxboot8 lab=vss}
C {devices/lab_pin.sym} 500 20 0 1 {name=lxboot9 lab=boot_hi}
C {devices/lab_pin.sym} 500 60 0 1 {name=lxboot10 lab=boot_lo}
C {devices/lab_pin.sym} 300 80 0 0 {name=lxboot11 lab=trk_hf_b}
T {Bootstrap: Cb, S3 to S7, reference diode.} 340 150 0 0 0.15 0.15 {}
C {vanth_wellbuf.sym} 800 0 0 0 {name=xwell}
C {devices/lab_pin.sym} 700 -60 0 0 {name=lxwell0 lab=src}
C {devices/lab_pin.sym} 900 -60 0 1 {name=lxwell1 lab=well}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lxwell2 lab=vbn}
C {devices/lab_pin.sym} 700 0 0 0 {name=lxwell3 lab=trk}
C {devices/lab_pin.sym} 700 30 0 0 {name=lxwell4 lab=trk_b}
C {devices/lab_pin.sym} 700 60 0 0 {name=lxwell5 lab=well_b}
C {devices/lab_pin.sym} 900 -30 0 1 {name=lxwell6 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=lxwell7 lab=vss}
C {devices/lab_pin.sym} 900 30 0 1 {name=lxwell8 lab=buf}
C {devices/lab_pin.sym} 900 60 0 1 {name=lxwell9 lab=sense}
T {Back-gate follower and S1, S2.
buf and sense are joined in the half.} 740 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Chold model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lCholdt lab=out}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lCholdm lab=vss}
T {xout is the other half's output. A drawn metal
comb from src to xout matches the switch's own
src-to-out coupling, so the hold-mode feedthrough
cancels in the differential output.} -300 300 0 0 0.15 0.15 {}
T {Hold capacitor, 2 pF: 31.5 um square MIM.
kT/C of 74 uV rms differential at 125 C.
capm on out, met3 on vss.} 1140 45 0 0 0.15 0.15 {}
