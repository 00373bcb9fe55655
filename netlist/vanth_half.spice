* VANTH half
.subckt vanth_half vin out xout vbp vbn ref trk trk_b hld hld_b well_b trk_hf_b hf_on hf_off vdd vss
xfollow vin src vbp hf_on hf_off vdd vss vanth_follower

* buf and sense join here, so the well buffer's loop closes outside the drawn core
xcore src out xout gate well boot_hi boot_lo wbuf wbuf vbn ref trk trk_b hld hld_b well_b vdd vss trk_hf_b vanth_core

* estimated loads of the wires to undrawn blocks
cwire_vin vin vss 15f
cwire_src src vss 20f
cwire_out out vss 15f
cwire_ref ref vss 10f
cwire_hf_on hf_on vss 15f
cwire_hf_off hf_off vss 15f
.ends vanth_half
