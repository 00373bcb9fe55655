VANTH follower tone: both followers driven through the source network, third harmonic at src
.option num_threads=1 reltol=1e-5
.param vicm=0.37 amp=0.25 tone=39.6875e6 hf=1
.param periods_skip=4 periods_record=8
.csparam tone_hz={tone} skip={periods_skip} record={periods_record}

vdd vdd 0 {vdd}
vss vss 0 0
xbias vbp vbn refa refb hf_en vdd vss vanth_bias
xfollowp vinp srcp vbp hf_on hf_off vdd vss vanth_follower
xfollown vinn srcn vbp hf_on hf_off vdd vss vanth_follower

* mode levels at the supply
vmode mode 0 dc {hf}
bhfon hf_on vss v = v(vdd) * v(mode)
bhfoff hf_off vss v = v(vdd) * (1 - v(mode))

* differential tone through the source resistors and pads
vsp vsp 0 dc {vicm} sin({vicm} {amp} {tone})
vsn vsn 0 dc {vicm} sin({vicm} {-amp} {tone})
rsrcp vsp vinp 1k
rsrcn vsn vinn 1k
cpadp vinp vss 2p
cpadn vinn vss 2p

* core stand-in on each src: hold capacitor through the switch, and the src wiring
rholdp srcp holdp 40
choldp holdp vss 2.1p
cwirep srcp vss 0.5p
rholdn srcn holdn 40
choldn holdn vss 2.1p
cwiren srcn vss 0.5p

.control
save v(srcp) v(srcn) v(xfollowp.drain)
let period = 1 / tone_hz
let t_start = skip * period
let t_stop = (skip + record) * period
let t_max = period / 256
tran $&t_max $&t_stop 0 $&t_max
echo "transient done, taking the record over whole periods"

* Project the record on the fundamental and the third harmonic over whole periods.
let diff = v(srcp) - v(srcn)
let phase1 = 2 * pi * tone_hz * time
let cos1 = diff * cos(phase1)
let sin1 = diff * sin(phase1)
let cos3 = diff * cos(3 * phase1)
let sin3 = diff * sin(3 * phase1)
let fundamental_cos = -1
let fundamental_sin = -1
let third_cos = -1
let third_sin = -1
meas tran fundamental_cos integ cos1 from=$&t_start to=$&t_stop
meas tran fundamental_sin integ sin1 from=$&t_start to=$&t_stop
meas tran third_cos integ cos3 from=$&t_start to=$&t_stop
meas tran third_sin integ sin3 from=$&t_start to=$&t_stop
let fundamental = 2 * sqrt(fundamental_cos^2 + fundamental_sin^2) / (t_stop - t_start)
let third = 2 * sqrt(third_cos^2 + third_sin^2) / (t_stop - t_start)
let hd3 = 20 * log10(third / fundamental)
echo "fundamental $&fundamental V differential, third harmonic $&third V"

* A full-scale record has a fundamental between 0.3 V and 1 V differential, so a
* failed projection reports nothing.
if (fundamental > 0.3) & (fundamental < 1)
  echo "hd3_tone_dbc = $&hd3"
else
  echo "the record holds no full-scale fundamental, so hd3_tone_dbc is not reported"
end
.endc
.end
