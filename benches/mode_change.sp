VANTH mode change: hf toggled under a full-scale 9.6875 MHz tone, against runs that stay in each mode
.option num_threads=1 klu reltol=1e-4
.param source_noise=1
.include benches/frame.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
vsp vsp 0 sin({vicm} {amp} 9.6875e6)
vsn vsn 0 sin({vicm} {-amp} 9.6875e6)

* The toggled run goes up at 337 ns and down at 737 ns, in hold 10 ns after clk falls
* and before rising edges 8 and 16, so each mode holds for eight samples.

.save v(clk_src) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* stay in base mode
alterparam hf=0
reset
tran 20p 1.11u 0 0.4n
wrdata wave_base.txt v(clk_src) v(outp) v(outn)
echo "base-mode run done"

* stay in high-frequency mode
alterparam hf=1
reset
tran 20p 1.11u 0 0.4n
wrdata wave_hf.txt v(clk_src) v(outp) v(outn)
echo "high-frequency run done"

* base mode, up at 337 ns and down at 737 ns
alterparam hf=0
alterparam hf_toggle=337n
alterparam hf_return=737n
reset
tran 20p 1.11u 0 0.4n
wrdata wave.txt v(clk_src) v(outp) v(outn)
echo "toggled run done"
.endc
.end
