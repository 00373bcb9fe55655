* The cells of bench stress
* case_switch
.subckt case_switch src out gate well
XM1 out gate src well sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends case_switch
* case_boot
.subckt case_boot hi lo vss
XC1 hi lo sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XM2 lo clk_b vss vss sky130_fd_pr__nfet_01v8 L = 0.15 W = 1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XR1 hi mid vss sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1 $ wire-load estimate beside it
Cwire mid 0 5f
.ends case_boot
