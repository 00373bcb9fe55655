VANTH model fit: DC sweep of one input follower
.option num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0

* The model bench connects vanth_bias and vanth_follower by port name, so every net
* here is named after the port that it serves.
xbias vbp vbn refa refb hf_en vdd vss vanth_bias
xfollow vin src vbp vdd vss vanth_follower

* mode lines at the supply's level, 1 for high-frequency mode
.param hf=0
vhf hf 0 {hf * vdd}
vhfon hf_on 0 {hf * vdd}
vhfoff hf_off 0 {(1 - hf) * vdd}

* pin at the common mode plus the sweep
vx x 0 0
bvin vin vss v = {vicm} + v(x)

.control
dc vx -0.3 0.3 0.002
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata follower_dc.txt v(src)
.endc
.end
