* VANTH track-and-hold
.include netlist/vanth_half.spice

.subckt vanth_th vinp vinn clk hf outp outn vdd vss
xp vinp outp outn vbp vbn refa trk trk_b hld hld_b well_b trk_hf_b hf_on hf_off vdd vss vanth_half
xn vinn outn outp vbp vbn refb trk trk_b hld hld_b well_b trk_hf_b hf_on hf_off vdd vss vanth_half
xclk clk hf hf_en trk trk_b hld hld_b well_b hf_on hf_off vdd vss trk_hf_b vanth_clkgen
xbias vbp vbn refa refb hf_en vdd vss vanth_bias

* estimated wire loads of the shared lines
cwire_clk clk vss 20f
cwire_hf hf vss 20f
cwire_hf_en hf_en vss 10f
cwire_hf_on hf_on vss 60f
cwire_hf_off hf_off vss 60f
cwire_trk trk vss 60f
cwire_trk_b trk_b vss 60f
cwire_hld hld vss 40f
cwire_hld_b hld_b vss 60f
cwire_well_b well_b vss 40f
cwire_trk_hf_b trk_hf_b vss 60f
cwire_vbp vbp vss 50f
cwire_vbn vbn vss 50f
cwire_refa refa vss 30f
cwire_refb refb vss 30f
.ends vanth_th
