VANTH function: 1.25 MHz full-scale tone from a DC start in hold
.option num_threads=1 klu reltol=1e-4
.param source_noise=1
.include benches/frame.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)
vsp vsp 0 sin({vicm} {amp} 1.25e6)
vsn vsn 0 sin({vicm} {-amp} 1.25e6)

.save v(clk_src) v(outp) v(outn) v(vdd) i(vdd) v(xdut.xp.well) v(xdut.xn.well)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p 1.06u 0 0.4n
wrdata wave.txt v(clk_src) v(outp) v(outn)

* supply power over the 16 sampled periods
meas tran supply_current avg i(vdd) from=205n to=1005n
meas tran supply_voltage avg v(vdd) from=205n to=1005n
let power_mw = -supply_current * supply_voltage * 1e3
echo "power_mw = $&power_mw"

* Time the phase chain from clk falling until both wells are within 5 mV of their
* value at the end of hold. The drain junction is near 2 % of the hold capacitor,
* so 5 mV left on the well moves the held value by about 0.1 mV.
let clock_level = supply_voltage / 2
let chain_worst = 0
let chain_count = 0
let cycle = 5
while cycle <= 20
  let next = cycle + 1
  meas tran clock_fall when v(clk_src)=$&clock_level fall=$&cycle
  meas tran clock_rise when v(clk_src)=$&clock_level rise=$&next
  let hold_end = clock_rise - 1n
  meas tran end_p find v(xdut.xp.well) at=$&hold_end
  meas tran end_n find v(xdut.xn.well) at=$&hold_end
  let level_p = end_p - 5m
  let level_n = end_n - 5m
  meas tran well_p when v(xdut.xp.well)=$&level_p rise=last from=$&clock_fall to=$&hold_end
  meas tran well_n when v(xdut.xn.well)=$&level_n rise=last from=$&clock_fall to=$&hold_end
  let chain = max(well_p, well_n) - clock_fall
  if chain > chain_worst
    let chain_worst = chain
  end
  if chain > 0
    let chain_count = chain_count + 1
  end
  let cycle = cycle + 1
end

* print the chain only when every hold gave one
let t_chain_ns = chain_worst * 1e9
if chain_count = 16
  echo "t_chain_ns = $&t_chain_ns"
else
  echo "phase chain found in $&chain_count of 16 holds"
end
.endc
.end
