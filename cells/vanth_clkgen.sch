v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock phase generator} -300 -250 0 0 0.5 0.5 {}
C {devices/ipin.sym} -260 -160 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -260 -130 0 0 {name=p2 lab=trk}
C {devices/opin.sym} -260 -100 0 0 {name=p3 lab=trk_b}
C {devices/opin.sym} -260 -70 0 0 {name=p4 lab=hld}
C {devices/opin.sym} -260 -40 0 0 {name=p5 lab=hld_b}
C {devices/opin.sym} -260 -10 0 0 {name=p6 lab=well_b}
C {devices/ipin.sym} -260 80 0 0 {name=p9 lab=hf}
C {devices/opin.sym} -260 110 0 0 {name=p10 lab=hf_on}
C {devices/opin.sym} -260 140 0 0 {name=p11 lab=hf_off}
C {devices/opin.sym} -260 170 0 0 {name=p12 lab=trk_hf_b}
C {devices/iopin.sym} -260 20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -260 50 0 0 {name=p8 lab=vss}
T {Input buffer} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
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
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M2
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
C {devices/lab_pin.sym} -20 -20 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 lab=clk_b}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l8 lab=vss}
T {Small first stage: light
load on the 50 ohm input.} -30 30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l9 lab=clk_b}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l11 lab=clk_buf}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -20 0 0 {name=M4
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
C {devices/lab_pin.sym} 240 -20 0 0 {name=l13 lab=clk_b}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l14 lab=clk_buf}
C {devices/lab_pin.sym} 280 10 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l16 lab=vss}
T {Second stage drives the hold
NOR and the track NAND.} 230 30 0 0 0.18 0.18 {}
T {Non-overlap latch} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5
W=7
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
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=clk_buf}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=trk_en_b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 280 0 0 {name=l21 lab=hld_b}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l23 lab=trk_en_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M7
W=8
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
C {devices/lab_pin.sym} -20 360 0 0 {name=l25 lab=hld_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=trk_en_b}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=trk_nand_mid}
C {devices/lab_pin.sym} 20 360 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 0 {name=M8
W=8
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
C {devices/lab_pin.sym} 100 360 0 0 {name=l29 lab=clk_buf}
C {devices/lab_pin.sym} 140 330 0 1 {name=l30 lab=trk_nand_mid}
C {devices/lab_pin.sym} 140 390 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 140 360 0 1 {name=l32 lab=vss}
T {trk_en_b waits for hld_b to rise. M6 has S4's
device type, length, source and gate, so trk
starts only as S4 turns off. hld_b switches
last, so its NMOS sits next to the output.} -30 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=l33 lab=clk_buf}
C {devices/lab_pin.sym} 420 170 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 lab=hld_nor_mid}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 280 0 0 {name=l37 lab=trk}
C {devices/lab_pin.sym} 420 250 0 1 {name=l38 lab=hld_nor_mid}
C {devices/lab_pin.sym} 420 310 0 1 {name=l39 lab=hld_en}
C {devices/lab_pin.sym} 420 280 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M11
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
C {devices/lab_pin.sym} 380 360 0 0 {name=l41 lab=clk_buf}
C {devices/lab_pin.sym} 420 330 0 1 {name=l42 lab=hld_en}
C {devices/lab_pin.sym} 420 390 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=M12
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
C {devices/lab_pin.sym} 500 360 0 0 {name=l45 lab=trk}
C {devices/lab_pin.sym} 540 330 0 1 {name=l46 lab=hld_en}
C {devices/lab_pin.sym} 540 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 540 360 0 1 {name=l48 lab=vss}
T {hld_en waits for trk to fall. The feedback is
taken from the loaded outputs, so the gap
covers the drivers at their real load.} 370 410 0 0 0.18 0.18 {}
T {Track phase drivers} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M15
W=6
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
C {devices/lab_pin.sym} 240 600 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 280 570 0 1 {name=l58 lab=trk_en_b}
C {devices/lab_pin.sym} 280 630 0 1 {name=l59 lab=trk_pre}
C {devices/lab_pin.sym} 280 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 680 0 0 {name=M16
W=3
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
C {devices/lab_pin.sym} 240 680 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 280 650 0 1 {name=l62 lab=trk_pre}
C {devices/lab_pin.sym} 280 710 0 1 {name=l63 lab=trk_en_b}
C {devices/lab_pin.sym} 280 680 0 1 {name=l64 lab=vss}
T {Always-on pass gate stands in for the
missing inversion.} 230 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=M17
W=16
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
C {devices/lab_pin.sym} 540 600 0 0 {name=l65 lab=trk_pre}
C {devices/lab_pin.sym} 580 570 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 580 630 0 1 {name=l67 lab=trk}
C {devices/lab_pin.sym} 580 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 680 0 0 {name=M18
W=6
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
C {devices/lab_pin.sym} 540 680 0 0 {name=l69 lab=trk_pre}
C {devices/lab_pin.sym} 580 650 0 1 {name=l70 lab=trk}
C {devices/lab_pin.sym} 580 710 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 580 680 0 1 {name=l72 lab=vss}
T {trk driver, 0.25 pF.
P/N near 2.7 for equal edges.} 530 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 820 0 0 {name=M19
W=12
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
C {devices/lab_pin.sym} 240 820 0 0 {name=l73 lab=trk_en_b}
C {devices/lab_pin.sym} 280 790 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 280 850 0 1 {name=l75 lab=trk_b_pre}
C {devices/lab_pin.sym} 280 820 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M20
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
C {devices/lab_pin.sym} 240 900 0 0 {name=l77 lab=trk_en_b}
C {devices/lab_pin.sym} 280 870 0 1 {name=l78 lab=trk_b_pre}
C {devices/lab_pin.sym} 280 930 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 900 0 1 {name=l80 lab=vss}
T {Pre-driver for the wider
trk_b driver.} 230 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 820 0 0 {name=M21
W=16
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
C {devices/lab_pin.sym} 540 820 0 0 {name=l81 lab=trk_b_pre}
C {devices/lab_pin.sym} 580 790 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 580 850 0 1 {name=l83 lab=trk_b}
C {devices/lab_pin.sym} 580 820 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=M22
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
C {devices/lab_pin.sym} 540 900 0 0 {name=l85 lab=trk_b_pre}
C {devices/lab_pin.sym} 580 870 0 1 {name=l86 lab=trk_b}
C {devices/lab_pin.sym} 580 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 580 900 0 1 {name=l88 lab=vss}
T {trk_b driver. The NMOS is wider than in the
trk driver, so trk_b falls 30 to 60 ps before
trk rises. S7 then pulls the bootstrap down
first, and S3 conducts before the trk edge
can lift the floating gate. At the end of
track trk_b still rises with trk.} 530 950 0 0 0.18 0.18 {}
T {Hold phase drivers} 1000 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M23
W=7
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
C {devices/lab_pin.sym} 980 600 0 0 {name=l89 lab=hld_en}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l91 lab=hld_en_b}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=M24
W=3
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
C {devices/lab_pin.sym} 980 680 0 0 {name=l93 lab=hld_en}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l94 lab=hld_en_b}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l96 lab=vss}
T {Sharp common edge for
both hld branches.} 970 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=M25
W=5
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
C {devices/lab_pin.sym} 1240 600 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l98 lab=hld_en_b}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l99 lab=hld_pre}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 680 0 0 {name=M26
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
C {devices/lab_pin.sym} 1240 680 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l102 lab=hld_pre}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l103 lab=hld_en_b}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l104 lab=vss}
T {Always-on pass gate, sized so hld
meets hld_b within about 20 ps.} 1230 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M27
W=9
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
C {devices/lab_pin.sym} 1540 600 0 0 {name=l105 lab=hld_pre}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l107 lab=hld}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 680 0 0 {name=M28
W=4.5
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
C {devices/lab_pin.sym} 1540 680 0 0 {name=l109 lab=hld_pre}
C {devices/lab_pin.sym} 1580 650 0 1 {name=l110 lab=hld}
C {devices/lab_pin.sym} 1580 710 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1580 680 0 1 {name=l112 lab=vss}
T {hld driver, 0.1 pF.} 1530 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 820 0 0 {name=M29
W=15
L=0.15
nf=3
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
C {devices/lab_pin.sym} 1240 820 0 0 {name=l113 lab=hld_en_b}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l115 lab=hld_b_pre}
C {devices/lab_pin.sym} 1280 820 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=M30
W=6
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
C {devices/lab_pin.sym} 1240 900 0 0 {name=l117 lab=hld_en_b}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l118 lab=hld_b_pre}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l120 lab=vss}
T {Taper of about 3.5 into
the hld_b driver.} 1230 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 820 0 0 {name=M31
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l121 lab=hld_b_pre}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l123 lab=hld_b}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=M32
W=28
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
C {devices/lab_pin.sym} 1540 900 0 0 {name=l125 lab=hld_b_pre}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l126 lab=hld_b}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l128 lab=vss}
T {hld_b driver. Its fall opens the sampling
switch, so the NMOS is 28 um for a fall
under 100 ps into 0.35 pF at every corner.
The rise is slow, so the charge of S4 and S6
leaves through vdd while they still conduct.
M31N lifts hld_b to about vdd - Vt, then the
4 um PMOS slowly turns S4 and S6 off. A 200 ps
rise lifted the floating gate 0.11 V at ff_hot.} 1530 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 820 0 0 {name=M31N
W=8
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
C {devices/lab_pin.sym} 1780 820 0 0 {name=l193 lab=hld_en_b}
C {devices/lab_pin.sym} 1820 790 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l195 lab=hld_b}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l196 lab=vss}
T {Well return delay} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M33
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l129 lab=trk_b}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l131 lab=delay1}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=M34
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
C {devices/lab_pin.sym} -20 1240 0 0 {name=l133 lab=trk_b}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l134 lab=delay1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l136 lab=vss}
T {Minimum inverters, six
stages for 0.4 to 0.7 ns. The last is
wider, because a weak delay6 was lifted
0.3 V above vdd by the channel of the
well_b stack as well_b rose.} -30 1290 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1160 0 0 {name=M35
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l137 lab=delay1}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 280 1190 0 1 {name=l139 lab=delay2}
C {devices/lab_pin.sym} 280 1160 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1240 0 0 {name=M36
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
C {devices/lab_pin.sym} 240 1240 0 0 {name=l141 lab=delay1}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l142 lab=delay2}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 280 1240 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1160 0 0 {name=M37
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1160 0 0 {name=l145 lab=delay2}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 540 1190 0 1 {name=l147 lab=delay3}
C {devices/lab_pin.sym} 540 1160 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1240 0 0 {name=M38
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
C {devices/lab_pin.sym} 500 1240 0 0 {name=l149 lab=delay2}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l150 lab=delay3}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1160 0 0 {name=M39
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 1160 0 0 {name=l153 lab=delay3}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 800 1190 0 1 {name=l155 lab=delay4}
C {devices/lab_pin.sym} 800 1160 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1240 0 0 {name=M40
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
C {devices/lab_pin.sym} 760 1240 0 0 {name=l157 lab=delay3}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l158 lab=delay4}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 800 1240 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1160 0 0 {name=M41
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l161 lab=delay4}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l163 lab=delay5}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=M42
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
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l165 lab=delay4}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l166 lab=delay5}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1160 0 0 {name=M43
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
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l169 lab=delay5}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l171 lab=delay6}
C {devices/lab_pin.sym} 1320 1160 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1240 0 0 {name=M44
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
C {devices/lab_pin.sym} 1280 1240 0 0 {name=l173 lab=delay5}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l174 lab=delay6}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1320 1240 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1160 0 0 {name=M45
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l177 lab=trk_b}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1580 1190 0 1 {name=l179 lab=well_b}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1160 0 0 {name=M46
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l181 lab=delay6}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1700 1190 0 1 {name=l183 lab=well_b}
C {devices/lab_pin.sym} 1700 1160 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1240 0 0 {name=M47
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
C {devices/lab_pin.sym} 1540 1240 0 0 {name=l185 lab=delay6}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l186 lab=well_b}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l187 lab=well_mid}
C {devices/lab_pin.sym} 1580 1240 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=M48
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
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l189 lab=trk_b}
C {devices/lab_pin.sym} 1580 1290 0 1 {name=l190 lab=well_mid}
C {devices/lab_pin.sym} 1580 1350 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1580 1320 0 1 {name=l192 lab=vss}
T {well_b falls only once the delayed hld is high,
and rises with trk, as S4 turns off. Rising with
hld let the well float while S4 turned off, and
the gate then rose 0.13 V above vdd at ff_hot.
The early input sits at the bottom of the stack,
because a floating well_mid was coupled below
ground when delay6 fell last.} 1530 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MC1N
W=1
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
C {devices/lab_pin.sym} -20 1480 0 0 {name=lMC1Ng lab=delay1}
C {devices/lab_pin.sym} 20 1450 0 1 {name=lMC1Nd lab=vss}
C {devices/lab_pin.sym} 20 1510 0 1 {name=lMC1Ns lab=vss}
C {devices/lab_pin.sym} 20 1480 0 1 {name=lMC1Nb lab=vss}
T {Load on the delay node} -60 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1480 0 0 {name=MC1P
W=1
L=0.5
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
C {devices/lab_pin.sym} 80 1480 0 0 {name=lMC1Pg lab=delay1}
C {devices/lab_pin.sym} 120 1510 0 1 {name=lMC1Pd lab=vdd}
C {devices/lab_pin.sym} 120 1450 0 1 {name=lMC1Ps lab=vdd}
C {devices/lab_pin.sym} 120 1480 0 1 {name=lMC1Pb lab=vdd}
T {Load on the delay node} 40 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=MC2N
W=1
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
C {devices/lab_pin.sym} 180 1480 0 0 {name=lMC2Ng lab=delay2}
C {devices/lab_pin.sym} 220 1450 0 1 {name=lMC2Nd lab=vss}
C {devices/lab_pin.sym} 220 1510 0 1 {name=lMC2Ns lab=vss}
C {devices/lab_pin.sym} 220 1480 0 1 {name=lMC2Nb lab=vss}
T {Copy of MC1N} 140 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=MC2P
W=1
L=0.5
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
C {devices/lab_pin.sym} 280 1480 0 0 {name=lMC2Pg lab=delay2}
C {devices/lab_pin.sym} 320 1510 0 1 {name=lMC2Pd lab=vdd}
C {devices/lab_pin.sym} 320 1450 0 1 {name=lMC2Ps lab=vdd}
C {devices/lab_pin.sym} 320 1480 0 1 {name=lMC2Pb lab=vdd}
T {Copy of MC1P} 240 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=MC3N
W=1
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
C {devices/lab_pin.sym} 380 1480 0 0 {name=lMC3Ng lab=delay3}
C {devices/lab_pin.sym} 420 1450 0 1 {name=lMC3Nd lab=vss}
C {devices/lab_pin.sym} 420 1510 0 1 {name=lMC3Ns lab=vss}
C {devices/lab_pin.sym} 420 1480 0 1 {name=lMC3Nb lab=vss}
T {Copy of MC1N} 340 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1480 0 0 {name=MC3P
W=1
L=0.5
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
C {devices/lab_pin.sym} 480 1480 0 0 {name=lMC3Pg lab=delay3}
C {devices/lab_pin.sym} 520 1510 0 1 {name=lMC3Pd lab=vdd}
C {devices/lab_pin.sym} 520 1450 0 1 {name=lMC3Ps lab=vdd}
C {devices/lab_pin.sym} 520 1480 0 1 {name=lMC3Pb lab=vdd}
T {Copy of MC1P} 440 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1480 0 0 {name=MC4N
W=1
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
C {devices/lab_pin.sym} 580 1480 0 0 {name=lMC4Ng lab=delay4}
C {devices/lab_pin.sym} 620 1450 0 1 {name=lMC4Nd lab=vss}
C {devices/lab_pin.sym} 620 1510 0 1 {name=lMC4Ns lab=vss}
C {devices/lab_pin.sym} 620 1480 0 1 {name=lMC4Nb lab=vss}
T {Copy of MC1N} 540 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1480 0 0 {name=MC4P
W=1
L=0.5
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
C {devices/lab_pin.sym} 680 1480 0 0 {name=lMC4Pg lab=delay4}
C {devices/lab_pin.sym} 720 1510 0 1 {name=lMC4Pd lab=vdd}
C {devices/lab_pin.sym} 720 1450 0 1 {name=lMC4Ps lab=vdd}
C {devices/lab_pin.sym} 720 1480 0 1 {name=lMC4Pb lab=vdd}
T {Copy of MC1P} 640 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1480 0 0 {name=MC5N
W=1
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
C {devices/lab_pin.sym} 780 1480 0 0 {name=lMC5Ng lab=delay5}
C {devices/lab_pin.sym} 820 1450 0 1 {name=lMC5Nd lab=vss}
C {devices/lab_pin.sym} 820 1510 0 1 {name=lMC5Ns lab=vss}
C {devices/lab_pin.sym} 820 1480 0 1 {name=lMC5Nb lab=vss}
T {Copy of MC1N} 740 1525 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1480 0 0 {name=MC5P
W=1
L=0.5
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
C {devices/lab_pin.sym} 880 1480 0 0 {name=lMC5Pg lab=delay5}
C {devices/lab_pin.sym} 920 1510 0 1 {name=lMC5Pd lab=vdd}
C {devices/lab_pin.sym} 920 1450 0 1 {name=lMC5Ps lab=vdd}
C {devices/lab_pin.sym} 920 1480 0 1 {name=lMC5Pb lab=vdd}
T {Copy of MC1P} 840 1525 0 0 0.15 0.15 {}
T {Gate loads on each delay node, an NMOS to vss and a PMOS to vdd so the
load holds in both states. Without them the Miller charge of each fast input
edge pushed the next node 0.19 V past the rails at ff_hot.} -30 1560 0 0 0.18 0.18 {}
T {Mode buffer} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MH1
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=lMH1g lab=hf}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lMH1d lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lMH1s lab=hf_off}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lMH1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=MH2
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
C {devices/lab_pin.sym} -20 1880 0 0 {name=lMH2g lab=hf}
C {devices/lab_pin.sym} 20 1850 0 1 {name=lMH2d lab=hf_off}
C {devices/lab_pin.sym} 20 1910 0 1 {name=lMH2s lab=vss}
C {devices/lab_pin.sym} 20 1880 0 1 {name=lMH2b lab=vss}
T {Small first stage: the pin
may be driven from far away.} -30 1930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=MH3
W=8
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
C {devices/lab_pin.sym} 240 1800 0 0 {name=lMH3g lab=hf_off}
C {devices/lab_pin.sym} 280 1770 0 1 {name=lMH3d lab=vdd}
C {devices/lab_pin.sym} 280 1830 0 1 {name=lMH3s lab=hf_on}
C {devices/lab_pin.sym} 280 1800 0 1 {name=lMH3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1880 0 0 {name=MH4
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
C {devices/lab_pin.sym} 240 1880 0 0 {name=lMH4g lab=hf_off}
C {devices/lab_pin.sym} 280 1850 0 1 {name=lMH4d lab=hf_on}
C {devices/lab_pin.sym} 280 1910 0 1 {name=lMH4s lab=vss}
C {devices/lab_pin.sym} 280 1880 0 1 {name=lMH4b lab=vss}
T {Drives the mode switches of
both halves.} 230 1930 0 0 0.18 0.18 {}
T {High-frequency S7 phase} 0 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MF1
W=3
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
C {devices/lab_pin.sym} -20 2200 0 0 {name=lMF1g lab=clk_hf_late_b}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lMF1d lab=vdd}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lMF1s lab=trk_hf_mid}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lMF1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2280 0 0 {name=MF2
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
C {devices/lab_pin.sym} -20 2280 0 0 {name=lMF2g lab=trk_b}
C {devices/lab_pin.sym} 20 2250 0 1 {name=lMF2d lab=trk_hf_mid}
C {devices/lab_pin.sym} 20 2310 0 1 {name=lMF2s lab=trk_hf_en}
C {devices/lab_pin.sym} 20 2280 0 1 {name=lMF2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MF3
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
C {devices/lab_pin.sym} -20 2360 0 0 {name=lMF3g lab=clk_hf_late_b}
C {devices/lab_pin.sym} 20 2330 0 1 {name=lMF3d lab=trk_hf_en}
C {devices/lab_pin.sym} 20 2390 0 1 {name=lMF3s lab=vss}
C {devices/lab_pin.sym} 20 2360 0 1 {name=lMF3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 2360 0 0 {name=MF4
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
C {devices/lab_pin.sym} 100 2360 0 0 {name=lMF4g lab=trk_b}
C {devices/lab_pin.sym} 140 2330 0 1 {name=lMF4d lab=trk_hf_en}
C {devices/lab_pin.sym} 140 2390 0 1 {name=lMF4s lab=vss}
C {devices/lab_pin.sym} 140 2360 0 1 {name=lMF4b lab=vss}
T {trk_hf_en is high in track after trk_b has
fallen. It takes the end of track from its own
three inverters, so trk_hf_b is five stages
from clk like trk_b and rises just before it.
trk_b, not trk_en_b, so the latch keeps its
load. The early input is at the top of the
PMOS stack, so MF2 discharges the stack node.} -30 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=MF5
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
C {devices/lab_pin.sym} 380 2200 0 0 {name=lMF5g lab=trk_hf_en}
C {devices/lab_pin.sym} 420 2170 0 1 {name=lMF5d lab=vdd}
C {devices/lab_pin.sym} 420 2230 0 1 {name=lMF5s lab=trk_hf_b}
C {devices/lab_pin.sym} 420 2200 0 1 {name=lMF5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 2200 0 0 {name=MF6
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
C {devices/lab_pin.sym} 500 2200 0 0 {name=lMF6g lab=hf_on}
C {devices/lab_pin.sym} 540 2170 0 1 {name=lMF6d lab=vdd}
C {devices/lab_pin.sym} 540 2230 0 1 {name=lMF6s lab=trk_hf_b}
C {devices/lab_pin.sym} 540 2200 0 1 {name=lMF6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2280 0 0 {name=MF7
W=6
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
C {devices/lab_pin.sym} 380 2280 0 0 {name=lMF7g lab=trk_hf_en}
C {devices/lab_pin.sym} 420 2250 0 1 {name=lMF7d lab=trk_hf_b}
C {devices/lab_pin.sym} 420 2310 0 1 {name=lMF7s lab=trk_hf_low}
C {devices/lab_pin.sym} 420 2280 0 1 {name=lMF7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2360 0 0 {name=MF8
W=6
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
C {devices/lab_pin.sym} 380 2360 0 0 {name=lMF8g lab=hf_on}
C {devices/lab_pin.sym} 420 2330 0 1 {name=lMF8d lab=trk_hf_low}
C {devices/lab_pin.sym} 420 2390 0 1 {name=lMF8s lab=vss}
C {devices/lab_pin.sym} 420 2360 0 1 {name=lMF8b lab=vss}
T {trk_hf_b driver, 0.2 pF of S7's
high-frequency fingers in both halves.
High whenever hf is low. hf_on is at the
bottom of the stack, so the stack node
sits at vss in high-frequency mode.} 370 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=MF9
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
C {devices/lab_pin.sym} 780 2200 0 0 {name=lMF9g lab=clk}
C {devices/lab_pin.sym} 820 2170 0 1 {name=lMF9d lab=vdd}
C {devices/lab_pin.sym} 820 2230 0 1 {name=lMF9s lab=clk_hf_b}
C {devices/lab_pin.sym} 820 2200 0 1 {name=lMF9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2280 0 0 {name=MF10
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
C {devices/lab_pin.sym} 780 2280 0 0 {name=lMF10g lab=clk}
C {devices/lab_pin.sym} 820 2250 0 1 {name=lMF10d lab=clk_hf_b}
C {devices/lab_pin.sym} 820 2310 0 1 {name=lMF10s lab=vss}
C {devices/lab_pin.sym} 820 2280 0 1 {name=lMF10b lab=vss}
T {Own copy of the first stage, so
clk_b keeps its load.} 770 2330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2200 0 0 {name=MF11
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
C {devices/lab_pin.sym} 1080 2200 0 0 {name=lMF11g lab=clk_hf_b}
C {devices/lab_pin.sym} 1120 2170 0 1 {name=lMF11d lab=vdd}
C {devices/lab_pin.sym} 1120 2230 0 1 {name=lMF11s lab=clk_hf}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=lMF11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2280 0 0 {name=MF12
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
C {devices/lab_pin.sym} 1080 2280 0 0 {name=lMF12g lab=clk_hf_b}
C {devices/lab_pin.sym} 1120 2250 0 1 {name=lMF12d lab=clk_hf}
C {devices/lab_pin.sym} 1120 2310 0 1 {name=lMF12s lab=vss}
C {devices/lab_pin.sym} 1120 2280 0 1 {name=lMF12b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=MF13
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
C {devices/lab_pin.sym} 1280 2200 0 0 {name=lMF13g lab=clk_hf}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=lMF13d lab=vdd}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=lMF13s lab=clk_hf_late_b}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=lMF13b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2280 0 0 {name=MF14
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
C {devices/lab_pin.sym} 1280 2280 0 0 {name=lMF14g lab=clk_hf}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=lMF14d lab=clk_hf_late_b}
C {devices/lab_pin.sym} 1320 2310 0 1 {name=lMF14s lab=vss}
C {devices/lab_pin.sym} 1320 2280 0 1 {name=lMF14b lab=vss}
T {Delay to the end of track, so trk_hf_b
leads trk_b by 20 to 40 ps at every corner.
A longer lead leaves the gate on the base S7
alone as the sample is taken, and a lead
near zero leaves the fingers' channel
charge on Cb.} 1070 2330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MF15
W=0.5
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
C {devices/lab_pin.sym} 1480 2200 0 0 {name=lMF15g lab=clk_hf}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=lMF15d lab=vss}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=lMF15s lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=lMF15b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2280 0 0 {name=MF16
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1480 2280 0 0 {name=lMF16g lab=clk_hf}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=lMF16d lab=vdd}
C {devices/lab_pin.sym} 1520 2310 0 1 {name=lMF16s lab=vdd}
C {devices/lab_pin.sym} 1520 2280 0 1 {name=lMF16b lab=vdd}
T {Gate load on clk_hf. It sets the
lead, and without it the minimum
inverter's output is kicked 0.27 V past
the rails by its input edge.} 1470 2330 0 0 0.18 0.18 {}
