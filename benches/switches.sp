VANTH switches: on-resistance of every switch at both ends of the swing
.option num_threads=1
.param vicm=0.37 amp=0.25

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
xbias vbp vbn refa refb hf_en vdd vss vanth_bias

* track at the low and the high end of the swing
vinlow vinlow 0 {vicm-amp}
vinhigh vinhigh 0 {vicm+amp}
xfollowlow vinlow srclow vbp vss high vdd vss vanth_follower
xcorelow srclow outlow xoutlow gatelow welllow boot_hi_low boot_lo_low buf_low buf_low vbn reflow high vss vss high high vdd vss high vanth_core
xfollowhigh vinhigh srchigh vbp vss high vdd vss vanth_follower
xcorehigh srchigh outhigh xouthigh gatehigh wellhigh boot_hi_high boot_lo_high buf_high buf_high vbn refhigh high vss vss high high vdd vss high vanth_core

* Cb has no DC path in track, so boot_lo is forced to src less the hold copy's Vboot
bforcelow boot_lo_low vss v = v(srclow) - v(vdd) + v(refhold)
bforcehigh boot_lo_high vss v = v(srchigh) - v(vdd) + v(refhold)

* hold, reference current from the bias cell
vinhold vinhold 0 {vicm}
xfollowhold vinhold srchold vbp vss high vdd vss vanth_follower
xcorehold srchold outhold xouthold gatehold wellhold boot_hi_hold boot_lo_hold buf_hold buf_hold vbn refhold vss high high vss vss vdd vss high vanth_core
vrefa refa refhold 0
rrefb refb vdd 10k

* 10 uA test currents, on when v(test) is 1
vtest test 0 0
gs3low gatelow vss test 0 10u
gs3high gatehigh vss test 0 10u
gs7low boot_hi_low vss test 0 10u
gs7high boot_hi_high vss test 0 10u
gs1low welllow vss test 0 10u
gs1high wellhigh vss test 0 10u
gmainlow outlow vss test 0 10u
gmainhigh outhigh vss test 0 10u
gs4 gatehold vss test 0 10u
gs6 boot_hi_hold vss test 0 10u
gs5 vss boot_lo_hold test 0 10u
gs2 wellhold vss test 0 10u

.control
dc vtest 0 1 1

* resistance from the voltage step that 10 uA makes across each switch
define ohms(a, b) abs((a[1] - b[1]) - (a[0] - b[0])) / 10u
let r_s3_low = ohms(v(gatelow), v(boot_lo_low))
let r_s3_high = ohms(v(gatehigh), v(boot_lo_high))
let r_s7_low = ohms(v(boot_hi_low), v(srclow))
let r_s7_high = ohms(v(boot_hi_high), v(srchigh))
let r_s1_low = ohms(v(welllow), v(srclow))
let r_s1_high = ohms(v(wellhigh), v(srchigh))
let r_switch_low = ohms(v(outlow), v(srclow))
let r_switch_high = ohms(v(outhigh), v(srchigh))
let r_s4 = ohms(v(gatehold), v(vdd))
let r_s6 = ohms(v(boot_hi_hold), v(vdd))
let r_s5 = ohms(v(boot_lo_hold), v(refhold))
let r_s2 = ohms(v(wellhold), v(vdd))
let vboot = v(vdd)[0] - v(refhold)[0]
let src_low = v(srclow)[0]
let src_high = v(srchigh)[0]
echo "vboot_v = $&vboot"
echo "src_low_v = $&src_low"
echo "src_high_v = $&src_high"
echo "r_switch_low_ohm = $&r_switch_low"
echo "r_switch_high_ohm = $&r_switch_high"
echo "r_s3_low_ohm = $&r_s3_low"
echo "r_s3_high_ohm = $&r_s3_high"
echo "r_s7_low_ohm = $&r_s7_low"
echo "r_s7_high_ohm = $&r_s7_high"
echo "r_s1_low_ohm = $&r_s1_low"
echo "r_s1_high_ohm = $&r_s1_high"
echo "r_s4_ohm = $&r_s4"
echo "r_s5_ohm = $&r_s5"
echo "r_s6_ohm = $&r_s6"
echo "r_s2_ohm = $&r_s2"
.endc
.end
