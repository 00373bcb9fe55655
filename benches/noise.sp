VANTH noise: .noise at the track operating point, source resistors noiseless
.option num_threads=1 reltol=1e-4
.param source_noise=0
.include benches/frame.spice
.param vboot_p=0 vboot_n=0 rhold=1e12

vdd vdd 0 {vdd}
vsp vsp 0 dc {vicm} ac 1
vsn vsn 0 dc {vicm}

* The DC value holds track for the operating point, the pulse charges Cb in the transient.
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)

* Cb has no DC path in track, so a noiseless 1 MOhm ties boot_lo to boot_hi less the
* Vboot that the transient measured. A larger value lets the gate node's junction
* leakage at 125 C lift the gate and open the switch. Across Cb it sets a 16 kHz pole.
* In the transient the tie is open and Vboot is 0, so a misnamed boot_lo would sit
* at boot_hi and fail the probe check.
bholdp holdp vss v = v(xdut.xp.boot_hi) - vboot_p
rholdp holdp xdut.xp.boot_lo {rhold} noisy=0
bholdn holdn vss v = v(xdut.xn.boot_hi) - vboot_n
rholdn holdn xdut.xn.boot_lo {rhold} noisy=0

.control
* measure Vboot late in the tenth track window
tran 20p 472n 0 0.4n
let vboot_wave_p = v(xdut.xp.boot_hi) - v(xdut.xp.boot_lo)
meas tran vboot_meas_p find vboot_wave_p at=470n
let vboot_wave_n = v(xdut.xn.boot_hi) - v(xdut.xn.boot_lo)
meas tran vboot_meas_n find vboot_wave_n at=470n
echo "vboot_p_v = $&vboot_meas_p"
echo "vboot_n_v = $&vboot_meas_n"

* Check that the probes reach the cores, because a misnamed node is silently made
* anew. Late in the ninth hold boot_hi sits at vdd and boot_lo at its reference.
meas tran check_vdd find v(vdd) at=450n
meas tran check_hi_p find v(xdut.xp.boot_hi) at=450n
meas tran check_lo_p find v(xdut.xp.boot_lo) at=450n
meas tran check_ref_p find v(xdut.refa) at=450n
meas tran check_hi_n find v(xdut.xn.boot_hi) at=450n
meas tran check_lo_n find v(xdut.xn.boot_lo) at=450n
meas tran check_ref_n find v(xdut.refb) at=450n
let probe_error = max(abs(check_hi_p - check_vdd), abs(check_lo_p - check_ref_p))
let probe_error = max(probe_error, max(abs(check_hi_n - check_vdd), abs(check_lo_n - check_ref_n)))
echo "probe check: $&probe_error V off in hold"
alterparam vboot_p = $&vboot_meas_p
alterparam vboot_n = $&vboot_meas_n
alterparam rhold = 1meg
reset

* check the switch's drive at the operating point
op
let drive_p = v(xdut.xp.src) - v(xdut.xp.gate)
let drive_n = v(xdut.xn.src) - v(xdut.xn.gate)
echo "operating point: switch vsg $&drive_p V and $&drive_n V"

* integrate the differential output noise in track (ngspice gives it in V rms)
noise v(outp, outn) vsp dec 20 1k 10g
setplot noise2
let vn_uv = onoise_total * 1e6
if tran1.probe_error < 0.05
  echo "vn_uv = $&vn_uv"
else
  echo "probes do not reach the cores, so vn_uv is not reported"
end
.endc
.end
