* stress case, two halves
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
.include netlist/case_half.spice
.option num_threads=1
.global vdd
xdut inp vss case_half
xdun inn VSS case_half
Vdd vdd 0 1.8
Vss vss gnd 0
Vclk clk_src 0 pulse(0 1.8 20n 0.1n 0.1n 22n 50n)
Rinp src_p inp 1k
Rinn src_n inn 1k
Cpad inp 0 2p
Eamp x 0 inp 0 1
.control
tran 0.1n 2.4u
set filetype=ascii
write stress.raw
.endc
.end
