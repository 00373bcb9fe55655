VANTH stability: loop gain of the well buffer at its own load, in track
.option num_threads=1 reltol=1e-4
.param source_noise=0
.include benches/frame.spice
.param vboot_p=0.65 vboot_n=0.65
.csparam level_low={vicm-amp} level_middle={vicm} level_high={vicm+amp}

vdd vdd 0 {vdd}
vsp vsp 0 dc {vicm}
vsn vsn 0 dc {vicm}

* The DC value holds track for the operating point, the pulse charges Cb in the transient.
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)

* Cb has no DC path in track, so a 1 MOhm ties boot_lo to boot_hi less the Vboot
* that the transient measured. A larger value lets the gate node's junction leakage
* at 125 C lift the gate and open the switch.
bholdp holdp vss v = v(xdut.xp.xboot.boot_hi) - vboot_p
rholdp holdp xdut.xp.xboot.boot_lo 1meg
bholdn holdn vss v = v(xdut.xn.xboot.boot_hi) - vboot_n
rholdn holdn xdut.xn.xboot.boot_lo 1meg

.control
* measure Vboot late in the tenth track window
save v(xdut.xp.xboot.boot_hi) v(xdut.xp.xboot.boot_lo) v(xdut.xn.xboot.boot_hi) v(xdut.xn.xboot.boot_lo)
tran 20p 472n 0 0.2n
let vboot_wave_p = v(xdut.xp.xboot.boot_hi) - v(xdut.xp.xboot.boot_lo)
meas tran vboot_meas_p find vboot_wave_p at=470n
let vboot_wave_n = v(xdut.xn.xboot.boot_hi) - v(xdut.xn.xboot.boot_lo)
meas tran vboot_meas_n find vboot_wave_n at=470n
alterparam vboot_p = $&vboot_meas_p
alterparam vboot_n = $&vboot_meas_n
reset

* check the switch's drive at the operating point
op
let drive_p = v(xdut.xp.src) - v(xdut.xp.gate)
let drive_n = v(xdut.xn.src) - v(xdut.xn.gate)
echo "operating point: switch vsg $&drive_p V and $&drive_n V"

* open the loop of the positive half at its probe, at both ends and the middle of the swing
alter @v.xdut.xp.xwell.vprobe[acmag] = 1
save v(xdut.xp.xwell.buf) v(xdut.xp.xwell.sense)

alter vsp dc = $&level_low
ac dec 40 1k 100g
let loop = -v(xdut.xp.xwell.buf) / v(xdut.xp.xwell.sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db = 0 fall=1
meas ac phase_at find loop_deg at=crossover
let pm = 180 + phase_at
let dc_gain = loop_db[0]
echo "low end: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"

alter vsp dc = $&level_middle
ac dec 40 1k 100g
let loop = -v(xdut.xp.xwell.buf) / v(xdut.xp.xwell.sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db = 0 fall=1
meas ac phase_at find loop_deg at=crossover
let pm = 180 + phase_at
let dc_gain = loop_db[0]
echo "middle: dc gain $&dc_gain dB, crossover $&crossover Hz, margin $&pm deg"

alter vsp dc = $&level_high
ac dec 40 1k 100g
let loop = -v(xdut.xp.xwell.buf) / v(xdut.xp.xwell.sense)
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
echo "pm_deg = $&pm_deg"
.endc
.end
