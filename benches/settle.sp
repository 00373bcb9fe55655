VANTH settle: full-scale differential steps at the opening of track windows 4 and 8
.option num_threads=1 klu reltol=1e-5
.param source_noise=1
.include benches/frame.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)

* step up with rising edge 4, down with rising edge 8
vsp vsp 0 pwl(0 {vicm-amp} 155n {vicm-amp} 155.1n {vicm+amp} 355n {vicm+amp} 355.1n {vicm-amp})
vsn vsn 0 pwl(0 {vicm+amp} 155n {vicm+amp} 155.1n {vicm-amp} 355n {vicm-amp} 355.1n {vicm+amp})

.save v(clk_src) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p 560n 0 0.2n
wrdata wave.txt v(clk_src) v(outp) v(outn)
.endc
.end
