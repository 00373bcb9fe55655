VANTH overdrive: each pin driven through its 1 kOhm to the rails, outside the input range
.option num_threads=1 reltol=1e-4
.param source_noise=1
.include benches/frame.spice

* supply ramp, clock levels follow the supply
vdd vdd 0 pwl(0 0 100n {vdd})
vclkunit clk_unit 0 pulse(0 1 5n 0.1n 0.1n 21.9n 50n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)

* vinp to vss and vinn to vdd, then the other way round from rising edge 21
bsp vsp 0 v = time < 1005n ? 0 : v(vdd)
bsn vsn 0 v = time < 1005n ? v(vdd) : 0

.control
tran 20p 2.01u 0 0.2n
write stress.raw
.endc
.end
