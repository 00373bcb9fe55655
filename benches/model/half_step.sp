VANTH model fit: small step and DC levels on the pins, in track and in hold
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

* Drive the pins without the source network, so that the step shows the half's own pole.
* A 5 mV step per pin lands 10 ns into track window 5. Five DC levels then follow,
* each set in hold and held for two clock cycles.
.param step=5m level=0.2
vinp vinp 0 pwl(0 {vicm} 215n {vicm} 215.1n {vicm+step}
+ 240n {vicm+step} 240.1n {vicm+level} 340n {vicm+level} 340.1n {vicm+level/2}
+ 440n {vicm+level/2} 440.1n {vicm} 540n {vicm} 540.1n {vicm-level/2}
+ 640n {vicm-level/2} 640.1n {vicm-level})
vinn vinn 0 pwl(0 {vicm} 215n {vicm} 215.1n {vicm-step}
+ 240n {vicm-step} 240.1n {vicm-level} 340n {vicm-level} 340.1n {vicm-level/2}
+ 440n {vicm-level/2} 440.1n {vicm} 540n {vicm} 540.1n {vicm+level/2}
+ 640n {vicm+level/2} 640.1n {vicm+level})

.save v(clk_src) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 10p 760n 0 0.05n
wrdata wave.txt v(clk_src) v(outp) v(outn)
.endc
.end
