* VANTH half
.subckt vanth_half vin out vbp vbn ref trk trk_b hld hld_b well_b vdd vss
xfollow vin src vbp vdd vss vanth_follower
xswitch src out gate well vanth_switch
xboot src gate ref trk trk_b hld hld_b vdd vss vanth_bootstrap
xwell src well vbn trk trk_b well_b vdd vss vanth_wellbuf

* hold capacitor, capm on out
xhold out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* estimated wire loads until the core is drawn
cwire_vin vin vss 15f
cwire_src src vss 40f
cwire_gate gate vss 20f
cwire_well well vss 100f
cwire_out out vss 25f
cwire_ref ref vss 10f
cwire_boot_hi xboot.boot_hi vss 100f
cwire_src_out src out 0.5f
.ends vanth_half
