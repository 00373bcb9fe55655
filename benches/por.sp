VANTH power-on gate: bias cell and clock generator on a slow ramp, supply steps and a brown-out
.option num_threads=1 klu

* Slow ramp to 1.71 V, a 5 ns step to 1.89 V and back, then a brown-out to 1.2 V
vdd vdd 0 pwl(0 0 10u 1.71 11u 1.71 11.005u 1.89 11.5u 1.89 11.505u 1.71
+ 12u 1.71 13u 1.2 14u 1.2 14.5u 1.71 17u 1.71)
* 100 ns ramp to the corner's supply, for the wake-up time
vfast fast 0 pwl(0 0 100n {vdd})

* Two copies of the bias cell and the clock generator, one on each supply,
* with the clock held in hold and hf high at the supply's level
.subckt por_pair vdd hf_on hf_en
xbias vbp vbn refa refb hf_en vdd 0 vanth_bias
xclk 0 vdd hf_en trk trk_b hld hld_b well_b hf_on hf_off vdd 0 trk_hf_b vanth_clkgen
* follower current sources and the reference diodes of both halves
xfollowp follow vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=40
+ ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0
xfollown follow vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=40
+ ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0
rfollow follow 0 500
xdioa refa refa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0
xdiob refb refb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0
* wire and gate loads of the mode lines
chf_on hf_on 0 0.3p
chf_off hf_off 0 0.3p
chf_en hf_en 0 20f
ctrk trk 0 0.25p
ctrk_b trk_b 0 0.25p
chld hld 0 0.1p
chld_b hld_b 0 0.35p
cwell_b well_b 0 0.1p
ctrk_hf_b trk_hf_b 0 0.2p
.ends

xslow vdd hf_on hf_en por_pair
xfast fast hf_on_fast hf_en_fast por_pair

.control
save v(vdd) v(fast) v(hf_on) v(hf_on_fast) v(xslow.xbias.ok) @r.xslow.xbias.xr1.rbody[i]
tran 2n 17u
echo "ramp, steps and brown-out done"

* hf_on against half of its own supply
let on_slow = v(hf_on) - v(vdd) / 2
let on_fast = v(hf_on_fast) - v(fast) / 2
let ok_slow = v(xslow.xbias.ok) - v(vdd) / 2
let ibias = abs(@r.xslow.xbias.xr1.rbody[i])

* wake-up on the slow ramp, and the bias current then against its value at 1.71 V
meas tran wake_slow when on_slow=0 rise=1
meas tran ibias_on find ibias at=wake_slow
meas tran ibias_final avg ibias from=10.8u to=11u
meas tran vdd_on find v(vdd) at=wake_slow
* Take the rise from 6 us (1.03 V) on. Below about 0.55 V ok lags the ramp near half the
* supply and can cross it before any device is on.
meas tran det_rise_v find v(vdd) when ok_slow=0 rise=1 from=6u
meas tran det_fall_v find v(vdd) when ok_slow=0 fall=1 from=12u

* toggles of hf_on from the wake-up until the brown-out starts
let after = time gt (wake_slow + 10n)
let before = time lt 12u
let high = on_slow gt 0
let n = length(high)
let change = abs(high[1,n-1] - high[0,n-2]) * after[1,n-1] * before[1,n-1]
let por_toggles = mean(change) * length(change)

* brown-out: hf_on low during it, and back after it
meas tran hf_on_brownout max v(hf_on) from=13.5u to=14u
meas tran rewake when on_slow=0 rise=1 from=14u

* wake-up after a 100 ns ramp
meas tran wake_fast when on_fast=0 rise=1

let por_bias_share_pct = ibias_on / ibias_final * 100
let wake_ns = (wake_fast - 100n) * 1e9
let wake_slow_us = wake_slow * 1e6
let vdd_on_v = vdd_on
let detector_rise_v = det_rise_v
let detector_fall_v = det_fall_v
let brownout_hf_on_v = hf_on_brownout
let rewake_ns = (rewake - 14.5u) * 1e9
print por_bias_share_pct por_toggles wake_ns wake_slow_us vdd_on_v detector_rise_v detector_fall_v
print brownout_hf_on_v rewake_ns
.endc
.end
