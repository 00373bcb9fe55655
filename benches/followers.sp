VANTH followers: DC sweep of both input followers over the differential swing
.option num_threads=1
.param vicm=0.37

vdd vdd 0 {vdd}
vss vss 0 0
xbias vbp vbn refa refb vdd vss vanth_bias
xfollowp vinp srcp vbp vdd vss vanth_follower
xfollown vinn srcn vbp vdd vss vanth_follower

* differential drive, x is the per-pin excursion
vx x 0 0
bvinp vinp vss v = {vicm} + v(x)
bvinn vinn vss v = {vicm} - v(x)

.control
dc vx -0.25 0.25 0.0125
let diff = v(srcp) - v(srcn)

* third-order term at full scale from the full and half points (odd terms only)
let full = diff[40]
let half = diff[30]
let hd3 = 20 * log10(abs(full - 2 * half) / 3 / abs(full))
let gain = full / 0.5
let top = vecmax(v(srcp))
let headroom = vecmax(v(vdd)) - top
echo "hd3_static_dbc = $&hd3"
echo "follower_gain = $&gain"
echo "src_top_v = $&top"
echo "source_headroom_v = $&headroom"
.endc
.end
