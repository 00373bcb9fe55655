* Whole-circuit bench frame
.include netlist/vanth_th.spice
.param vicm=0.37 amp=0.25

xdut vinp vinn clk hf outp outn vdd vss vanth_th
vss vss 0 0

* source network and pads
rsrcp vsp vinp 1k noisy={source_noise}
rsrcn vsn vinn 1k noisy={source_noise}
cpadp vinp vss 2p
cpadn vinn vss 2p

* ADC input
cadcp outp vss 0.1p
cadcn outn vss 0.1p

* clock driver output impedance
rclk clk_src clk 50

* Drive the mode pin at the supply's level. It starts at hf (0 base mode, 1 high-frequency
* mode), changes at hf_toggle, back at hf_return, again at hf_toggle2 and back at
* hf_return2. All four lie beyond every record unless a deck moves them.
.param hf=0 hf_toggle=1 hf_return=2 hf_toggle2=3 hf_return2=4
vhfunit hf_unit 0 pwl(0 {hf} {hf_toggle} {hf} {hf_toggle + 0.1n} {1 - hf}
+ {hf_return} {1 - hf} {hf_return + 0.1n} {hf}
+ {hf_toggle2} {hf} {hf_toggle2 + 0.1n} {1 - hf}
+ {hf_return2} {1 - hf} {hf_return2 + 0.1n} {hf})
bhf hf_drv 0 v = v(vdd) * v(hf_unit)
rhf hf_drv hf 50
