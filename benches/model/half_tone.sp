VANTH model fit: both halves at one tone, pins driven without the source network
.option num_threads=1 reltol=1e-4
.include netlist/vanth_th.spice

xdut vinp vinn clk hf outp outn vdd vss vanth_th
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
rclk clk_src clk 50

* mode pin, 1 for high-frequency mode
.param hf=0
vhf hf 0 {hf * vdd}
cadcp outp vss 0.1p
cadcn outn vss 0.1p

* the pins carry the tone that the source network would leave on them
.param samples=64
.csparam tstop={(samples + 4) * 50e-9 + 10e-9}
vinp vinp 0 sin({vicm} {pin_swing} {tone} 0 0 {pin_phase})
vinn vinn 0 sin({vicm} {-pin_swing} {tone} 0 0 {pin_phase})

.save v(clk_src) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p $&tstop 0 0.2n
wrdata wave.txt v(clk_src) v(outp) v(outn)
.endc
.end
