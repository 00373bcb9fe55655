VANTH stability: loop gain of the well buffer at its own load, in track
.option num_threads=1 klu reltol=1e-4
.include netlist/vanth_half.spice
.param vicm=0.37 amp=0.25
.param vboot=0 rhold=1e12
.csparam level_low={vicm-amp} level_middle={vicm} level_high={vicm+amp}

vdd vdd 0 {vdd}
vss vss 0 0
vsp vsp 0 dc {vicm}

* The DC value holds track for the operating point, the pulse charges Cb in the transient.
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
rclk clk_src clk 50

* shared blocks and their wire loads as in the top level
xclk clk vss hf_en trk trk_b hld hld_b well_b hf_on hf_off vdd vss trk_hf_b vanth_clkgen
xbias vbp vbn refa refb hf_en vdd vss vanth_bias
cwire_clk clk vss 20f
cwire_trk trk vss 60f
cwire_trk_b trk_b vss 60f
cwire_hld hld vss 40f
cwire_hld_b hld_b vss 60f
cwire_well_b well_b vss 40f
cwire_trk_hf_b trk_hf_b vss 60f
cwire_vbp vbp vss 50f
cwire_vbn vbn vss 50f
cwire_refa refa vss 30f
cwire_refb refb vss 30f

* negative half as in the top level, at the common mode
vsn vsn 0 dc {vicm}
rsrcn vsn vinn 1k
cpadn vinn vss 2p
xn vinn outn out vbp vbn refb trk trk_b hld hld_b well_b trk_hf_b hf_on hf_off vdd vss vanth_half
cadcn outn vss 0.1p

* One half is built here rather than taken from vanth_half, because the loop must
* open between the core's buf and sense ports. The probe carries the real well load.
rsrc vsp vin 1k
cpad vin vss 2p
xfollow vin src vbp hf_on hf_off vdd vss vanth_follower
xcore src out outn gate well boot_hi boot_lo buf sense vbn refa trk trk_b hld hld_b well_b vdd vss trk_hf_b vanth_core
vprobe buf sense dc 0 ac 0
cadc out vss 0.1p
cwire_vin vin vss 15f
cwire_src src vss 20f
cwire_out out vss 15f
cwire_ref refa vss 10f

* Cb has no DC path in track, so a 1 MOhm ties boot_lo to boot_hi less the Vboot
* that the transient measured. A larger value lets the gate node's junction leakage
* at 125 C lift the gate and open the switch. In the transient the tie is open and
* Vboot is 0, so a misnamed boot_lo would sit at boot_hi and fail the probe check.
bhold hold vss v = v(boot_hi) - vboot
rhold hold boot_lo {rhold}

.control
* measure Vboot late in the tenth track window
save v(boot_hi) v(boot_lo) v(buf) v(sense) v(refa) v(vdd)
tran 20p 472n 0 0.4n
let vboot_wave = v(boot_hi) - v(boot_lo)
meas tran vboot_meas find vboot_wave at=470n

* Check that the probes reach the core, because a misnamed node is silently made
* anew. Late in the ninth hold boot_hi sits at vdd and boot_lo at its reference.
meas tran check_vdd find v(vdd) at=450n
meas tran check_hi find v(boot_hi) at=450n
meas tran check_lo find v(boot_lo) at=450n
meas tran check_ref find v(refa) at=450n
let probe_error = max(abs(check_hi - check_vdd), abs(check_lo - check_ref))
echo "probe check: $&probe_error V off in hold"
alterparam vboot = $&vboot_meas
alterparam rhold = 1meg
reset

* check the switch's drive at the operating point
op
let drive = v(src) - v(gate)
echo "operating point: switch vsg $&drive V"

* open the loop at both ends and the middle of the swing
alter @vprobe[acmag] = 1

alter vsp dc = $&level_low
ac dec 40 1k 100g
let loop = -v(buf) / v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db = 0 fall=1
meas ac phase_at find loop_deg at=crossover
let pm = 180 + phase_at
let dc_gain = loop_db[0]
echo "low end: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"

alter vsp dc = $&level_middle
ac dec 40 1k 100g
let loop = -v(buf) / v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db = 0 fall=1
meas ac phase_at find loop_deg at=crossover
let pm = 180 + phase_at
let dc_gain = loop_db[0]
echo "middle: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"

alter vsp dc = $&level_high
ac dec 40 1k 100g
let loop = -v(buf) / v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db = 0 fall=1
meas ac phase_at find loop_deg at=crossover
let pm = 180 + phase_at
let dc_gain = loop_db[0]
echo "high end: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"

* report the worst of the three
let pm_deg = ac1.pm
if ac2.pm < pm_deg
  let pm_deg = ac2.pm
end
if ac3.pm < pm_deg
  let pm_deg = ac3.pm
end
if tran1.probe_error < 0.05
  echo "pm_deg = $&pm_deg"
else
  echo "probes do not reach the core, so pm_deg is not reported"
end
.endc
.end
