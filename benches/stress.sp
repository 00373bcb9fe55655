VANTH stress: supply ramp with the clock running, full-scale tone, then full-scale steps
* The default solver stays, because KLU stops in the first picoseconds of the supply
* ramp with a timestep too small at xdut.xp.src.
.option num_threads=1 reltol=1e-4
.param source_noise=1
.include benches/frame.spice

* supply ramp, clock levels follow the supply
vdd vdd 0 pwl(0 0 100n {vdd})
vclkunit clk_unit 0 pulse(0 1 5n 0.1n 0.1n 21.9n 50n)
bclk clk_src 0 v = v(vdd) * v(clk_unit)

* tone to rising edge 31, then full-scale steps every second period
vsquare square 0 pulse(1 -1 1505n 0.1n 0.1n 99.9n 200n)
bsp vsp 0 v = {vicm} + {amp} * (time < 1505n ? sin(2 * pi * 9.6875e6 * time) : v(square))
bsn vsn 0 v = {vicm} - {amp} * (time < 1505n ? sin(2 * pi * 9.6875e6 * time) : v(square))

.control
tran 20p 2.26u 0 0.4n
write stress.raw
.endc
.end
