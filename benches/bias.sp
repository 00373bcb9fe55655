VANTH bias generator testbench
.option num_threads=1

* supplies
Vdd vdd 0 PWL(0 0 10n {vdd})
Vload vload 0 PWL(0 0 10n {vdd})
Vrefa sup_a 0 PWL(0 0 10n {vdd})
Vrefb sup_b 0 PWL(0 0 10n {vdd})

Xbias vbp vbn refa refb hf_en vdd 0 vanth_bias

* follower current source into its output level
XMfollow follow vbp vload vload sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=40
+ ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0
Vfollow follow 0 0.9

* well buffer tail
XMtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0
Vtail tail 0 1.0

* bootstrap reference diodes
XMdioa refa refa sup_a sup_a sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0
XMdiob refb refb sup_b sup_b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0

.control
save v(vdd) v(refa) v(refb) v(vbn) v(vbp) i(Vdd) i(Vfollow) i(Vtail) i(Vrefa) i(Vrefb) @r.xbias.xr1.rbody[i]

* settle after the supply ramp
tran 0.1n 200n
echo "settling done, measuring from 150 ns"

* average the last 50 ns
let ibody = abs(@r.xbias.xr1.rbody[i])
let pcell = -v(vdd) * i(Vdd)
let drop_a = v(vdd) - v(refa)
let drop_b = v(vdd) - v(refb)
meas tran i_ref avg ibody from=150n to=200n
meas tran i_follow avg i(Vfollow) from=150n to=200n
meas tran i_tail avg i(Vtail) from=150n to=200n
meas tran i_a avg i(Vrefa) from=150n to=200n
meas tran i_b avg i(Vrefb) from=150n to=200n
meas tran p_cell avg pcell from=150n to=200n
meas tran d_a avg drop_a from=150n to=200n
meas tran d_b avg drop_b from=150n to=200n
meas tran v_n avg v(vbn) from=150n to=200n
meas tran v_p avg v(vbp) from=150n to=200n

* report
let ibias_ua = i_ref * 1e6
let ifollow_ma = i_follow * 1e3
let itail_ua = -i_tail * 1e6
let irefa_ua = -i_a * 1e6
let irefb_ua = -i_b * 1e6
let bias_power_uw = p_cell * 1e6
let refa_drop_v = d_a
let refb_drop_v = d_b
let vbn_v = v_n
let vbp_v = v_p
print ibias_ua ifollow_ma itail_ua irefa_ua irefb_ua bias_power_uw
print refa_drop_v refb_drop_v vbn_v vbp_v
.endc
.end
