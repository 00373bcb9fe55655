VANTH mode stress: hf toggled both ways in track and in hold under a full-scale tone
.option num_threads=1 klu reltol=1e-4
.param source_noise=1
.param tone=9.6875e6
.include benches/frame.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
vsp vsp 0 sin({vicm} {amp} {tone})
vsn vsn 0 sin({vicm} {-amp} {tone})

* Track runs from 5 ns to 27 ns of each 50 ns period. The mode goes up 3 ns into
* track, down 2 ns into hold (during the well return), up 4 ns before track and
* down 2 ns before the sample, three periods apart, so each edge meets another
* phase of the tone and the drain loop has settled before the next.
.param hf=0 hf_toggle=158n hf_return=329n hf_toggle2=501n hf_return2=625n

.control
tran 20p 800n 0 0.4n
write stress.raw
.endc
.end
