VANTH core: both sampling cores, 64-sample coherent record
.option num_threads=1 klu reltol=1e-4

* Stand in for the follower with its tt figures. The level and the swing per side
* are the sine fitted to src in a 1.05 us run of the sfdr deck at tt.
* The resistor is the follower's small-signal output resistance at vicm, from a
* test current of +-10 uA into src of vanth_follower at its vanth_bias current.
.param src_level=1.000 src_swing=0.2347 follower_rout=137.5

* Delay each phase edge after clk_src, 50 % to 50 %, as the clkgen bench gives them
* at tt (signoff sim signoff/vanth.toml clkgen --corner tt, edges read to 0.1 ps).
.param trk_rise=736p trk_fall=379p trk_b_fall=693p trk_b_rise=367p
.param hld_fall=386p hld_rise=683p hld_b_rise=467p hld_b_fall=643p
.param well_b_rise=893p well_b_fall=1288p
.param trk_hf_b_fall=1026p trk_hf_b_rise=341p

* Take the bias currents from the bias bench at tt (ibias_ua, irefa_ua).
.param ibias=25.04u iref=204.56u

* input tone, coherent with the 64-sample record
.param tone=9.6875e6

* mode: 0 is base mode, 1 is high-frequency mode
.param hf=0

vdd vdd 0 {vdd}
vss vss 0 0

* drive the bench clock, unloaded
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 21.9n 50n)

* drive the phases with 100 ps edges
vtrk trk 0 pulse(0 {vdd} {5n + trk_rise} 0.1n 0.1n {21.9n + trk_fall - trk_rise} 50n)
vtrk_b trk_b 0 pulse({vdd} 0 {5n + trk_b_fall} 0.1n 0.1n {21.9n + trk_b_rise - trk_b_fall} 50n)
vhld hld 0 pulse({vdd} 0 {5n + hld_fall} 0.1n 0.1n {21.9n + hld_rise - hld_fall} 50n)
vhld_b hld_b 0 pulse(0 {vdd} {5n + hld_b_rise} 0.1n 0.1n {21.9n + hld_b_fall - hld_b_rise} 50n)
vwell_b well_b 0 pulse(0 {vdd} {5n + well_b_rise} 0.1n 0.1n {21.9n + well_b_fall - well_b_rise} 50n)

* hold trk_hf_b at vdd in base mode
vtrk_hf_b trk_hf_b 0 pulse({vdd} {vdd * (1 - hf)} {5n + trk_hf_b_fall} 0.1n 0.1n {21.9n + trk_hf_b_rise - trk_hf_b_fall} 50n)

* drive src through the follower's resistance
vdrvp drvp vss sin({src_level} {src_swing} {tone})
vdrvn drvn vss sin({src_level} {-src_swing} {tone})
rfollowp drvp srcp {follower_rout}
rfollown drvn srcn {follower_rout}

* bias the well buffers from a copy of the bias cell's diode M1
ibias vdd vbn {ibias}
xmdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* sink the bootstrap reference currents
irefp refp vss {iref}
irefn refn vss {iref}

* place both cores, buf and sense joined as in vanth_half
xp srcp outp outn gatep wellp boot_hip boot_lop wbufp wbufp vbn refp trk trk_b hld hld_b well_b vdd vss trk_hf_b vanth_core
xn srcn outn outp gaten welln boot_hin boot_lon wbufn wbufn vbn refn trk trk_b hld hld_b well_b vdd vss trk_hf_b vanth_core

* load each output with the ADC input
cadcp outp vss 0.1p
cadcn outn vss 0.1p

.save v(clk_src) v(outp) v(outn) v(gatep) v(gaten)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p 3.41u 0 0.4n
wrdata wave.txt v(clk_src) v(outp) v(outn)

* report the lowest gate voltage of either core after the first four cycles
meas tran gatep_min min v(gatep) from=200n to=3.41u
meas tran gaten_min min v(gaten) from=200n to=3.41u
let gate_min_v = min(gatep_min, gaten_min)
print gate_min_v
.endc
.end
