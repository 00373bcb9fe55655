VANTH thd: 1.5625 MHz full-scale tone, 64-sample coherent record
.option num_threads=1 klu reltol=1e-4
.param source_noise=1
.include benches/frame.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
vsp vsp 0 sin({vicm} {amp} 1.5625e6)
vsn vsn 0 sin({vicm} {-amp} 1.5625e6)

.save v(clk_src) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p 3.41u 0 0.4n
wrdata wave.txt v(clk_src) v(outp) v(outn)
.endc
.end
