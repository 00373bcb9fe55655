VANTH clock phase generator testbench
.option num_threads=1

Vdd vdd 0 {vdd}

* mode pin, low in base mode
.param hf=0
.csparam hf={hf}
Vhf hf 0 {hf * vdd}

* clock through 50 ohm, high 22 ns at 50 %
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 21.9n 50n)
Rclk clk_src clk 50

* power-on gate released, since the bias cell is not here
Xclkgen clk hf vdd trk trk_b hld hld_b well_b hf_on hf_off vdd 0 trk_hf_b vanth_clkgen

* gate and wire load of both halves
Ctrk trk 0 0.25p
Ctrk_b trk_b 0 0.25p
Chld hld 0 0.1p
Chld_b hld_b 0 0.35p
Cwell_b well_b 0 0.1p
Ctrk_hf_b trk_hf_b 0 0.2p

.control
save v(clk) v(trk) v(trk_b) v(hld) v(hld_b) v(well_b) v(trk_hf_b) v(vdd) i(Vdd)

* four clock cycles
tran 2p 201n
echo "four cycles done, measuring the last one"

* thresholds from the supply actually applied
meas tran supply avg v(vdd) from=150n to=200n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* hold to track at 151 ns
meas tran hld_fall when v(hld)=half fall=1 from=150n to=170n
meas tran hld_b_rise when v(hld_b)=half rise=1 from=150n to=170n
meas tran well_rise when v(well_b)=half rise=1 from=150n to=170n
meas tran trk_rise when v(trk)=half rise=1 from=150n to=170n
meas tran trk_b_fall when v(trk_b)=half fall=1 from=150n to=170n
meas tran hld_b_10r when v(hld_b)=low rise=1 from=150n to=170n
meas tran hld_b_90r when v(hld_b)=high rise=1 from=150n to=170n

* track to hold at 173 ns
meas tran trk_fall when v(trk)=half fall=1 from=170n to=200n
meas tran trk_b_rise when v(trk_b)=half rise=1 from=170n to=200n
meas tran hld_rise when v(hld)=half rise=1 from=170n to=200n
meas tran hld_b_fall when v(hld_b)=half fall=1 from=170n to=200n
meas tran hld_b_90 when v(hld_b)=high fall=1 from=170n to=200n
meas tran hld_b_10 when v(hld_b)=low fall=1 from=170n to=200n
meas tran well_fall when v(well_b)=half fall=1 from=170n to=200n

* supply power over the last two cycles
let pvdd = -v(vdd) * i(Vdd)
meas tran power avg pvdd from=101n to=201n

* figures
let nonoverlap_fall_ps = (hld_rise - trk_fall) * 1e12
let nonoverlap_rise_ps = (trk_rise - hld_fall) * 1e12
let nonoverlap_min_ps = min(vecmin(nonoverlap_fall_ps), vecmin(nonoverlap_rise_ps))
let nonoverlap_max_ps = max(vecmax(nonoverlap_fall_ps), vecmax(nonoverlap_rise_ps))
let hld_b_fall_ps = (hld_b_10 - hld_b_90) * 1e12
let hld_b_rise_ps = (hld_b_90r - hld_b_10r) * 1e12
let s4_off_lead_ps = (trk_rise - hld_b_90r) * 1e12
let well_delay_ps = (well_fall - hld_b_fall) * 1e12
let well_lead_ps = (trk_rise - well_rise) * 1e12
let trk_skew_ps = max(abs(trk_b_rise - trk_fall), abs(trk_b_fall - trk_rise)) * 1e12
let hld_skew_ps = max(abs(hld_b_fall - hld_rise), abs(hld_b_rise - hld_fall)) * 1e12
let clock_power_uw = power * 1e6
print nonoverlap_fall_ps nonoverlap_rise_ps nonoverlap_min_ps nonoverlap_max_ps
print hld_b_fall_ps hld_b_rise_ps s4_off_lead_ps well_delay_ps well_lead_ps trk_skew_ps hld_skew_ps clock_power_uw

* high-frequency S7 phase: opens before trk_b at the end of track,
* and closes no earlier than trk_b at the start
if hf > 0.5
  meas tran trk_hf_b_fall when v(trk_hf_b)=half fall=1 from=150n to=170n
  meas tran trk_hf_b_rise when v(trk_hf_b)=half rise=1 from=170n to=200n
  let trk_hf_lead_ps = (trk_b_rise - trk_hf_b_rise) * 1e12
  let trk_hf_lag_ps = (trk_hf_b_fall - trk_b_fall) * 1e12
  print trk_hf_lead_ps trk_hf_lag_ps
  echo "high-frequency mode checked"
else
  meas tran trk_hf_b_low min v(trk_hf_b) from=101n to=201n
  let trk_hf_b_low_v = trk_hf_b_low
  print trk_hf_b_low_v
  echo "base mode: trk_hf_b held high"
end
.endc
.end
