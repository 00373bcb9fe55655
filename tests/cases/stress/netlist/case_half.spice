* case half
.subckt case_half in vss
xsw in out gate well case_switch
XM3 well well_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xboot boot_hi boot_lo vss case_boot
Cload out vss 0.1p
.ends
