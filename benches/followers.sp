VANTH followers: DC sweep of both input followers in both modes, drain loop and start-up
.option num_threads=1
.param vicm=0.37

* The DC value serves the sweeps and the loop, the ramp the start-up transient.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vss vss 0 0
xbias vbp vbn refa refb hf_en vdd vss vanth_bias
xfollowp vinp srcp vbp hf_on hf_off vdd vss vanth_follower
xfollown vinn srcn vbp hf_on hf_off vdd vss vanth_follower

* mode levels at the supply, 0 base mode, 1 high-frequency mode
vmode mode 0 dc 0
bhfon hf_on vss v = v(vdd) * v(mode)
bhfoff hf_off vss v = v(vdd) * (1 - v(mode))

* differential drive, x is the per-pin excursion
vx x 0 0
bvinp vinp vss v = {vicm} + v(x)
bvinn vinn vss v = {vicm} - v(x)

* core stand-in on each src: hold capacitor through the switch, and the src wiring
rholdp srcp holdp 40
choldp holdp vss 2.1p
cwirep srcp vss 0.5p
rholdn srcn holdn 40
choldn holdn vss 2.1p
cwiren srcn vss 0.5p

* Two more copies of the positive half, each with its own bias cell and load, take
* the loop's test currents, one into drain and one into sense, so a single AC run
* gives all four impedances at the same operating point.
xbiasdrive vbpdrive vbndrive refadrive refbdrive hf_endrive vdd vss vanth_bias
xdrive vinp srcdrive vbpdrive hf_on hf_off vdd vss vanth_follower
rholddrive srcdrive holddrive 40
cholddrive holddrive vss 2.1p
cwiredrive srcdrive vss 0.5p
itestdrain vss xdrive.drain dc 0 ac 1
xbiassense vbpsense vbnsense refasense refbsense hf_ensense vdd vss vanth_bias
xsense vinp srcsense vbpsense hf_on hf_off vdd vss vanth_follower
rholdsense srcsense holdsense 40
choldsense holdsense vss 2.1p
cwiresense srcsense vss 0.5p
itestsense vss xsense.sense dc 0 ac 1

.control
save all @m.xfollowp.xm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xfollown.xm2.msky130_fd_pr__pfet_01v8[vdsat]

* base mode sweep
alter vmode dc = 0
dc vx -0.25 0.25 0.0125
let diff = v(srcp) - v(srcn)

* third-order term at full scale from the full and half points (odd terms only)
let full = diff[40]
let half = diff[30]
let hd3 = 20 * log10(abs(full - 2 * half) / 3 / abs(full))
let gain = full / 0.5
let top = vecmax(v(srcp))
let headroom = vecmax(v(vdd)) - top
let margin_p = v(vdd) - v(srcp) - abs(@m.xfollowp.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vdd) - v(srcn) - abs(@m.xfollown.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let margin = min(vecmin(margin_p), vecmin(margin_n))
let drop = 1000 * max(vecmax(v(xfollowp.drain)), vecmax(v(xfollown.drain)))
echo "hd3_static_dbc = $&hd3"
echo "follower_gain = $&gain"
echo "src_top_v = $&top"
echo "source_headroom_v = $&headroom"
echo "source_margin_v = $&margin"
echo "mode_drop_mv = $&drop"

* high-frequency mode sweep
alter vmode dc = 1
dc vx -0.25 0.25 0.0125
let diff_hf = v(srcp) - v(srcn)
let full_hf = diff_hf[40]
let half_hf = diff_hf[30]
let hd3_hf = 20 * log10(abs(full_hf - 2 * half_hf) / 3 / abs(full_hf))
let top_hf = vecmax(v(srcp))
let margin_hf_p = v(vdd) - v(srcp) - abs(@m.xfollowp.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_hf_n = v(vdd) - v(srcn) - abs(@m.xfollown.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_hf = min(vecmin(margin_hf_p), vecmin(margin_hf_n))
let vk = v(srcp) - v(xfollowp.drain)
let vk_low = vecmin(vk)
let vk_high = vecmax(vk)
echo "high-frequency mode: drain held $&vk_low to $&vk_high V below src"

* Report the buffer's nodes at both ends of the positive half's swing, because the
* sizes rest on them.
foreach end 0 40
  let node_src = v(srcp)[$end]
  let node_drain = v(xfollowp.drain)[$end]
  let node_level = v(xfollowp.level)[$end]
  let node_sense = v(xfollowp.sense)[$end]
  let node_feed = v(xfollowp.feed)[$end]
  echo "sweep point $end: src $&node_src drain $&node_drain level $&node_level sense $&node_sense feed $&node_feed"
end
echo "hd3_static_hf_dbc = $&hd3_hf"
echo "src_top_hf_v = $&top_hf"
echo "source_margin_hf_v = $&margin_hf"

* Open the drain loop from its two-node impedance matrix, -Zds Zsd / (Zdd Zss), so
* every device keeps its own load and nothing is inserted in the cell. Both ends and
* the middle of the positive half's swing are tried.
alter vx dc = -0.25
ac dec 40 1e5 1e11
let loop = - v(xsense.drain) * v(xdrive.sense) / (v(xdrive.drain) * v(xsense.sense))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
let crossover_phase = 0
meas ac crossover when loop_db = 0 fall=1
meas ac crossover_phase find loop_deg at=crossover
let pm = 180 + crossover_phase
let dc_gain = loop_db[0]
echo "bottom: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"
set cross_bottom = $&crossover
set pm_bottom = $&pm

alter vx dc = 0
ac dec 40 1e5 1e11
let loop = - v(xsense.drain) * v(xdrive.sense) / (v(xdrive.drain) * v(xsense.sense))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
let crossover_phase = 0
meas ac crossover when loop_db = 0 fall=1
meas ac crossover_phase find loop_deg at=crossover
let pm = 180 + crossover_phase
let dc_gain = loop_db[0]
echo "middle: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"
set cross_middle = $&crossover
set pm_middle = $&pm

alter vx dc = 0.25
ac dec 40 1e5 1e11
let loop = - v(xsense.drain) * v(xdrive.sense) / (v(xdrive.drain) * v(xsense.sense))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
let crossover_phase = 0
meas ac crossover when loop_db = 0 fall=1
meas ac crossover_phase find loop_deg at=crossover
let pm = 180 + crossover_phase
let dc_gain = loop_db[0]
echo "top: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"
set cross_top = $&crossover
set pm_top = $&pm

* report the worst of the three, and nothing if any crossover was not found
let crossings = min(min($cross_bottom, $cross_middle), $cross_top)
let pm_worst = min(min($pm_bottom, $pm_middle), $pm_top)
if crossings > 0
  echo "drain_loop_pm_deg = $&pm_worst"
else
  echo "a loop crossover was not found, so drain_loop_pm_deg is not reported"
end

* Start up from the supply ramp in high-frequency mode at the common mode, and time
* the drain from the end of the ramp until it is within 1 % of its final VSD.
alter vx dc = 0
tran 0.2n 600n
let vsd = v(srcp) - v(xfollowp.drain)
meas tran final_vsd find vsd at=600n
let settle_error = abs(vsd - final_vsd) - 0.01 * abs(final_vsd)
let last_outside = -1
meas tran last_outside when settle_error = 0 cross=last
if last_outside > 0
  let startup = max(0, last_outside - 100n) * 1e9
  echo "final vsd $&final_vsd V"
  echo "drain_startup_ns = $&startup"
else
  echo "the drain never came within 1 % of its final VSD, so drain_startup_ns is not reported"
end
.endc
.end
