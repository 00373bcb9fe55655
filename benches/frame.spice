* Whole-circuit bench frame
.include netlist/vanth_th.spice
.param vicm=0.37 amp=0.25

xdut vinp vinn clk outp outn vdd vss vanth_th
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
