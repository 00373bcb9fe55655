Design notes
============

Each entry is a design failure met while building VANTH, with its cause and
its fix. Figures name the bench, the corner and the configuration that gave
them. Entries marked as early sizing runs came from a half-circuit deck with
ideal clock phases and an ideal bias, made before the clock generator and the
bias cell existed. That deck is not part of the project, so those figures
cannot be rerun as they stand.

Input follower DIBL at L = 0.35 um
----------------------------------

With the follower at L = 0.35 um and W = 100 um, a DC sweep of both followers
over the differential swing gave a static third-order term of -62 dBc at
ff_hot and a follower gain of 0.89 (early sizing run, ideal bias). The
follower's drain is at vss, so its source-drain voltage is the signal itself,
and drain-induced barrier lowering at the short length turns that into a
signal-dependent Vsg. Longer devices raise Vsg, which pushes src towards the
current source's limit at ss_cold (L = 1 um gave -54 dBc there). The follower
is now L = 0.5 um, W = 280 um, which gave -67 dBc at ff_hot and -74 dBc at
ss_cold in the same sweep. The reference diode moved to the same device.

Gate overshoot above vdd from S4
--------------------------------

With S4 at W = 20 um the floating gate node rose to 1.95 V at tt when S4 turned
off at the end of hold (early sizing run). In hold the switch is off, so the
gate node holds only about 0.15 pF, and the channel charge and overlap of a
20 um PMOS lift it by 0.15 V. S4 is now 10 um. The peak fell to 1.87 V at tt in
the early sizing run, whose hld_b rose in 0.3 ns. The same mechanism later
set the device_voltage row at every 1.89 V corner (see below).

Floating bootstrap capacitor during non-overlap
-----------------------------------------------

Between trk falling and hld rising both plates of Cb float. Without the
bottom-plate parasitic in the estimates, the charge of S3 and S7 pulled the
pair down by 0.25 V, and boot_lo reached -0.17 V (early sizing run, tt). The
met3 plate of a 10 pF MIM has about 0.1 pF to the substrate, which is now an
estimated load on boot_hi. boot_lo then stayed above -0.05 V at every corner.

Gate floor with the common mode at 0.33 V
-----------------------------------------

With the input common mode at 0.33 V the gate node dipped to 5 mV at tt when
S3 opened at the sampling instant (early sizing run). S3's channel charge
pulls the gate down for the few hundred picoseconds before S4 lifts it. The
common mode is now 0.37 V, which kept the top of src at 1.42 V at ss_cold in that run (the followers bench now gives 1.39 V there, schematic).

Bootstrap reference too slow to refill Cb
-----------------------------------------

The settle bench gave 0.314 mV at ff_hot against the 0.25 mV row with 100 uA
in each reference diode (W = 20 um). The same deck with the reference nodes
held by an ideal source gave 0.120 mV, and a 30 ns track window made the error
larger (0.439 mV), so the reference's recovery was the memory, not the
tracking. In hold the diode refills Cb and CREF (15 pF together) through its own 1/gm,
about 15 ns against a 28 ns hold, so each sample's Vboot kept part of the
previous one. Each reference now carries 200 uA into W = 60 um, which also
puts it at the follower's current density. The settle bench then gave
0.175 mV at ff_hot and 0.093 to 0.114 mV at the other corners.

Undershoot of the stack node in the well_b gate
-----------------------------------------------

The first stress run at tt gave 1.973 V across the NMOS of the well_b gate and
0.173 V of forward bias on its source, because the node between its two
series NMOS floated and was coupled below ground when the later input fell.
The input that falls first now drives the bottom device.

Delay node lifted above vdd
---------------------------

After that change the last inverter of the well_b delay (0.42 um) could not
hold delay6 against the channel of the series NMOS as well_b rose, and delay6
went 0.31 V above vdd (2.21 V across the device at tt, stress bench). The last
stage is now 2 um and 1 um. The stress bench at tt then gave 1.932 V.

Noise bench opened the switch at 125 C
--------------------------------------

The noise bench gave 5.7 uV rms at ss_hot, far below kT/C. The 1 GOhm that
holds boot_lo at its measured Vboot for the operating point turned the gate
node's junction and channel leakage at 125 C into a large offset, and the
switch was off in the operating point. The resistor is now 1 MOhm, which moves
the gate by about 1 mV and puts a 16 kHz pole across Cb. The deck now prints
the switch's Vsg at the operating point (0.595 V at ss_hot), and the noise was
75.6 uV rms at ss_hot.

Gate floor read as a solver residue
-----------------------------------

The stress bench reported vgate_min_v as -5e-19 V at tt, from the all-zero
state at t = 0 before the supply ramps. The measurement now reports the lowest
gate voltage to the transient's vntol of 1 uV, and a test keeps a real
excursion of -3 uV negative. After the supply ramp (from 120 ns on) the lowest
gate voltage in the stress bench's waveforms of the CI run was 67 mV at tt,
66 mV at ss_cold, 70 mV at ss_hot and 77 mV at ff_hot (schematic).

Device voltage at 1.89 V
------------------------

The stress bench gave 2.024 V at ff_hot against the 1.98 V row, across S3
(gate to vss) while the gate node floats between hld_b rising and S3 turning
on. The channel charge and overlap of S4 and S6 lift the gate node and
boot_hi by about 0.1 V, and the edge of trk adds about 0.03 V.

1. The hld_b driver's PMOS went from 48 um to 20 um, so hld_b rises in 200 to
   300 ps and S4 is off 70 to 120 ps before trk rises (clkgen bench). The
   stress bench gave 2.012 V at ff_hot.
2. well_b now rises with trk instead of with hld, so S2 holds the well at vdd
   while S4 and S6 turn off. This needed the fixes of the next entry. The
   stress bench gave 2.003 V at ff_hot, and 1.905 V at tt.

With ff_cold and the crossing at ss, 1.89 V, 125 C (ss189_hot below, a corner
added in a configuration under build/cfg) the stress bench gave 2.003 V at
ff_hot, 2.003 V at ff_cold and 1.996 V at ss189_hot. At ff_cold the largest
voltage was across M10 of the clock generator. Its source node (hld_nor_mid)
floats once clk_buf turns M9 off and was lifted 0.11 V above vdd, while the
gate node reached 1.995 V. In run 4l below, about 50 mV of the gate's lift at
ff_cold came from the first volt of the hld_b edge, while S4 still conducted,
and about 25 mV from the trk edge, before S3 conducted.

3. The hld_b driver's PMOS (M31) went from 20 um to 4 um and nothing else
   changed. The gate node and boot_hi stayed below 1.96 V at every 1.89 V
   corner, and the stress bench gave 1.987 V at ff_hot and 1.989 V at
   ss189_hot, both on M10, and 2.003 V at ff_cold. hld_b then took 1.5 ns to
   rise at ss_cold, and trk rose 1.2 ns before hld_b reached 90 % (clkgen
   bench). S4 still conducted when S3 closed and tied vdd to boot_lo, so this
   was not kept.
4. The track side of the non-overlap latch became a NAND of clk_buf and hld_b,
   which drives trk_en_b itself, in place of the NOR of clk_b and hld and its
   inverter. Its PMOS on clk_buf (M5) is 7 um. Its PMOS on hld_b (M6, 4 um) has
   the device type, length, source and gate of S4, so trk rises only as S4
   turns off. An NMOS follower (M31N) lifts hld_b quickly to about vdd - Vt,
   and M31 takes it the rest of the way slowly. The table gives the sweep, with
   the rising non-overlap of the clkgen bench at ss_cold (at most 600 ps) and
   the stress bench at ff_cold. Rows without a stress figure were not run
   further.
5. trk_b now falls 30 to 60 ps before trk rises. M19 went from 7 um to 12 um,
   M22 from 6 um to 10 um, and M20 from 2.5 um to 4 um so that trk_b still
   rises with trk at the end of track. S7 then pulls boot_hi and boot_lo down
   first, and S3 conducts early in the trk edge. The lead alone, with the old
   latch and a 20 um M31, gave 2.003 V at ff_cold (M10), and with the NAND but
   a 20 um M31 it gave 1.987 V.

.. list-table::
   :header-rows: 1

   * - run
     - M31
     - M31N
     - NAND NMOS
     - trk_b lead
     - non-overlap, ss_cold
     - stress, ff_cold
   * - 4a
     - 2 um
     - nfet_01v8, 12 um
     - 4 um
     - no
     - 912 ps
     -
   * - 4b
     - 4 um
     - nfet_01v8, 12 um
     - 4 um
     - no
     - 693 ps
     - 1.976 V
   * - 4c
     - 6 um
     - none
     - 4 um
     - no
     - 893 ps
     -
   * - 4d
     - 8 um
     - none
     - 4 um
     - no
     - 730 ps
     -
   * - 4e (M6 2 um)
     - 6 um
     - none
     - 4 um
     - no
     - 886 ps
     -
   * - 4f
     - 4 um
     - nfet_01v8, 4 um
     - 4 um
     - no
     - 827 ps
     -
   * - 4g
     - 4 um
     - lvt, 4 um
     - 4 um
     - no
     - 741 ps
     - 1.974 V
   * - 4h
     - 3 um
     - lvt, 8 um
     - 4 um
     - no
     - 696 ps
     -
   * - 4i
     - 2 um
     - lvt, 4 um
     - 4 um
     - no
     - 959 ps
     -
   * - 4j
     - 4 um
     - lvt, 4 um
     - 8 um
     - no
     - 621 ps
     -
   * - 4k
     - 6 um
     - lvt, 4 um
     - 8 um
     - no
     - 528 ps
     - 1.980 V
   * - 4l
     - 4 um
     - lvt, 8 um
     - 8 um
     - no
     - 513 ps
     - 1.980 V
   * - 5a
     - 6 um
     - lvt, 4 um
     - 8 um
     - yes
     - 542 ps
     - 1.961 V
   * - 5b
     - 6 um
     - lvt, 3 um
     - 8 um
     - no
     - 563 ps
     - 1.978 V
   * - 5c
     - 6 um
     - lvt, 3 um
     - 8 um
     - yes
     - 577 ps
     - 1.959 V
   * - 5d
     - 4 um
     - lvt, 8 um
     - 8 um
     - yes
     - 530 ps
     - 1.961 V
   * - 5e
     - 20 um
     - none
     - 8 um
     - yes
     - 383 ps
     - 1.987 V
   * - 5f (old latch)
     - 20 um
     - none
     -
     - yes
     - 399 ps
     - 2.003 V

M31N is nfet_01v8_lvt (lvt in the table) or nfet_01v8, at L = 0.15 um. With
the bias change of the gate floor entry, four more runs gave 639 ps and
1.957 V (M31 4 um, M31N 4 um, NAND NMOS 8 um), 571 ps and 1.958 V (M31N 6 um),
541 ps and 1.970 V (M31 5 um, M31N 4 um, NAND NMOS 12 um) and 521 ps and
1.978 V (M31N 6 um, NAND NMOS 12 um). With 12 um in the NAND, hld_b, which
only the 4 um PMOS holds in track, rose 80 to 90 mV above vdd at the end of
track as trk_en_b rose under the wider NMOS.

The design keeps run 5d with the bias change. Runs 4l and 5e show that the
slow rise and the trk_b lead are needed together. The gate node now peaks 51 to
71 mV above vdd at the 1.89 V corners and boot_hi 51 to 59 mV, against 105 to
113 mV and 94 to 113 mV before. The largest voltage is left in the clock
generator at ff_hot and ss189_hot, and on S3 at ff_cold, where the gate at
1.95 V meets a 12 mV undershoot of trk. The stress bench gave these figures
(schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - vmax_v
     - where
     - vgate_min_v
     - vfwd_v
     - boot_error_pct
   * - tt
     - 1.868 V
     - clock generator (clk_b)
     - 0 V
     - 0.160 V
     - 0.069 %
   * - ss_cold
     - 1.800 V
     - clock generator (clk_b)
     - 0 V
     - 0.184 V
     - 0.049 %
   * - ss_hot
     - 1.780 V
     - clock generator (clk_b)
     - 0 V
     - 0.113 V
     - 0.163 %
   * - ff_hot
     - 1.954 V
     - clock generator (delay6)
     - 0 V
     - 0.068 V
     - 0.128 %
   * - ff_cold
     - 1.961 V
     - S3, drain to gate
     - 0 V
     - 0.179 V
     - 0.020 %
   * - ss189_hot
     - 1.957 V
     - clock generator (clk_b)
     - 0 V
     - 0.115 V
     - 0.129 %

hld_b now rises in 0.72 ns at ff_hot and 1.15 ns at ss_cold (10 to 90 %) and
still falls in 65 ps. The rising non-overlap grew from 250 ps to 276 ps at
ff_hot and from 389 ps to 531 ps at ss_cold, and the falling one moved by
5 ps (243 ps at ff_hot, 392 ps at ss_cold, clkgen bench). S4 is close to its
threshold when S3 closes, and Vboot in hold did not move (0.688 V at ff_cold,
stress bench). The shorter track window cost nothing in
the settle bench (0.171 mV at ff_hot, was 0.175 mV). The sfdr bench at ss_cold
fell from 86.0 dBc to 81.7 dBc. The clock change alone gave 82.5 dBc and the
bias change alone 85.9 dBc. At ss_cold the core's third harmonic partly
cancels the follower's, so the new start of track most likely moved that
balance.

Coupling in the well_b delay chain
----------------------------------

Driving the well_b gate from trk_b made trk_b and delay6 fall together at
ff_hot, and the stack node went to -0.21 V (2.10 V across the device). The
delay chain now starts from trk_b, so delay6 always falls after trk_b. The
chain's minimum inverters then coupled each fast input edge into the next
node, 0.19 V past the rails (2.08 V at ff_hot), so every delay node now
carries an NMOS and a PMOS gate load (W = 1 um, L = 0.5 um). well_b falls 0.51
to 0.89 ns after hld_b (clkgen bench, ff_hot to ss_cold).

Gate floor at ff_cold
---------------------

The stress bench gave -9.4 mV at ff_cold against the gate_floor row. The
lowest point was not at a sampling instant but at 108.9 ns, in the first track
phase after the supply ramp. Cb first charges in the hold phase that ends at
105 ns, so the hold capacitors were still empty (out at 0.02 V) when that track
phase began. The switch pulled src from 0.72 V to 0.49 V, Cb then held 0.50 V,
and the gate followed src to -9 mV. The followers could not hold src, because
vbp was still 0.85 V against its settled 0.64 V. The 25 uA of M2 in the bias
cell slewed vbp against the gates of both followers' current sources
(W = 400 um each). After the start-up the lowest gate voltage was 66 mV at
ff_cold, at the sampling instant, so S3's injection at the largest Vboot did
not set the row.

The vbp branch now carries 100 uA (M2 at W = 16 um, M3 at W = 40 um), with the
same mirror ratio, so vbp has settled by the end of the ramp. In the first
track src stays above 0.80 V and the gate above 0.30 V at ff_cold. The change
alone gave 0 V at ff_cold (the reading at t = 0, before the ramp), and 250 uA
in the branch gave the same lowest gate voltages as 100 uA. After the ramp the
lowest gate voltage is now 64 mV at ff_cold, 66 mV at tt and ss189_hot, 67 mV
at ss_cold, 70 mV at ss_hot and 76 mV at ff_hot (stress bench waveforms,
schematic). The common mode stays at 0.37 V, and the followers bench still
gives the top of src at 1.391 V at ss_cold. The extra 75 uA raises the power at
tt from 4.58 mW to 4.72 mW (function bench).

Output valid time
-----------------

The function bench times the phase chain from clk falling until both wells
are within 5 mV of their value at the end of hold. With the well_b delay above
it is longest at ss_hot (4.20 ns), not at ss_cold (3.97 ns), so t_valid is
4.5 ns. The held value at t_valid is within 0.025 mV of the sample at every
corner (project rows output_valid and phase_chain, schematic). With the
extracted core the chain is shorter, at most 3.04 ns at ss_hot, because the
drawn well net carries 32 fF against the 100 fF estimate. t_valid stays at
4.5 ns.

Results of the block sweeps
---------------------------

``make followers`` gave a static third-order term of -80.8 dBc at tt,
-75.8 dBc at ss_cold, -77.0 dBc at ss_hot, -68.4 dBc at ff_hot and -83.0 dBc
at ff_cold, with the top of src at 1.39 V at ss_cold. The plan's budget is
-80 dBc. In a copy of the ff_hot deck, an ideal current source gave
-69.3 dBc, a current source at L = 1 um gave -68.7 dBc, and the follower at
L = 0.8 um (W = 448 um) gave -73.5 dBc, so the follower's own output
conductance dominates at 125 C. It sets the sfdr bench's third harmonic at
ff_hot (69.8 dBc with the extracted core) and is listed in the pending list
until it is closed.

``make switches`` on the extracted core gave these on-resistances (ohm) at the
bottom and the top of the swing.

.. list-table::
   :header-rows: 1

   * - switch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - sampling switch
     - 287 / 284
     - 303 / 275
     - 412 / 501
     - 336 / 329
     - 230 / 295
   * - S3
     - 110 / 147
     - 98 / 225
     - 139 / 311
     - 122 / 151
     - 47 / 84
   * - S7
     - 166 / 692
     - 1085 / 581
     - 254 / 982
     - 117 / 268
     - 100 / 502
   * - S1 with the OTA
     - 1779 / 1987
     - 2996 / 1885
     - 3002 / 3117
     - 2530 / 1741
     - 1298 / 1568
   * - S4, S5, S6, S2 (hold)
     - 333, 739, 333, 1742
     - 380, 1157, 382, 2050
     - 387, 974, 393, 2055
     - 290, 562, 292, 1430
     - 286, 493, 280, 1470

Every switch conducts at both ends of the swing at every corner. Vboot at the
hold copy was 0.65 V at tt, 0.81 V at ss_cold, 0.57 V at ss_hot, 0.47 V at
ff_hot and 0.69 V at ff_cold.

Loop probe inside the well buffer
---------------------------------

The stability bench opened the well buffer's loop at a 0 V source inside
vanth_wellbuf. A drawn cell cannot hold an ideal source, and with the feedback
wire closed inside the drawn core the extracted netlist would have no break at
all. The buffer's output (buf) and its feedback input (sense) are now separate
ports of vanth_core, which vanth_half joins on one net. The stability bench
builds the positive half itself from vanth_follower and vanth_core and puts
its probe between the two ports, with the switch's well and S1 as the load.
It gave 94.6 deg at tt on the schematic and 93.0 deg with the extracted core.

Estimated loads inside the core removed too early
-------------------------------------------------

When the switch, bootstrap and well buffer were first gathered into
vanth_core, the estimated loads inside it (gate, well, boot_hi, out and the
src-to-out coupling) were dropped before the layout existed. The stress bench
at tt then gave 2.024 V across a device and 0.224 V of forward bias
(schematic), against 1.905 V and 0.160 V with the estimates. Without the
100 fF on boot_hi, Cb's plates are pulled down by S3 and S7 while they float
(see the entry on the floating bootstrap capacitor). The estimates stayed in
the half until the extracted netlist replaced them. The extracted core gives
boot_hi 81 fF to the substrate from Cb's met3 plate, and the stress bench at
tt gave 1.920 V and 0.146 V (extracted).

MIM plates in the extracted netlist
-----------------------------------

Magic's extraction adds the overlap of met3 and met4 across each MIM as a
parasitic in parallel with the MIM device: 427 fF on Cb, 226 fF on CREF and
about 85 fF on the hold capacitor, about 4 % of each. These come from the
kit's extraction rules and are left in the extracted netlist, so every bench
on the extracted core sees capacitors about 4 % larger than drawn. Most of
the 1086 fF of wiring capacitance that signoff reports for vanth_core is this
overlap.

Hold-mode feedthrough in the extracted core
-------------------------------------------

The first run of the function bench on the extracted core gave 0.33 to
0.41 mV for the held value at t_valid against the end of hold, at every
corner, against the 0.12 mV row. The extracted switch couples src to out by
9.9 fF, mostly between its interleaved source and drain stripes, where the
half had carried an estimate of 0.5 fF. In hold src keeps following the input,
so the held output moves with it. The schematic with 10 fF from src to out
gave 0.39 mV at tt, which confirmed the cause. The coupling grows with the
switch's width, not its finger count, so it cannot be drawn away. Each core
now has a port xout for the other half's output and a metal comb from src to
xout of the same extracted value (9.92 fF against 9.92 fF), so the two
feedthroughs cancel in the differential output. The function bench then gave
at most 0.0022 mV at every corner (extracted).

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench ran once at six crossings, with the extracted core
(``make crossings``, ``benches/crossings.toml``): ff 1.71 V 125 C
(ff_low_hot), ss 1.89 V 125 C (ss_high_hot), sf and fs at 1.8 V 27 C, ss
1.71 V 125 C with resistors and capacitors low (ss_passives_low), and ff
1.89 V -40 C with resistors and capacitors high (ff_passives_high). Every
figure met the specification's rows and the plan's block limits, so no case
was added as a row. The followers' static third-order term is a budget of the
plan, not a row, and misses -80 dBc at four of the six.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_low_hot
     - ss_high_hot
     - sf
     - fs
     - ss_passives_low
     - ff_passives_high
   * - followers hd3_static_dbc
     - -68.0
     - -78.3
     - -78.6
     - -77.1
     - -75.3
     - -84.6
   * - followers src_top_v
     - 1.03
     - 1.18
     - 1.36
     - 1.11
     - 1.19
     - 1.24
   * - clkgen non-overlap (ps)
     - 276 to 327
     - 324 to 378
     - 317 to 331
     - 293 to 374
     - 377 to 471
     - 240 to 244
   * - bias follower current (mA)
     - 0.93
     - 0.87
     - 0.91
     - 0.89
     - 0.93
     - 0.86
   * - stability pm_deg
     - 91.6
     - 92.9
     - 93.3
     - 93.7
     - 97.2
     - 88.6
   * - settle error_mv
     - 0.173
     - 0.082
     - 0.080
     - 0.096
     - 0.124
     - 0.080
   * - stress vmax_v
     - 1.767
     - 1.957
     - 1.880
     - 1.870
     - 1.780
     - 1.969
   * - stress vfwd_v
     - 0.070
     - 0.097
     - 0.198
     - 0.103
     - 0.148
     - 0.118
   * - stress vgate_min_v
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - stress boot_error_pct
     - 0.149
     - 0.120
     - 0.025
     - 0.098
     - 0.107
     - 0.041

The switches bench also ran at each crossing, and every switch conducted at
both ends of the swing. Its first run there failed to start, because the
bench still placed the bootstrap, switch and well buffer as separate cells,
which signoff no longer provides once vanth_core is the listed cell. The bench
now places vanth_core, and the figures above and in the block sweeps come
from it.

Overdrive
---------

The stress bench ran with vinp driven through its 1 kOhm to 0 V and vinn to
vdd for 20 cycles, then the other way round (``make overdrive``, extracted
core, base mode, at the five corners and at ss 1.89 V 125 C). Every run
misses at least one row, as finding 8 of the design review expected, so the
pins are limited to the full-scale swing around the input common mode.

.. list-table::
   :header-rows: 1

   * - corner
     - vmax_v
     - vfwd_v
     - vgate_min_v
   * - tt
     - 1.936 (S1's NMOS, well to body)
     - 0.193 (switch, src to well, during the supply ramp)
     - -0.065
   * - ss_cold
     - 1.893 (S1's NMOS, well to body)
     - 0.351 (switch, src to well, during the supply ramp)
     - -0.068
   * - ss_hot
     - 1.832 (S5's PMOS, hld_b to boot_lo)
     - 0.113 (switch, out to well)
     - -0.063
   * - ff_hot
     - 2.011 (S5's PMOS, hld_b to boot_lo)
     - 0.360 (switch, out to well)
     - -0.051
   * - ff_cold
     - 2.060 (S1's NMOS, well to body)
     - 0.238 (switch, src to well, during the supply ramp)
     - -0.065
   * - ss 1.89 V 125 C
     - 2.019 (S5's PMOS, hld_b to boot_lo)
     - 0.124 (switch, out to well)
     - -0.066

With a pin at 0 V the follower's output sits near its Vsg, so the gate
(src less Vboot) goes below ground at the sampling instant and S5's PMOS sees
hld_b against a negative boot_lo. The forward bias at ff_hot came when the
pins swapped, as src stepped faster than the well buffer followed. At tt and
the cold corners the largest forward bias came during the supply ramp, with
one pin pulled towards a vdd that had not yet settled. At those corners the
largest terminal voltage was across S1's NMOS from the well to its body, at
the first clk fall after the pins swapped (1027.7 ns). The mechanism of that
peak was not traced further.

Tolerance check
---------------

The sfdr bench at tt with the extracted core gave 78.352 dBc, and a copy with
reltol 5e-5 and the maximum step 0.1 ns gave 78.447 dBc, a change of 0.10 dB
against the 0.5 dB allowed (the two runs of ``make tolerance``). An earlier
check on the schematic, before the clock generator's changes, gave 76.447 and
76.368 dBc (0.08 dB), and the core bench moved by 0.08 dB at tt and 0.005 dB
at ff_cold under the same change (schematic).

Bias bench's reference diodes
-----------------------------

The bias bench loaded refa and refb with a pfet_01v8_lvt of W = 10 um at
L = 0.35 um, an early size of the reference diode. It printed a reference drop
of 0.822 V at tt against the 0.653 V that the switches bench gives for Vboot.
The bench now loads them with the bootstrap's own diode (W = 60 um,
L = 0.5 um, six fingers). It then gave irefa_ua = 204.56 against 202.57 and a
drop of 0.654 V (``signoff sim signoff/vanth.toml bias --corner tt``,
schematic). The core bench takes its reference current from this figure, so
its iref is now 204.56 uA.

Model: the core's term against a linear follower
------------------------------------------------

The model adds the follower's static third harmonic to the core's as
phasors. With the core's term taken from a copy of the core bench (both cores
driven through the follower's 137.5 Ohm, with vanth_clkgen and vanth_bias at
tt in place of the ideal phases), the sum came to -75.2 dBc at 9.6875 MHz,
while the sfdr bench gives 78.35 dBc at tt (extracted core). Three one-off
runs at tt located the difference. Their decks were copies of committed decks
with the change named, and they are not part of the project.

* The same core deck with src driven by the follower's fitted cubic through
  137.5 Ohm gave 75.38 dBc, so the phasor sum is right for that circuit.
* The sfdr bench with 1 Ohm in place of each 1 kOhm gave 78.42 dBc, so the
  source network is not the cause.
* The follower alone, its pin driven directly and src loaded with a linear
  2.1 pF, gave a third harmonic within 0.15 dB of its DC sweep at 9.6875 MHz.
  Its own dynamic term is -104 dBc.

The follower is therefore static when its load is linear, and the difference
comes from the follower carrying the core's nonlinear load current, which a
linear resistor does not reproduce. The model bench now takes the core's term
from both halves at 4.6875 and 7.8125 MHz with the pins driven directly
(``benches/model/half_tone.sp``), less the follower's static term at the same
pin amplitude. 9.6875 MHz is left out of the fit, so model_agreement compares
the model with the transistors at a tone that the fit did not see.

The three recorded attempts at model_agreement (tt, extracted core, sfdr bench
78.35 dBc at 9.6875 MHz, 83.07 dBc at 2.8125 MHz and 79.98 dBc at
6.5625 MHz) were these.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - model at 9.6875 MHz
     - 2.8125 MHz
     - 6.5625 MHz
   * - 1
     - core term from the core deck at 9.6875 and 4.6875 MHz as an in-phase
       term (mean of the real parts) and a slope term, linear pedestal
     - 76.85 dBc (1.50 dB)
     - 78.0 dBc
     - 77.5 dBc
   * - 2
     - static in-phase term from the pedestal's cubic (held against tracked at
       five DC levels), slope and second-derivative terms from the core deck
     - 75.48 dBc (2.87 dB)
     - 82.03 dBc
     - 78.51 dBc
   * - 3
     - as 2, with the slope and second-derivative terms from both halves at
       4.6875 and 7.8125 MHz less the follower's static term
     - 77.65 dBc (0.70 dB)
     - 82.53 dBc
     - 80.09 dBc

Attempt 1 met the row by chance. Its in-phase term came from the 9.6875 MHz
real part, and it was 5 dB pessimistic at 2.8125 MHz. The pedestal's static
cubic (P3 = +0.00158 /V^2) cancels about a quarter of the follower's
(-0.0055 /V^2 on the pin), which is why the sfdr bench gives 83.07 dBc at
2.8125 MHz against the follower's -80.8 dBc alone. Attempt 1 was
the model bench's first run, and attempt 2 a refit of that run's block
simulations with the fit changed.
Attempt 3 is kept, and its figures are from the model bench itself
(``signoff sim signoff/vanth.toml model --corner tt``), which logs the model at
2.8125 and 6.5625 MHz too.

Model fault: the follower's well tied to vdd
--------------------------------------------

The plan's example of a circuit fault that moves a model figure was the input
follower's n-well tied to vdd instead of its source. In a copy of the project
with that change the model bench gave model.sfdr_dbc = 74.41 dBc and the
transistors 74.30 dBc (``signoff sim signoff/vanth.toml model --corner tt``),
against 77.65 and 78.35 dBc without it. The row needs 64 dBc, so the slip is
not caught. The body effect lowers the follower's gain from 0.950 to 0.836 and
adds a second-order term that cancels in the differential output, while the
third-order term grows only from -80.8 to -76.7 dBc.

The planted fault is a slip of one digit in the width of the follower's
current source (4000 um for 400 um,
``tests/faults/follower_source_width_slip.patch``). It lifts the follower's
level at the common mode from 1.00 V to 1.45 V at tt, the current source leaves
saturation near the top of the swing, and the follower's DC sweep gives a third
harmonic of -37.8 dBc. The model bench then gave model.sfdr_dbc = 40.34 dBc and
the transistors 39.26 dBc, against 77.65 and 78.35 dBc without it (same run).
model_sfdr fails with 24 dB to spare.

High-frequency mode
===================

The entries below were met while building the high-frequency mode (pin hf).
Figures come from block benches, from study copies of committed decks under
``build/`` (named by what they change, not part of the project), or from
``signoff sim`` on the committed decks, as each entry says.

Carrier above Nyquist
---------------------

The spectrum refused every carrier outside bins 1 to N/2 - 1, so 19.6875,
29.6875 and 39.6875 MHz could not be measured at 20 MS/s. The carrier and
every harmonic are now folded (k mod N, then N less that above N/2). A tone
from an even Nyquist zone arrives with its phase conjugated, and the reported
phase is conjugated back. The model's phase fit had corrected only the third
harmonic for this, and now applies the same rule to the fundamental.

Gate floor before the supply ramp
---------------------------------

The gate sits at 0 V at t = 0, before the supply rises, so vgate_min_v showed
no margin at any corner. The stress measurement now also prints
vgate_run_min_v, the floor from the end of the 100 ns ramp on, which is the
figure of the gate_floor_running row (0.059 V at tt, stress bench, extracted
core).

Bench parameters lost to a deck's own
-------------------------------------

The model bench wrote its ``.param`` lines ahead of the deck's body. ngspice
keeps the last ``.param`` of a name, so the ``.param hf=0`` of the bench frame
would have silently won over a bench's hf=1. The model bench now places its
parameters just before ``.control``, and a test checks the order. signoff's
own ``--at`` and a row's ``at`` place theirs after the deck's body as well,
which a run of the settle bench at hf=1 showed in its run.sp.

Drain buffer: first round
-------------------------

The first drain buffer is a flipped-follower loop. An LVT NMOS level follower
(M4, gate from src through a transmission gate) sets the follower's drain one
Vgs below src, and an NMOS sink (M6) under the drain closes the loop through
node sense, fed by a 300 uA PMOS source (followers and follower_tone benches,
schematic). These failures were met on the way.

* Current source at ss_cold. With an ideal drain buffer (drain forced to src
  less a constant) the static third-order term at ss_cold was -72.9 to
  -74.3 dBc, against -75.8 dBc in base mode, and -115 dBc with an ideal
  current source in place of M2. Holding VSD raises the follower's Vsg, src
  tops out 24 mV higher (1.415 V), and M2 moves nearer its knee (margin 0.16 V
  against 0.18 V). No drain buffer can meet the plan's -80 dBc at ss_cold
  without changing M2's bias or the common mode. M2 at L = 1 um gave
  -81.7 dBc but only 0.49 mA and was rejected.
* Sink headroom. M6 at W = 200 um put sense at 0.72 to 0.78 V, M4 went into
  triode at the top (VDS 0.05 V at ss_cold), and HD3 was -67.6 to -71.3 dBc.
  At W = 40 um sense rose to 1.36 to 1.6 V at the bottom at ff_hot and HD3
  fell to -70 dBc. W = 80 um, L = 0.5 um was the best of those tried.
* Level shift bends at the edge of the swing. With M4 in an isolated p-well
  (study copy) V_K varied by only 5 to 14 mV, yet HD3 was -70 to -75 dBc at
  ff_hot, because sense rose as M6 entered triode and moved M4's drain
  voltage and the loop current. An ideal cascode on M4 with an ideal loop
  current gave -86.4 dBc.
* Loop compensation. A capacitor at sense alone needed more than 3 pF for
  40 degrees. A 1 pF Miller capacitor from sense to drain with 3.5 pF at sense
  gives at least 66 degrees at every corner and over the swing.
* The level follower's gate loaded src in base mode. With M4's gate tied to
  src the base-mode tone at 39.6875 MHz fell from -86 to -73.4 dBc (tt),
  because M4's channel formed a nonlinear capacitance of about 0.85 pF on
  src. A transmission gate now isolates the gate, and M12 holds it off in base
  mode, which restored -85.6 dBc. A 2 um / 4 um gate switch lagged at 40 MHz
  (-49.6 dBc in high-frequency mode), 10 / 20 um gave -56.7 dBc and
  20 / 40 um -70.4 dBc (tt).
* Loop current at 40 MHz. At 67 uA the level follower's current swung from
  10 to 138 uA at 39.6875 MHz against the follower's load current of about
  +-160 uA, with a loop gain of only about 5 there (-63 dBc with the gate on
  src, -57 dBc through the 10 / 20 um switch). 300 uA with M4 at 150 / 0.5 um
  reached -70.4 dBc at tt, 250 uA with 300 / 1 um -59 dBc, and 400 uA with
  200 / 0.5 um -64.8 dBc.
* Floating level node at the mode change. When the mode turned off, the
  falling gate of M4 coupled the floating node level to -0.32 V, which put
  2.11 V across M5 and forward-biased M4's drain by 0.32 V (ff_cold, study
  transient with hf toggled under the tone). M13 now ties level to vss in base
  mode and M12 at L = 1 um slows the gate's fall. The same transient then gave
  at most 1.898 V and 0.041 V at every corner.
* Mode switch drop. The base-mode static HD3 at ff_hot moves by about 0.07 dB
  per mV of drain drop (10 mV gave -67.7 dBc, 0 mV -68.4 dBc). M3 is 400 um
  and M6 is held on in base mode too, which gives 1.3 to 2.9 mV.

The first round held VSD but lost to its own loop at three corners. The
follower_tone bench (both followers through 1 kOhm and the pad, each src
loaded with 2.1 pF through 40 Ohm and 0.5 pF) gave these third harmonics.

.. list-table::
   :header-rows: 1

   * - hd3_tone_dbc
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 39.6875 MHz, high-frequency mode
     - -71.7
     - -51.9
     - -57.2
     - -49.5
     - -72.7
   * - 39.6875 MHz, base mode
     - -85.6
     - -80.3
     - -78.2
     - -70.8
     - -88.4
   * - 9.6875 MHz, high-frequency mode
     - -81.2
     - -59.6
     - -65.5
     - -54.8
     - -83.8
   * - 9.6875 MHz, base mode
     - -80.8
     - -76.1
     - -77.0
     - -68.0
     - -82.9

At the bottom of the swing at ff_hot the drain sat at 0.08 to 0.12 V, M6 was
in deep triode, and the loop gain fell to 20 dB with a 13 MHz crossover. At
the top at ss_cold M4 had only 0.10 to 0.14 V of VDS. The whole circuit
agreed: the sfdr deck at 9.6875 MHz in high-frequency mode at ff_hot gave
52.4 dBc, with the follower's VSD moving from 0.38 to 0.60 V (study copy that
saves src and the drain).

Drain buffer: second round
--------------------------

The second round kept the loop's form and changed four things, each against
a measured term (follower_tone and followers benches, schematic, and study
copies under build/).

* The gate switch was the main 40 MHz term. Driving M4's gate from an ideal
  copy of src took ss_cold from -65.6 to -78.3 dBc at 9.6875 MHz and tt from
  about -75 to -89.5 dBc at 39.6875 MHz. With src from 0.92 to 1.42 V at
  ss_cold the switch's NMOS half was off and its PMOS half, with the well at
  vdd, was weak at the bottom of the swing, so M4's gate lagged src
  nonlinearly. The switch is now one LVT PMOS (M11, 14 um) with its well on
  src. A well at vdd cost 2.8 dB at ff_hot and 5 dB at ff_cold, adding the
  NMOS half back cost 5 to 14 dB, and wider switches (40 to 160 um) loaded src
  with their channel and were worse. In base mode M16 drives M11's gate to
  src, because a gate at vdd accumulated against src cost 0.05 to 0.08 dB.
* The level shift gives headroom at both ends. M4's drain at sense, one Vgs of
  M6 high, had left M4 0.10 to 0.14 V at the top at ss_cold, and an NMOS
  follower from level to sense sat near 1.55 V and pushed M7 out of
  saturation. R1 (res_high_po, bypassed by C2 and fed by M14) lifts level only
  0.17 to 0.36 V above sense, which leaves M4 at least 0.09 V and M7 0.27 V
  over Vdsat. R1 trades ss_hot against ff_hot: l = 10 um gave -78.6 dBc at
  ss_hot but -71.6 dBc at ff_hot at 39.6875 MHz, l = 16 um -76.3 dBc at
  ss_hot, and l = 12 um is kept.
* M4's body is on its own source, which flattens V_K. With the body on vss
  its Vgs rose about 70 mV across the swing, and in an ideal study at ff_hot a
  0.16 V/V slope of VSD cost 7 dB at 9.6875 MHz. With the body on its source
  VSD moves 6 to 13 mV. M4 therefore needs its own p-well in a deep n-well
  when the follower is drawn.
* The sink M6 is 300 / 0.15 um, with about 0.09 V Vdsat, so it stays
  saturated with the drain at 0.175 V at the bottom at ff_hot.

Three failures were met and fixed on the way. With C1 returned to vss, level
lagged the drain by up to 0.53 V during the supply ramp and forward-biased
M4's p-well, so C1 now returns to vdd and level rises with the supply. At the
toggle from high-frequency to base mode at ff_cold, M4 pulled level down
before its gate discharged and C2 dragged sense to -0.17 V, 2.07 V across M9,
so M9 is now 10 um. With M13 tying level to vss while M9 held sense at vdd,
R1 drew current in base mode, so M13 is now a PMOS to vdd. A toggle study at
every corner, starting in each mode, then gave at most 1.923 V (M4, drain to
gate, ff_cold) and 0.285 V of forward bias (M11's drain to its well during
start-up at ss_cold).

One more trap was met in the study copies. signoff appends the corner's
``.param vdd`` at the end of run.sp, so a deck body copied out of the tt run
ran every corner at 1.8 V. Every figure here was rerun without those lines and
agrees with ``signoff sim``.

.. list-table:: follower_tone, hd3_tone_dbc, second round
   :header-rows: 1

   * - tone and mode
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 39.6875 MHz, high-frequency mode
     - -88.8
     - -86.5
     - -77.9
     - -72.6
     - -91.6
   * - 39.6875 MHz, base mode
     - -85.6
     - -80.5
     - -78.3
     - -70.9
     - -88.2
   * - 9.6875 MHz, high-frequency mode
     - -81.9
     - -73.7
     - -78.6
     - -75.8
     - -83.6
   * - 9.6875 MHz, base mode
     - -80.8
     - -76.1
     - -77.1
     - -68.1
     - -82.9

High-frequency mode is still 0.4 dB behind base mode at ss_hot at
39.6875 MHz and 2.4 dB behind at ss_cold at 9.6875 MHz. An ideal drain
buffer in a study copy shows both at or past the floor of any buffer that
follows src: at ss_cold and 9.6875 MHz it gave -72.4 dBc with V_K = 0.35 V up
to -75.1 dBc with 1.0 V, because the current source M2 sits near its knee,
and at ss_hot and 39.6875 MHz -78.0 to -76.2 dBc for V_K from 0.25 to 0.55 V.
An ideal drain held at vin + 0.45 V instead gave -89.0 dBc at ss_hot, so a
buffer whose drain follows the follower's input is the next direction.

Core tracking at 39.6875 MHz
----------------------------

Before any size changed, the core bench ran at 39.6875 MHz with each tracking
path idealised in turn (study copies, tt / ss_hot, dBc).

.. list-table::
   :header-rows: 1

   * - case
     - extracted
     - schematic
   * - as drawn
     - 61.37 / 60.04
     - 74.97 / 67.72
   * - gate held an ideal Vsg below src in track
     - 70.96 / 63.17
     - 71.03 / 63.86
   * - S3 and S7 ten times wider
     - 57.68 / 55.73
     - 56.60 / 52.07
   * - well an ideal copy of src in track, S1 removed
     - 60.92 / 59.61
     - 71.67 / 65.76
   * - S1 ten times wider
     - 59.93 / 58.27
     - 63.95 / 65.70
   * - gate and well both ideal
     - 76.92 / 64.13
     - run failed
   * - switch twice as wide, hold capacitor unchanged
     - 65.87 / 63.80
     - 74.28 / 73.52
   * - OTA tail current doubled
     - 61.71 / 60.33
     - not run

The gate path is the largest term. In the extracted core boot_hi lags src by
87 ps at tt and 155 ps at ss_hot, against 37 and 68 ps on the schematic,
because Cb's met3 plate carries 81 fF to the substrate and S7 must drive it.
Removing only that capacitor gave 67.22 / 64.18 dBc.

Wider S3, S7 or S1 made things worse: their junctions and overlaps add
capacitance to fixed nodes on the gate loop and on the well. S3 three times
wider gave 60.6 / 58.8 dBc, S7's NMOS three times wider 60.8 / 57.4 dBc. Only
S7's PMOS helped (twice as wide 65.9 / 65.7 dBc). The same extra PMOS width on
a phase that opens about 100 ps before trk_b gave 81.3 / 70.6 dBc with 20 um,
79.1 / 74.9 with 25 um and 74.4 / 80.5 with 30 um. 20 um had the best worst
corner outside ss_cold and was drawn as M7H on the clock generator's new phase
trk_hf_b. An OTA tail leg that doubled the current changed these by 0.7 dB or
less, and extra S3 and S1 fingers were flat or worse in every study run, so
neither was built.

The early phase costs SFDR at 9.6875 MHz at tt: 75.7 dBc with no lead,
74.7 dBc with 100 ps and 71.7 dBc with 300 ps (study copy, 20 um). The lead is
the clock generator's own, 100 to 162 ps over the corners. The first
schematic of the NOR that makes trk_hf_b took trk_en_b and delayed trk and
hld_b by about 5 ps at tt, so it now takes trk_b and its own copy of clk_b,
and base-mode edges move by at most 1.1 ps (clkgen bench, tt).

The off fingers cost base mode. With M7H drawn and the base S7 PMOS at 10 um,
the core bench in base mode gave 74.45 dBc at ss_cold against 74.84 dBc
before, because the off device adds about 8 fF to fixed nodes on boot_hi. The
base S7 PMOS is now 12 um, which gave 76.37 dBc at ss_cold and 82.29 dBc at
tt (core bench, extracted, ``signoff run signoff/vanth_core.toml``).

The core bench holds src at its tt level (1.0 V) at every corner, so at
ss_cold the bottom of the swing (0.765 V) sits below that corner's Vboot of
0.81 V, the gate dips to -110 mV in the bench, and SFDR reads about 61 dBc
there in either mode. With src at the whole circuit's ss_cold level
(1.155 V) a study copy gave 66.18 dBc in high-frequency mode against 60.56 dBc
in base mode.

Base-mode settling with the off fingers
---------------------------------------

With M7H drawn and the base S7 PMOS at 12 um, the settle bench in base mode
gave 0.240 mV at ff_hot against 0.166 mV before (whole circuit, extracted
core, ``signoff sim signoff/vanth.toml settle --corner ff_hot``), which leaves
0.010 mV to the settling row. Study copies on the schematic core located the
cause (settle bench, ff_hot, base mode).

.. list-table::
   :header-rows: 1

   * - base S7 PMOS
     - M7H
     - error_mv
   * - 10 um
     - none (the core before the mode)
     - 0.133
   * - 10 um
     - 1.68 um
     - 0.150
   * - 12 um
     - 1.68 um
     - 0.160
   * - 10 um
     - 20 um
     - 0.205
   * - 12 um
     - 20 um
     - 0.214

The off fingers carry most of it. Their junctions and overlaps on boot_hi
charge to vdd in hold and to src in track, so they take a signal-dependent
charge from Cb, which adds to the bootstrap's memory after the full-scale
step.

Settling margin restored
------------------------

High-frequency mode then gave 0.2647 mV at ff_hot, past the 0.25 mV row, and
base mode 0.2405 mV. Both errors are largest at ff_hot, two to three times
those at the other corners, which points to leakage at 125 C rather than to
the fingers' charge alone. In hold, S6 is the only device that holds boot_hi
at vdd, and the off LVT fingers of S7 leak from boot_hi to src, so the drop
across S6 follows the signal and is left on Cb for the next sample. S6 went
from 10 um in two fingers to 20 um in four, which halves its on-resistance.
The drawn core grew no larger, and DRC and LVS stay clean
(``signoff run signoff/vanth_core.toml --only drc,lvs``). The drawing needed
one fix: the gate rail of a short-gate device joined only the first two
fingers, because the generator alternates their contacts between top and
bottom, so the rail now runs to the last finger of each row.

The settle bench (``signoff sim signoff/vanth.toml settle``, extracted core)
gives the following error in mV.

.. list-table::
   :header-rows: 1

   * - mode
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - base, S6 at 10 um
     - 0.102
     - 0.111
     - 0.083
     - 0.2405
     - 0.092
   * - base, S6 at 20 um
     - 0.0722
     - 0.0671
     - 0.0522
     - 0.1682
     - 0.0729
   * - high-frequency, S6 at 10 um
     - 0.110
     - 0.110
     - 0.069
     - 0.2647
     - 0.103
   * - high-frequency, S6 at 20 um
     - 0.0757
     - 0.0647
     - 0.0325
     - 0.1815
     - 0.0800

Every corner is now at or below 0.2 mV in both modes. The 39.6875 MHz tone in
high-frequency mode moved by at most 0.4 dB (sfdr_hf bench, 72.57, 66.37,
65.84, 68.64 and 73.28 dBc at tt, ss_cold, ss_hot, ff_hot and ff_cold, against
72.5, 66.0, 65.9, 68.8 and 72.9 dBc before), and base-mode SFDR at
9.6875 MHz gives 72.71 dBc at ss_hot and 69.11 dBc at ff_hot (sfdr bench),
against 72.9 and 69.2 dBc before.

The wider S6 costs the open Nyquist row in high-frequency mode 0.5 dB at
ss_cold, 70.92 dBc against 71.43 dBc (sfdr_hf bench, 9.6875 MHz). Its drain
junction on boot_hi doubled, but a study copy of that run with the junction
area and perimeter of the four boot_hi stripes halved, back to the 10 um
device's, gave 70.38 dBc, so the junction is not the cause. At that corner
the row is set by a near cancellation of the core's quadrature term against
the follower's compression (Nyquist tone in high-frequency mode at ss_cold,
below), and half a decibel either way follows small changes of either.

Core bench against the whole circuit at ss_hot
----------------------------------------------

With the first S7 fingers the core bench gave 70.4 dBc at ss_hot at
39.6875 MHz in high-frequency mode, but the whole circuit gave 61.2 dBc
(study copy with the follower held in base mode, extracted core). The core
bench drives the phases with tt timing, holds src at its tt level and takes
the bias currents at tt. Each of these was moved to its ss_hot value in turn
(core bench, ss_hot, 39.6875 MHz, high-frequency mode, extracted).

.. list-table::
   :header-rows: 1

   * - change from the committed core bench
     - SFDR (dBc)
   * - none (tt timing)
     - 70.4
   * - ss_hot clock timing
     - 79.3
   * - and src at the whole circuit's level and swing (0.918 V, 0.207 V)
     - 69.4
   * - and the ss_hot bias currents (ibias 19.76 uA, iref 162.9 uA)
     - 65.6
   * - and an ideal well buffer
     - 65.2
   * - iref back at tt, ibias at ss_hot
     - 69.8

The follower's own third harmonic on src at ss_hot is -81.7 dBc, and the
ideal well buffer changed nothing. The lower src level and the lower Vboot
that the smaller reference current gives make the core far more sensitive to
the gate's tracking, and the lead of trk_hf_b over trk_b decides how much of
that reaches the sample. trk_hf_b came three stages from clk against trk_b's
five, so it led by 100 to 166 ps, and during the lead the gate rides on the
base S7 alone just before the sample. A sweep of the lead on the core bench
at ss_hot (whole circuit's level and bias) gave 66.0, 69.1, 68.0, 65.6 and
64.7 dBc at 0, 30, 60, 162 and 250 ps.

The attempts on the whole circuit (ss_hot, 39.6875 MHz, high-frequency mode,
follower in base mode, extracted core unless marked) were these.

.. list-table::
   :header-rows: 1

   * - attempt
     - lead (ps)
     - SFDR (dBc)
   * - first round
     - 166
     - 61.19
   * - first round, schematic core
     - 162
     - 68.08
   * - M7H at 40 um, drawn and extracted
     - 126
     - 62.21
   * - M7H at 80 um, schematic core
     - 53
     - 59.19
   * - two more minimum inverters on trk_hf_b's end of track
     - 95
     - 62.32
   * - the same at half the width
     - 64
     - 63.75
   * - the first of them at L = 0.3 um
     - 36
     - 66.00
   * - both at L = 0.3 um
     - -79
     - 61.71
   * - an NMOS gate load on clk_hf
     - 43
     - 65.46
   * - NMOS and PMOS gate loads on clk_hf (kept)
     - 29
     - 66.13

The schematic core read 7 dB too good at ss_hot (68.1 against 61.2 dBc),
because Cb's 81 fF bottom plate and the wiring load S7 only in the extracted
core, so every lead and size was judged on the extracted core. The inverter
at L = 0.3 um with almost no load had its output kicked 0.27 V past both
rails by its input edge, 2.147 V on MF11 at ff_cold, so the kept version uses
L = 0.15 um with the two gate loads (1.970 V there). The lead is now 21 to
37 ps over the corners in the whole circuit, and the same study copy gave
73.83, 66.22, 66.13, 68.65 and 74.56 dBc at 39.6875 MHz at tt, ss_cold,
ss_hot, ff_hot and ff_cold. At 9.6875 MHz it gave 72.10 dBc at ss_cold and
70.81 dBc at ff_hot, where base mode on the same circuit gives 69.24 dBc and
the core bench alone 78.72 dBc, so that corner is set by the follower.

The core bench's base-mode figures moved by up to 0.47 dB when trk_hf_b's tt
timing in the deck changed, although trk_hf_b sits at vdd in base mode. The
old deck gave 87.796 dBc at ff_hot and the new one 87.346 dBc with the same
gain and gate floor, so the difference comes from the time-step breakpoints
of the pulse source, not from the circuit.

Gate below vss during the supply ramp
-------------------------------------

With the second drain buffer the stress bench gave -1.47 mV on xdut.xp.gate
at 77.7 ns at ff_hot in base mode, which fails the gate_floor row (whole
circuit, extracted core). While vdd ramps the clock generator holds hf_on high
for the first 50 ns, and afterwards src sits near 0.1 V with M2 barely on, so
M16 is off and M11's gate floated within a few mV of src. The LVT device then
leaked a few uA from src into M12, which held src about 11 mV low as trk fell
at 77.4 ns, and the falling hld_b coupled the gate node below ground. With
M11's channel shorted out in a study copy the low point was +8.03 mV. M17, a
0.42 / 8 um PMOS on hf_on, now pulls M11's gate about 50 mV above src during
the ramp, and the low point is +4.98 mV. Changing M11 itself (standard Vt, or
LVT at L = 0.5 um) also removed the dip but cost 2.8 to 6.7 dB of the
high-frequency tone at ff_hot and ff_cold, so it was rejected.

Drain buffer start-up forward bias
----------------------------------

In high-frequency mode the stress bench gives 0.444 V of forward bias at tt
on M4's body-to-drain junction (xdut.xn.xfollow.xm4, 109.7 ns) and 0.545 V at
ss_cold, against the 0.3 V of junction_forward_hf. At the end of the supply
ramp vbp falls from 0.89 to 0.66 V in about 20 ns, so M1's current rises
faster than the drain loop follows. Level must climb about 0.4 V on about
5 pF from M7, whose current is still low, while M4 is cut off and the drain
rises with src (src 1.21 V, drain 1.19 V, level 0.76 V at 110 ns at tt). The
attempts, all on the stress bench in high-frequency mode, were these.

* C1 returned to the drain instead of vdd: 0.048 V on M4 and 0.147 V worst
  at tt, but the loop's crossover moved from about 0.2 to 1.5 GHz, its margin
  fell to 62.2 degrees and the 39.6875 MHz tone at tt fell from -88.8 to
  -62.1 dBc. Rejected.
* 1 pF more from level to the drain, C1 kept: 0.248 V at tt but 0.455 V at
  ss_cold.
* 2 pF more from level to the drain: 0.029 V on M4 at tt, but M1's
  drain-to-body junction reached 0.260 V at 26 ns.
* 1.5 pF from level to the drain with C1 at 2.4 pF: 0.461 V at ss_cold.
* M4's body on vss: 0.147 V at tt, the cleanest, but the 39.6875 MHz tone
  lost 1.15 dB at ff_hot and 3.1 dB at ff_cold. Rejected for now.

None was kept, and junction_forward_hf stays open with 0.545 V at ss_cold.
A capacitor cannot carry a slew that lasts about 20 ns at ss_cold, so the
next attempt is a fast large-signal pull-up on level, or more M7 current
during start-up.

Model's high-frequency set
--------------------------

The high-frequency parameter set is fitted like the base set, from both halves
at two tones less the follower's static term, and compared with the sfdr
deck at 39.6875 MHz in high-frequency mode (model bench, tt, extracted core,
transistors 72.50 dBc). Two fits were run on the final circuit.

.. list-table::
   :header-rows: 1

   * - fitted at
     - model at 19.6875 MHz
     - 29.6875 MHz
     - 39.6875 MHz
   * - 24.6875 and 34.6875 MHz
     - 74.97 dBc (-3.66 dB)
     - 71.56 dBc (+1.18 dB)
     - 69.25 dBc (-3.24 dB)
   * - 34.6875 and 37.8125 MHz (kept)
     - 76.81 dBc (-1.82 dB)
     - 73.56 dBc (+3.18 dB)
     - 71.39 dBc (-1.10 dB)

The transistors give 78.63, 70.38 and 72.50 dBc at the three tones (sfdr_hf
rows, tt), so the third harmonic in high-frequency mode is not monotonic in
frequency, while the model's two frequency terms are. The kept fit is closer
at the compared tone and over the band as a whole (worst 3.18 dB against
3.66 dB), and it is 3.2 dB optimistic at 29.6875 MHz, which the datasheet
says. The first fit ran on the circuit before the mode's design, where hf
changed nothing, and gave 0.40 dB there.

Sweep target judged the mode's rows
-----------------------------------

``make sweep`` first ran the high-frequency transistor points through the
sfdr_hf bench of ``signoff/vanth.toml``. With ``--at tone=`` every row on that
bench was judged at all four tones, so sfdr_hf_nyquist (72 dBc) read as missed
at 29.6875 MHz, ``signoff sim`` exited non-zero and the target stopped before
its plot. The points now come from the sfdr_tone bench of
``benches/sweep.toml``, which no row judges, in a folder of their own.

Third harmonic against amplitude at 39.6875 MHz
-----------------------------------------------

At 39.6875 MHz the third harmonic falls much less than a weak cubic would as
the amplitude drops. The sfdr deck (whole circuit, extracted core, ss_hot,
study copy that also saves src, gate, boot_hi, well, the follower's drain and
the currents of S7, M7H, S3, the OTA's tail, M1, M2, M4 and M6) gave these
figures. The core bench (two extracted cores driven through 137.5 Ohm at the
whole circuit's ss_hot level of 0.918 V, high-frequency mode) and the
follower_tone bench (both followers with a linear load, high-frequency mode)
ran at the same three amplitudes.

.. list-table:: SFDR (dBc) at 39.6875 MHz, ss_hot
   :header-rows: 1

   * - run
     - 0 dBFS
     - -6 dBFS
     - -12 dBFS
   * - sfdr deck, high-frequency mode
     - 65.90
     - 67.29
     - 71.29
   * - sfdr deck, base mode
     - 59.75
     - 65.08
     - 71.04
   * - core bench, high-frequency mode
     - 69.65
     - 70.85
     - 75.44
   * - follower_tone, high-frequency mode (third harmonic at src)
     - 77.9
     - 88.9
     - 100.4

The follower with a linear load is a clean cubic (11 dB for each 6 dB). The
core alone shows the same flat fall as the whole circuit, so the term sits in
the core's tracking, not in the follower or its drain buffer. In the whole
circuit the third harmonic of src sampled at the end of track stays at -78 to
-81 dBc at all three amplitudes, because the core's load current reaches src,
but it is 12 dB below the held output's. The held output's third harmonic
against src (single-ended, outp less src at the instant trk falls) is -65.6,
-66.0 and -69.7 dBc, so almost all of it arises between src and the hold
capacitor.

At the sampling instant the errors of the tracking nodes against src carry
these third harmonics (dBc of the src fundamental, high-frequency mode, 0 /
-6 / -12 dBFS): well less src -50.5 / -66.6 / -62.2, src less gate -59.5 /
-66.9 / -71.0, boot_hi less src -58.8 / -68.3 / -70.5. The gate path scales
close to a cubic, and the well error is large at full scale and does not fall
monotonically. The OTA's tail current swings from 72 to 125 uA over a cycle
at full scale and from 97 to 123 uA at -6 dBFS, because the tail device nears
triode at the bottom of the swing, where the pair's common source follows src
down. S7's PMOS peaks at 0.53 mA and S3 at 0.26 mA only at the start of track,
and M4 (133 to 284 uA), M6 (0.72 to 1.07 mA) and the follower (0.52 to
0.88 mA) never approach zero current.

The review's kick of src at the start of track is Cb's plates and the
switch's gate charge being moved from vdd to src through S7 and S3. It
settles within a few nanoseconds and is gone by the end of track.

No cheap fix was found. The tail current's dip and the well's large error at
full scale point at the well buffer's input range at the bottom of the swing,
whose repair (a tail device at a lower Vdsat, or a wider input pair) changes
the drawn core and every locked row, so it was not tried in this round. The
earlier study of an ideal well (core tracking at 39.6875 MHz above) moved the
tone by less than 0.5 dB at full scale, which also argues that the well is
not the whole story.

Mode change under stress
------------------------

The mode_stress bench toggles hf up 3 ns into track, down 2 ns into hold, up
4 ns before track and down 2 ns before the sample, under a full-scale
9.6875 MHz tone, and the stress measurement judges it from 100 ns on (the run
starts from an operating point, whose floating hold capacitors sit at a level
that no sample gives: 0.288 V of forward bias on the switch at 5.9 ns at tt
otherwise). On the committed circuit it gave 1.934 / 1.924 / 1.829 / 2.001 /
2.083 V of largest terminal voltage at tt / ss_cold / ss_hot / ff_hot /
ff_cold (mode_stress bench, extracted core). At ff_cold hf_off rises from the
mode buffer's first stage about 2 ns before hf_on falls, so M3 pulls the
follower's drain to vss while M4's gate is still high, level follows the
drain down and C2 drags sense to -0.19 V, 2.08 V across M9. At ff_hot the
stack node between MF7 and MF8 of the trk_hf_b gate floats in base mode and
is coupled below vss.

Study copies of the clock generator's netlist (mode_stress, ff_cold unless
stated) gave these figures.

.. list-table::
   :header-rows: 1

   * - mode buffer
     - largest terminal voltage (V)
   * - cross-coupled NOR, hf_on pull-down 4 um
     - 2.098 (M17, switch_gate coupled below vss by the fast fall of hf_on)
   * - hf_on pull-down 1 um
     - 2.032 (MF7)
   * - and a 0.42 um PMOS keeper on trk_hf_low
     - 2.024 ff_cold, 2.005 ff_hot
   * - pull-down 0.42 um, 2 um keeper
     - 2.002 (MF3, trk_hf_en lifted by trk_hf_b's rise)
   * - pull-down 0.42 / 0.5 um, 2 um keeper, pull-up 16 um in series
     - 1.967 (forward bias 0.279 V on M16)
   * - pull-up 4 um in series
     - 1.967 ff_cold, 1.956 ff_hot, 1.835 ss_cold (forward bias 0.237 /
       0.189 / 0.244 V)

The last form is the candidate. It is not yet in the schematic, and the lead
of trk_hf_b, the 39.6875 MHz tone and the power-on gate have not been run with
it.

Nyquist tone in high-frequency mode at ss_cold
----------------------------------------------

sfdr_hf_nyquist asks for 72 dBc at 9.6875 MHz in high-frequency mode, and
ss_cold gives 71.43 dBc (``signoff sim signoff/vanth.toml sfdr_hf --corner
ss_cold --samples 0 --at hf=1 --at tone=9.6875e6``, extracted core). The
second round's ideal studies had pointed at a drain that follows the
follower's input instead of src. Before anything was built, that idea and
the core's own limit were measured in study copies of this run. Each copy
keeps run.sp with its corner lines and replaces only the vanth_follower
subcircuit in cells.spice. A copy with the committed follower gave
71.4283 dBc, the same as ``signoff sim``.

The held output's third harmonic is split below into the part in phase with
a static cubic and the part in quadrature, as fractions of the carrier
referred to three times its phase. A negative in-phase part is compression.
The row needs a magnitude of at most 2.51e-4 (72 dBc), and 72.3 dBc needs
2.43e-4.

.. list-table:: sfdr_hf at 9.6875 MHz, ss_cold, high-frequency mode, extracted core, study copies
   :header-rows: 1

   * - follower in the copy
     - SFDR (dBc)
     - in phase (1e-4)
     - quadrature (1e-4)
   * - committed follower and drain buffer
     - 71.43
     - -1.22
     - 2.39
   * - drain held at the pin plus 0.45 V
     - 70.45
     - -1.35
     - 2.68
   * - drain at the pin plus 0.30 V
     - 70.70
     - -1.16
     - 2.68
   * - drain at the pin plus 0.15 V
     - 71.03
     - -1.09
     - 2.59
   * - drain at the pin
     - 71.09
     - -1.02
     - 2.60
   * - drain at the pin less 0.20 V
     - 71.22
     - -0.90
     - 2.60
   * - drain at src less 0.35 V
     - 70.24
     - -1.48
     - 2.69
   * - drain at src less 0.70 V
     - 71.05
     - -1.16
     - 2.55
   * - drain at src less 1.0 V
     - 71.51
     - -0.91
     - 2.50
   * - committed follower, M2 ideally cascoded at 1.17 V
     - 70.90
     - 0.77
     - 2.74
   * - ideal follower through 1 Ohm
     - 67.50
     - 0.42
     - 4.20
   * - ideal follower through 140 Ohm
     - 69.64
     - 0.63
     - 3.24
   * - ideal follower through 200 Ohm
     - 70.55
     - 0.77
     - 2.87
   * - ideal follower through 280 Ohm
     - 71.44
     - 0.98
     - 2.49

The ideal drains are voltage sources on the follower's drain with the drain
buffer removed, driven from the pin side of the follower's gate or from src.
The ideal follower drives src from a copy of the pin 0.8026 V higher, the
mean of src less the pin in the committed run, with M1, M2 and the drain
buffer removed. The cascoded M2 keeps its gate on vbp with its drain held at
1.17 V, the mean of src, and a current-controlled source copies its current
into src.

The core sets the limit. Driven from an ideal follower the whole circuit
gives 67.50 dBc through 1 Ohm and 69.64 dBc through 140 Ohm, near the
follower's own output resistance, and that term is almost all in quadrature,
the slope-dependent tracking error of the core. It shrinks as the source
resistance rises, which suggests that the core's load current through that
resistance partly cancels it on src. Note that the ideal follower also takes
M1's gate capacitance off the pin. The committed circuit reaches 71.43 dBc
because the real follower lowers the quadrature part from 3.24e-4 to
2.39e-4. Its compression adds -1.84e-4 in phase, which overshoots the core's
own +0.63e-4 and leaves -1.22e-4. Most of that compression is M2 near its
knee, and the knee moves both parts: with M2 ideally cascoded the in-phase
part turns to +0.77e-4 but the quadrature part rises to 2.74e-4 (70.90 dBc).

No drain that follows the input comes near the row. With the drain at the pin
plus V_K, V_K from -0.20 to +0.45 V gives 70.45 to 71.22 dBc, every one below the committed buffer,
because each leaves the quadrature part at 2.59e-4 or more. A lower drain
does better in both forms, since a larger VSD takes some compression out of
M1. The best case, the drain 0.20 V below the pin, would sit at -0.08 V at
the bottom of the swing, where no NMOS sink can hold it. Drains that follow
src gave at most 71.51 dBc (1.0 V below src, below vss at the bottom).
The -89.0 dBc of the drain at the pin plus 0.45 V (second round) was read at
ss_hot and 39.6875 MHz. At ss_cold and 9.6875 MHz the core's term sets the
held output, and the same drain gives 70.45 dBc. No real buffer was built,
because the ideal ceiling of 71.22 dBc is below the 72.3 dBc that a buffer
needs to be worth drawing.

Even with no in-phase part at all, the committed quadrature part of 2.39e-4
gives only 72.4 dBc. The row therefore needs the core's quadrature term
reduced at ss_cold, or the in-phase part held within about 0.4e-4 of zero
(0.77e-4 for 72.0 dBc) without raising the quadrature part. The in-phase
part is mostly M2's headroom at the top of src, and M2 and its bias serve
base mode too, so every locked row would move with it. Neither was tried
here.

Mode buffer drawn with break-before-make
----------------------------------------

The candidate of the mode-change study above is now the clock generator's
mode buffer. hf drives two inverters (hf_b, then hf_buf), and hf_on and hf_off
are each a NOR of one of them and the other output, so hf_on falls before
hf_off rises and hf_off falls before hf_on rises. hf_on's pull-down is two
0.42 / 0.5 um devices and its pull-up two 4 um devices in series. MF17, a
2 um PMOS on hf_on, holds trk_hf_low at vdd in base mode.

The drawn buffer gave these figures (mode_stress bench, extracted core, hf
toggled as in that bench).

.. list-table::
   :header-rows: 1

   * - corner
     - largest terminal voltage (V)
     - largest forward bias (V)
     - lowest gate voltage (V)
   * - tt
     - 1.884
     - 0.230
     - 0.070
   * - ss_cold
     - 1.835
     - 0.244
     - 0.069
   * - ss_hot
     - 1.797
     - 0.207
     - 0.074
   * - ff_hot
     - 1.956
     - 0.192
     - 0.083
   * - ff_cold
     - 1.967
     - 0.237
     - 0.068

mode_change_voltage is met at every corner. The lead of trk_hf_b over trk_b
is 27.1 ps at tt and 26.3 ps at ss_cold (clkgen bench, hf = 1), inside its
20 to 40 ps.

Power-on gate for high-frequency mode
-------------------------------------

hf_on now rises only when the bias cell releases hf_en. Its first detector,
described here, tripped anywhere from 1.585 to 1.807 V under mismatch and was
rebuilt (Power-on detector under mismatch, below). The gate in
vanth_bias has three parts, all built on R1's current, so that the condition is
absolute and never a ratio of two mirrors of the same chain.

* A supply detector. M6, a plain NMOS at a quarter of M1's current, pulls det
  down and M7, an NMOS diode from vdd, pulls it up. det follows vdd less M7's
  Vgs and crosses the first inverter's threshold as the supply passes 1.60 to
  1.63 V. M8 and M9 lower that inverter's threshold once ok is high, so ok
  falls again only below 1.46 to 1.53 V.
* A delay. C1 (1 pF MIM) sits between timer and vdd, so timer rides up with
  the supply on any ramp. M14 empties C1 while ok is low, and from ok on M15
  (W 1 um, L 4 um on vbn) charges it with about a sixteenth of R1's current.
* A NOR of det_b and timer gives hf_en, and M20 holds timer low once hf_en is
  high, so that a supply step cannot restart the delay.

In the clock generator hf_en gates the first stage of the mode buffer
(hf_b = NAND(hf, hf_en)) and, through its inverse, adds a third input to the
NOR that drives hf_on, so hf_on stays low from the first instant of a ramp.

The bias cell's nodes during the 100 ns ramp, before the gate existed, were
these (stress bench, hf = 1, extracted core). vbn follows R1 within a few
nanoseconds. vbp rides up with vdd, because M2's 100 uA cannot pull the
followers' gates down as fast as the ramp couples them up, and it settles only
near 150 ns at ss_cold.

.. list-table:: Bias nodes (V) during the 100 ns ramp
   :header-rows: 1

   * - time (ns)
     - ss_cold vdd / vbn / vbp / refa
     - ff_cold vdd / vbn / vbp / refa
   * - 40
     - 0.68 / 0.43 / 0.67 / 0.68
     - 0.76 / 0.50 / 0.74 / 0.74
   * - 60
     - 1.03 / 0.64 / 1.00 / 1.00
     - 1.13 / 0.71 / 1.07 / 1.05
   * - 80
     - 1.37 / 0.77 / 1.21 / 1.20
     - 1.51 / 0.79 / 1.07 / 1.13
   * - 100
     - 1.71 / 0.82 / 1.09 / 1.44
     - 1.89 / 0.84 / 0.79 / 1.35
   * - 120
     - 1.71 / 0.83 / 0.59 / 0.99
     - 1.89 / 0.83 / 0.65 / 1.20
   * - 140
     - 1.71 / 0.82 / 0.48 / 1.08
     - 1.89 / 0.83 / 0.64 / 1.23
   * - 300
     - 1.71 / 0.82 / 0.47 / 0.91
     - 1.89 / 0.83 / 0.64 / 1.20

In the same runs hf_on followed vdd up from about 60 ns, which the gate now
prevents. The vbp overshoot was left alone. A stronger pull-down on vbp during
the ramp would have to be released exactly as the follower's current sources
come up, and no row needs vbp sooner once hf waits for it.

The attempts, on the por bench (bias cell and clock generator, 10 us ramp to
1.71 V, 5 ns steps to 1.89 V and back, brown-out to 1.2 V, and a second copy
on a 100 ns ramp for wake_ns) were these.

* First build: M6 an LVT NMOS (W 1, L 4), M7 2 / 0.5 um, a 0.42 / 1 um first
  inverter, hysteresis by a second pull-up on det, and C1 from timer to vss,
  reset to vdd by M14. At ss_cold hf_on rose at 1.50 V on the slow ramp and
  stayed high through the brown-out to 1.2 V, and on the 100 ns ramp it rose
  before the ramp ended (at 99.7 ns at ss_cold, 85 ns at ff_cold). det is a
  follower node, vdd less M7's Vgs, so a second pull-up moved it by only
  11 mV (DC sweep of the bias cell at tt, study copy) and gave no hysteresis, and the long inverter's threshold let det_b
  fall near 1.4 V.
* First inverter at 1 / 0.15 um, and hysteresis by M8 and M9 in parallel with
  its NMOS: the brown-out now returned hf_on low, and the slow ramp released
  at 1.71 V at ss_cold and 1.674 V at ff_cold (96.4 %). On the 100 ns ramp
  hf_on still rose 5.7 ns after the ramp at ss_cold and 52 ns at ff_cold. C1
  reached only 0.61 V by the end of the ramp, because M14 conducts only once
  ok is firmly low, so the delay started from far below vdd.
* C1 moved to vdd, M15 at L = 3 um: wake_ns 268 (ff_hot) to
  584 (ss_cold), and the bias current at the release on the slow ramp 91.0 %
  of its final value at ff_hot.
* M15 at L = 4 um: wake_ns 365 to 747, detector rising at 1.563 V (ff_hot)
  to 1.661 V (ss_cold), and 92.7 % at ff_hot. With the LVT sink the trip fell
  by about 0.4 mV/K, and it sat lowest at ff_hot.
* M6 a plain NMOS at W 1, L 1 um with M7 at 1.5 / 0.5 um: rising at 1.645 to
  1.671 V, every share 100 %, but only 39 mV below 1.71 V at ss_hot.
* M7 at 2 / 0.5 um (kept): the figures below.

.. list-table:: por bench, kept design
   :header-rows: 1

   * - corner
     - bias share (%)
     - toggles
     - wake_ns
     - detector rise / fall (V)
     - release after the brown-out (ns)
   * - tt
     - 99.8
     - 0
     - 518
     - 1.614 / 1.505
     - 443
   * - ss_cold
     - 100.0
     - 0
     - 745
     - 1.628 / 1.528
     - 668
   * - ss_hot
     - 100.0
     - 0
     - 684
     - 1.622 / 1.479
     - 603
   * - ff_hot
     - 96.2
     - 0
     - 366
     - 1.602 / 1.462
     - 284
   * - ff_cold
     - 97.6
     - 0
     - 377
     - 1.616 / 1.534
     - 310

wake_ns is the time from the end of the 100 ns ramp until hf_on crosses half
the supply. The release after the brown-out is counted from the supply's
return to 1.71 V at 14.5 us. hf_on stayed below 0.2 uV during the brown-out at
every corner except ff_hot (31 uV).

The stress bench in high-frequency mode then gave these figures (stress
bench, hf = 1, extracted core). hf_lead_ns is the time from hf_on's rise to
the first step at 1505 ns.

.. list-table:: stress bench, hf = 1
   :header-rows: 1

   * - corner
     - largest forward bias (V)
     - largest terminal voltage (V)
     - gate after the ramp (V)
     - Cb, cycle 10 against 40 (%)
     - hf_lead_ns
   * - tt
     - 0.176
     - 1.884
     - 0.081
     - 0.100
     - 886
   * - ss_cold
     - 0.267
     - 1.835
     - 0.080
     - 0.073
     - 662
   * - ss_hot
     - 0.160
     - 1.797
     - 0.082
     - 0.204
     - 721
   * - ff_hot
     - 0.131
     - 1.956
     - 0.098
     - 0.216
     - 1039
   * - ff_cold
     - 0.208
     - 1.970
     - 0.083
     - 0.063
     - 1028

junction_forward_hf is met at every corner. The level follower's junction is
no longer the worst one anywhere. At ss_cold the worst is the switch's source
to its well at the first step (1506 ns), as in base mode, and at tt and
ff_cold it is M11's drain during the ramp, as in base mode at tt. hf takes effect between cycles 10 and
40 of the bootstrap comparison at every corner, and Cb moved a little with it
(0.100 % against 0.065 % before at tt, 0.216 % against 0.160 % at ff_hot), far
inside 2 %, so the compared cycles were kept.

Base mode did not move. The stress bench with hf = 0 gave 1.884 V, 0.176 V,
0.061 V and 0.068 % at tt, and 1.835 V, 0.253 V, 0.059 V and 0.049 % at
ss_cold. The followers bench gave a drain start-up of 38.3 ns at ss_cold and
14.9 ns at ff_cold, the mode_change bench 0.0091 mV at tt, and the mode_stress
bench 1.967 V and 0.219 V at ff_cold.

The sfdr, sfdr_hf, settle, mode_change and mode_stress decks start from an
operating point at a fixed supply, where the detector is above its threshold
and only one state exists, so hf_en and hf_on come out high. Short copies of
the sfdr deck with hf = 1 at ss_cold and ff_hot, and of the mode_change deck's
high-frequency run at tt, read hf_en and hf_on at the supply and timer within
0.1 mV of vss at t = 0.

The gate costs about 25 uA at tt. The bias bench gives 270 uW for the cell
against 225 uW for the 125 uA of R1 and M2 alone. M6 and M7 take about 6 uA,
and the rest flows through the first inverter, whose input det sits about
0.2 V above its threshold once the supply is up. A long PMOS there
(0.42 / 2 um) removed that current (237 uW) but put the threshold near the
NMOS's Vt. The detector then rose near 1.3 V at tt, and with M7 made weaker
to restore 1.6 V its trip moved by more than 0.3 V over the corners (por
bench at tt, ss_cold and ff_hot), so it was not kept.

On the final circuit the sfdr_hf bench gave 72.39 dBc at 39.6875 MHz at tt
(72.50 dBc before the mode buffer and the gate), and the clkgen bench with
hf = 1 gave the same lead of trk_hf_b as the mode buffer alone (27.1 ps at
tt, 26.3 ps at ss_cold).

Power-on detector under mismatch
--------------------------------

The detector's rising trip moved far more under mismatch than over the
corners. Ten fixed-seed mismatch samples of the por bench at ss_cold rose at
1.585 to 1.684 V, and the tenth stayed low through the whole 10 us ramp to
1.71 V and rose only on the step to 1.89 V (1.807 V), so high-frequency mode
would never have come on in that part. A DC study of the bias cell (a sweep of
the supply from 1.0 to 1.95 V and back, study copy) gave the trip's
sensitivity to a gate offset at ss_cold as +1.45 V/V for M6, -2.40 for M7,
-1.25 for M10 and -1.55 for M11. The kit scales the NMOS threshold mismatch up
steeply at short length and narrow width, to about 20 mV (sigma) for the
1 / 0.15 um M11 against 4.5 mV for the 1 / 1 um M6, so the first inverter set
most of the spread.

The first inverter is now a stack of four devices in series on each side,
PMOS at 2 / 0.15 um and NMOS at 2 / 0.18 um. A stack of short devices keeps
the short-channel thresholds on which the trip's balance over the corners
rests, and it averages four mismatch draws. It also passes far less current
than the single pair. M6 now sinks half of R1's current (W 2 um) and M7 is
2.8 um wide. The trip is still set by R1's current through M6 against M7's
Vgs, read by the inverter.

The attempts were these. The DC study figures are trips from the sweep at
each corner and, at ss_cold, the spread over 20 to 40 seeds of the study's own
mismatch draws.

* One inverter at L = 1 um (DC study): the trip fell to 1.09 to 1.25 V,
  because the kit's long-channel NMOS has a much lower threshold. Making M7
  weaker (1 / 2 um) to restore it spread the trip over 1.41 to 1.57 V.
* Stacks of four 1 / 0.15 um devices with M6 and M7 unchanged (DC study): a
  spread of 17 mV (sigma) against 45 mV for the single pair, 15 mV of it from
  the NMOS stack. Wider stacks (2 / 0.15 um) gave 11 to 17 mV, but M7
  then had to be 1.4 um wide to keep the trip near 1.6 V, and ss_hot
  tripped 32 mV above ss_cold. M6 at twice the current with M7 at 3 um
  brought ss_hot back within 4 mV of ss_cold.
* First build on the por bench: both stacks at 2 / 0.15 um, M6 at W 2 um and
  M7 at W 3 um. The rise was 1.584 V at ff_cold to 1.627 V at ss_cold, and
  1.607 to 1.637 V over the ten samples at ss_cold. At ff_cold hf_on then rose
  at 1.655 V with 94.5 % of the final bias current, below por_bias_share's
  95 %. At tt detector_rise_v read 0.383 V, which is explained below.
* M7 at 2.8 um (por bench): the rise moved to 1.594 V at ff_cold (95.5 %
  bias share) and 1.634 V at ss_cold.
* Kept: the NMOS stack at L = 0.18 um as well. This moved the rise to
  1.618 V at ff_cold and 1.630 V at ss_cold. The figures follow.

The reading of 0.383 V at tt is not a trip. Below about 0.55 V the stacks
cannot pull det_b up as fast as the ramp, ok sits near half the supply, and
in a transient of the bias cell alone at tt (study copy) it stood above half
the supply from 0.39 to 0.51 V. The single pair came within 23 mV of the same
crossing. The gate's logic cannot act at that supply, and hf_on stayed low
(wake_slow 9.93 us at tt), so the measure in the por bench now starts at 6 us (1.03 V).
Note that a trip read below 1.03 V will no longer be found.

.. list-table:: por bench, kept design, nominal corners
   :header-rows: 1

   * - corner
     - detector rise / fall (V)
     - bias share (%)
     - toggles
     - wake_ns
     - release after the brown-out (ns)
   * - tt
     - 1.618 / 1.441
     - 100.0
     - 0
     - 521
     - 455
   * - ss_cold
     - 1.630 / 1.452
     - 100.0
     - 0
     - 732
     - 698
   * - ss_hot
     - 1.628 / 1.418
     - 100.0
     - 0
     - 685
     - 613
   * - ff_hot
     - 1.612 / 1.385
     - 97.1
     - 0
     - 367
     - 293
   * - ff_cold
     - 1.618 / 1.436
     - 97.8
     - 0
     - 380
     - 327

.. list-table:: por bench, kept design, ten mismatch samples at ss_cold
   :header-rows: 1

   * - sample
     - detector rise / fall (V)
     - wake_ns
     - release after the brown-out (ns)
   * - 1
     - 1.636 / 1.430
     - 735
     - 678
   * - 2
     - 1.626 / 1.469
     - 710
     - 616
   * - 3
     - 1.637 / 1.463
     - 760
     - 723
   * - 4
     - 1.634 / 1.450
     - 757
     - 731
   * - 5
     - 1.633 / 1.442
     - 737
     - 685
   * - 6
     - 1.612 / 1.383
     - 758
     - 687
   * - 7
     - 1.640 / 1.477
     - 696
     - 708
   * - 8
     - 1.611 / 1.405
     - 735
     - 677
   * - 9
     - 1.620 / 1.389
     - 671
     - 711
   * - 10
     - 1.614 / 1.416
     - 738
     - 638

por_trip_mismatch is met with 1.640 V at sample 7 (por bench, ss_cold, ten
samples), 30 mV under its limit, and the samples spread by 11 mV (sigma).
Every sample gave no toggles and 100 % bias share. The rise now lies within
1.61 to 1.63 V at the nominal corners, ss_cold still highest, and the fall
within 1.38 to 1.45 V, so a brown-out to 1.2 V still returns base mode. hf_on
stayed below 0.2 uV during the brown-out at every corner except ff_hot
(31 uV).

The stress bench with hf = 1 (extracted core) met every row at the five
corners with these figures.

.. list-table:: stress bench, hf = 1, kept detector
   :header-rows: 1

   * - corner
     - largest forward bias (V)
     - largest terminal voltage (V)
     - gate after the ramp (V)
     - Cb, cycle 10 against 40 (%)
     - hf_lead_ns
   * - tt
     - 0.176
     - 1.884
     - 0.080
     - 0.075
     - 884
   * - ss_cold
     - 0.266
     - 1.828
     - 0.080
     - 0.049
     - 672
   * - ss_hot
     - 0.166
     - 1.797
     - 0.082
     - 0.164
     - 720
   * - ff_hot
     - 0.128
     - 1.956
     - 0.097
     - 0.177
     - 1038
   * - ff_cold
     - 0.213
     - 1.967
     - 0.083
     - 0.054
     - 1025

The mode_change bench gave 0.0101 mV at tt. A short copy of its high-frequency run (10 ns, saving hf_on, hf_en and
timer) read hf_on and hf_en at 1.800 V and timer at 0.1 uV at t = 0, so the
operating-point start still begins in high-frequency mode.

The gate now costs about 16 uA at tt. The bias bench gives 253.8 uW for the
cell against 270 uW before and 225 uW for R1 and M2 alone. M6 and M7 take
about 12.5 uA, and the stacks about 3 uA where the single pair took about
18 uA (DC study at 1.8 V).

Solver and step study
---------------------

Every bench that CI runs was run with ``.option klu`` and with twice its
maximum transient step, each change against the deck as committed at 23b5f72
(the reference), and with both changes where each passed on its own. The
reference steps were 0.2 ns in the whole-circuit decks, the stability and
noise decks and the core deck, 0.1 ns in the settle deck, and the print step
of the followers' start-up (0.1 ns) and of the por deck (1 ns), which ngspice
takes as the maximum step when a tran line gives none. Each bench was judged
on its rows with the least margin, at the corner where that margin is least.

A deck takes a setting only where the setting moves every judged figure by
less than a tenth of that row's margin, in the figure's own unit. A row
without margin must not move towards failing. These are sfdr_hf_nyquist
(70.89 dBc at ss_cold against 72 dBc, listed in ``signoff/pending``),
gate_floor, which is 0 V at t = 0 before the supply ramps, and por_toggles. A
deck that serves several benches (``benches/sfdr.sp`` serves sfdr, sfdr_hf and
the model bench's transistor record) takes a setting only if it passes for
each of them. KLU never runs in the noise deck, because it breaks ``.noise``,
so that deck was studied for its step alone.

You run the study with ``make tolerance``. After the sfdr bench's reltol
check below, it writes four copies of each studied deck into
``build/tolerance/`` (reference, klu, step and both) and fails when a
committed deck's tran line carries neither of the two studied steps.
``scripts/tolerance.py`` then runs each point of the table as ``signoff sim
benches/tolerance.toml BENCH_study -D variant=VARIANT --corner CORNER
--samples 0`` with the row's ``--at`` settings (``benches/tolerance_core.toml``
for the core), two runs at once, into
``build/tolerance/runs/POINT_VARIANT``. It runs both changes together on every
deck where each passed alone, writes ``build/tolerance/table.csv`` and prints
the setting that each deck may take. ``--only`` picks points, and ``--reuse``
keeps the runs that signoff finished.

Every figure below comes from those runs (extracted core in both halves, two
runs at once on two cores). The reference runs reproduced every committed
figure of the clean-clone CI run of 23b5f72 at the same corners to the digits
printed, and so did the committed benches run through ``signoff sim
signoff/vanth.toml`` at those corners. The por_trip_mismatch row judges ten
mismatch samples, which these runs leave out, so the nominal trip at ss_cold
(1.630 V) was bounded by the margin of the row's worst sample in CI (sample 7,
1.640 V, margin 30.2 mV). Each cell gives the figure and, in parentheses, its
change from the reference.

.. list-table:: Least-margin figures, reference deck against each change
   :header-rows: 1

   * - bench
     - row
     - corner
     - limit
     - reference
     - margin
     - bound
     - KLU
     - twice the step
     - both
   * - sfdr_hf
     - sfdr_hf
     - ss_hot, hf = 1, 39.6875 MHz
     - at least 64 dBc
     - 65.8551
     - 1.8551
     - 0.18551
     - 65.7817 (-0.073)
     - 65.7707 (-0.084)
     - 65.7841 (-0.071)
   * - sfdr_hf
     - sfdr_hf_nyquist
     - ss_cold, hf = 1, 9.6875 MHz
     - at least 72 dBc
     - 70.8906
     - none
     - no move down
     - 70.9658 (+0.075)
     - 70.9872 (+0.097)
     - 70.9799 (+0.089)
   * - sfdr
     - sfdr
     - ff_hot
     - at least 64 dBc
     - 69.1106
     - 5.1106
     - 0.51106
     - 69.1273 (+0.017)
     - 69.1612 (+0.051)
     - 69.165 (+0.054)
   * - thd
     - thd
     - tt
     - at most -68 dB
     - -82.4702
     - 14.4702
     - 1.44702
     - -82.4485 (+0.022)
     - -82.3821 (+0.088)
     - -82.3503 (+0.12)
   * - mode_change
     - mode_change
     - ss_cold
     - at most 0.25 mV
     - 0.0137493
     - 0.236251
     - 0.0236251
     - 0.0112858 (-0.0025)
     - 0.0114998 (-0.0022)
     - 0.0152669 (+0.0015)
   * - stress
     - device_voltage
     - ff_cold
     - at most 1.98 V
     - 1.9667
     - 0.0133
     - 0.00133
     - run failed
     - 1.96696 (+0.00026)
     - not run
   * - stress
     - gate_floor
     - ff_cold
     - at least 0 V
     - 0
     - 0
     - no move down
     - run failed
     - 0 (0)
     - not run
   * - stress
     - gate_floor_running
     - ff_cold
     - at least 0 V
     - 0.059796
     - 0.059796
     - 0.0059796
     - run failed
     - 0.059792 (-4e-06)
     - not run
   * - stress
     - device_voltage_hf
     - ff_cold, hf = 1
     - at most 1.98 V
     - 1.96724
     - 0.01276
     - 0.001276
     - run failed
     - 1.96703 (-0.00021)
     - not run
   * - stress
     - junction_forward_hf
     - ss_cold, hf = 1
     - at most 0.3 V
     - 0.266269
     - 0.033731
     - 0.0033731
     - run failed
     - 0.267225 (+0.00096)
     - not run
   * - function
     - output_valid
     - ff_hot
     - at most 0.12 mV
     - 0.00217949
     - 0.117821
     - 0.0117821
     - 0.00218263 (+3.1e-06)
     - 0.00217905 (-4.4e-07)
     - 0.00217755 (-1.9e-06)
   * - function
     - function
     - ss_cold
     - 0.8 to 1.0 V/V
     - 0.946558
     - 0.053442
     - 0.0053442
     - 0.946559 (+1e-06)
     - 0.946559 (+1e-06)
     - 0.946559 (+1e-06)
   * - settle
     - settling
     - ff_hot
     - at most 0.25 mV
     - 0.168102
     - 0.081898
     - 0.0081898
     - 0.168102 (0)
     - 0.16807 (-3.2e-05)
     - 0.16807 (-3.2e-05)
   * - settle
     - settle_hf
     - ff_hot, hf = 1
     - at most 0.25 mV
     - 0.181289
     - 0.068711
     - 0.0068711
     - 0.181375 (+8.6e-05)
     - 0.181312 (+2.3e-05)
     - 0.181317 (+2.8e-05)
   * - mode_stress
     - mode_change_voltage
     - ff_cold
     - at most 1.98 V
     - 1.96631
     - 0.01369
     - 0.001369
     - 1.96631 (0)
     - 1.96633 (+2e-05)
     - 1.96633 (+2e-05)
   * - noise
     - noise
     - ss_hot
     - at most 110 uV rms
     - 74.3704
     - 35.6296
     - 3.56296
     - not run
     - 74.3704 (0)
     - not run
   * - stability
     - well_buffer_stability
     - ff_hot
     - at least 60 deg
     - 89.1322
     - 29.1322
     - 2.91322
     - 89.1322 (0)
     - 89.1322 (0)
     - 89.1322 (0)
   * - followers
     - src_top_hf
     - ss_cold
     - at most 1.51 V
     - 1.4182
     - 0.0918
     - 0.00918
     - 1.4182 (0)
     - 1.4182 (0)
     - 1.4182 (0)
   * - followers
     - drain_loop_stability
     - ss_hot
     - at least 60 deg
     - 70.2751
     - 10.2751
     - 1.02751
     - 70.2751 (0)
     - 70.2751 (0)
     - 70.2751 (0)
   * - por
     - por_bias_share
     - ff_hot
     - at least 95 %
     - 97.1487
     - 2.14874
     - 0.214874
     - 97.1487 (0)
     - 97.1253 (-0.023)
     - 97.1253 (-0.023)
   * - por
     - por_trip_mismatch
     - ss_cold, nominal trip
     - at most 1.67 V
     - 1.63025
     - 0.030235
     - 0.0030235
     - 1.63025 (0)
     - 1.6302 (-4.8e-05)
     - 1.6302 (-4.8e-05)
   * - por
     - por_toggles
     - ss_cold
     - at most 0
     - 0
     - 0
     - no move up
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - core
     - core_sfdr
     - ss_cold
     - at least 64 dBc
     - 75.8053
     - 11.8053
     - 1.18053
     - 75.8053 (0)
     - 75.8066 (+0.0013)
     - 75.8066 (+0.0013)


The other rows printed by the same runs stayed inside their own bounds too:
the gate floor after the ramp, the forward bias and the Cb start-up of the
stress bench in both modes, hf_before_steps, phase_chain, the mode_stress
forward bias and gate floor, source_margin_hf, drain_startup, mode_switch_drop
and drain_loop_stability at ss_cold. gate_floor stayed at 0 V and por_toggles
at 0 in every run.

KLU stopped every stress run within 16 ps of the start of the supply ramp,
with "Timestep too small" at xdut.xp.src (ff_cold in both modes and ss_cold
with hf = 1), where the default solver runs the same deck. The stress deck
therefore keeps the default solver, with a comment saying why. KLU passed the
bound on the followers bench but made it slower. Timed with one run at a
time, the followers bench at ss_hot took 5.9 s with the reference deck and
9.3 s with KLU, and 4.2 s with twice the step against 6.6 s with both, so
that deck takes the step alone. The stability bench at ff_hot, timed the
same way, took 11.0 s, 10.0 s with KLU, 8.6 s with twice the step and 8.1 s
with both. Each of these times is the mean of two runs in
``build/tolerance/timing/``.

.. list-table:: Settings taken by the committed decks
   :header-rows: 1

   * - deck
     - solver
     - maximum step
   * - ``sfdr.sp`` (sfdr, sfdr_hf, model)
     - KLU
     - 0.4 ns
   * - ``thd.sp``
     - KLU
     - 0.4 ns
   * - ``function.sp``
     - KLU
     - 0.4 ns
   * - ``settle.sp``
     - KLU
     - 0.2 ns
   * - ``stress.sp``
     - default
     - 0.4 ns
   * - ``mode_change.sp``
     - KLU
     - 0.4 ns
   * - ``mode_stress.sp``
     - KLU
     - 0.4 ns
   * - ``noise.sp``
     - default
     - 0.4 ns
   * - ``stability.sp``
     - KLU
     - 0.4 ns
   * - ``followers.sp``
     - default
     - 0.2 ns (``tran 0.2n 600n``)
   * - ``por.sp``
     - KLU
     - 2 ns (``tran 2n 17u``)
   * - ``core.sp``
     - KLU
     - 0.4 ns

``benches/overdrive.sp`` runs outside CI and was not studied, so it keeps
0.2 ns and the default solver.

The wall times below are ngspice's own, the mtime of run.log less that of
run.sp in each run folder ``build/tolerance/runs/POINT_VARIANT``. Two runs
shared the two cores, so a time can vary by about 10 % from run to run. Over
the twenty points the reference decks took 816 s and the settings taken 585 s,
28 % less. A failed KLU run stopped after about 1.5 s.

.. list-table:: ngspice wall time of each run (s)
   :header-rows: 1

   * - run
     - reference
     - KLU
     - twice the step
     - both
   * - sfdr_hf_ss_hot
     - 76.1
     - 63.2
     - 67.6
     - 53.3
   * - sfdr_hf_ss_cold
     - 85.7
     - 74.7
     - 75.5
     - 60.4
   * - sfdr_ff_hot
     - 68.5
     - 64.6
     - 62.2
     - 47.9
   * - thd_tt
     - 77.1
     - 67.8
     - 67.5
     - 54.9
   * - mode_change_ss_cold
     - 84.7
     - 70.3
     - 66.3
     - 60.2
   * - stress_ff_cold
     - 60.7
     - 1.5 (failed)
     - 48.1
     - not run
   * - stress_hf_ff_cold
     - 61.5
     - 1.7 (failed)
     - 43.6
     - not run
   * - stress_hf_ss_cold
     - 58.9
     - 1.3 (failed)
     - 52.0
     - not run
   * - function_ff_hot
     - 24.9
     - 20.9
     - 20.1
     - 18.0
   * - function_ss_cold
     - 30.0
     - 23.4
     - 25.6
     - 24.1
   * - settle_hf_ff_hot
     - 24.3
     - 19.4
     - 19.7
     - 17.2
   * - settle_ff_hot
     - 26.8
     - 18.1
     - 19.3
     - 21.8
   * - core_ss_cold
     - 27.4
     - 20.3
     - 17.1
     - 16.6
   * - mode_stress_ff_cold
     - 27.2
     - 17.7
     - 18.2
     - 15.1
   * - por_ss_cold
     - 26.9
     - 17.2
     - 10.4
     - 9.5
   * - por_ff_hot
     - 19.1
     - 17.6
     - 10.0
     - 9.6
   * - stability_ff_hot
     - 11.1
     - 15.3
     - 11.8
     - 12.4
   * - followers_ss_cold
     - 8.4
     - 8.6
     - 6.5
     - 7.0
   * - followers_ss_hot
     - 6.1
     - 10.4
     - 4.7
     - 6.9
   * - noise_ss_hot
     - 10.8
     - not run
     - 9.3
     - not run

The committed decks with these settings were then run at every corner that CI
runs, one corner at a time (``signoff sim signoff/vanth.toml`` on every
studied bench with ``--samples 0``, sfdr_hf at its four tones, the core bench
through ``signoff/vanth_core.toml``, thd at tt and noise at ss_hot, into
``build/tolerance/corners/``). Every run converged, and every met row at every
corner moved by less than a tenth of its own margin at that corner. The largest shares were
mode_change_voltage at ss_cold (1.8255 to 1.8352 V, 0.63 of the bound),
sfdr_hf_nyquist at ff_hot (90.68 to 91.73 dBc, 0.56) and device_voltage_hf at
ss_cold (1.8284 to 1.8348 V, 0.43). The stretch row moved up at ss_hot by
0.10 dB, more than a tenth of its 0.71 dB margin, but it gates nothing.
sfdr_hf_nyquist at ss_cold went from 70.89 to 70.98 dBc and is still unmet.

The table lists every row whose figure changed at the precision that the
README prints it (sfdr_hf at 39.6875 MHz, sfdr_hf_band at its two tones and
sfdr_hf_nyquist at 9.6875 MHz).

.. list-table:: Printed figures that moved, committed decks at every corner
   :header-rows: 1

   * - row
     - unit
     - corner: 23b5f72 to these settings
   * - sfdr
     - dBc
     - tt 77.4 to 77.2, ss_cold 79.5 to 79.2, ss_hot 72.7 to 72.8, ff_hot 69.1 to 69.2, ff_cold 80.8 to 80.9
   * - thd
     - dB
     - tt -82.5 to -82.4
   * - settling
     - mV
     - ff_cold 0.073 to 0.072
   * - device_voltage
     - V
     - ss_cold 1.834 to 1.832
   * - junction_forward
     - V
     - ss_cold 0.252 to 0.251, ff_hot 0.105 to 0.101
   * - gate_floor_running
     - V
     - ff_hot 0.073 to 0.074
   * - bootstrap_startup
     - %
     - tt 0.053 to 0.052, ff_hot 0.142 to 0.143
   * - output_valid
     - mV
     - ss_cold 0.0007 to 0.0006, ff_cold 0.0006 to 0.0004
   * - phase_chain
     - ns
     - tt 2.36 to 2.37, ss_cold 2.81 to 2.80, ss_hot 3.04 to 3.02, ff_hot 2.01 to 2.02, ff_cold 1.88 to 1.87
   * - sfdr_hf
     - dBc
     - ss_cold 66.2 to 66.3, ss_hot 65.9 to 65.8, ff_hot 68.6 to 68.8, ff_cold 73.1 to 72.8
   * - sfdr_hf_band
     - dBc
     - tt (19.6875 MHz) 78.4 to 78.5, tt (29.6875 MHz) 70.3 to 70.0, ss_hot (19.6875 MHz) 70.4 to 70.3, ss_hot (29.6875 MHz) 71.6 to 71.7
   * - sfdr_hf_nyquist
     - dBc
     - tt 77.0 to 76.8, ss_cold 70.9 to 71.0, ss_hot 75.9 to 76.0, ff_hot 90.7 to 91.7
   * - settle_hf
     - mV
     - ss_cold 0.064 to 0.065
   * - device_voltage_hf
     - V
     - ss_cold 1.828 to 1.835
   * - junction_forward_hf
     - V
     - ss_cold 0.266 to 0.267, ss_hot 0.166 to 0.169, ff_hot 0.128 to 0.130
   * - mode_change
     - mV
     - tt 0.010 to 0.009, ss_cold 0.014 to 0.015
   * - mode_change_voltage
     - V
     - ss_cold 1.826 to 1.835
   * - mode_change_forward
     - V
     - tt 0.210 to 0.211, ss_cold 0.222 to 0.221, ss_hot 0.189 to 0.188, ff_cold 0.219 to 0.220
   * - mode_change_gate_floor
     - V
     - tt 0.070 to 0.069, ss_cold 0.068 to 0.069, ff_hot 0.081 to 0.082

The other rows kept their printed figures, and noise stayed at 74.3704 uV
rms at ss_hot. Rows under mismatch (sfdr_mismatch, sfdr_hf_mismatch and
por_trip_mismatch) and the model bench were not rerun, so they need a CI run
before they are quoted. The model bench takes its transistor record from
``benches/sfdr.sp`` and its noise from ``benches/noise.sp``. Its model side
runs with the noise off, so model_agreement should follow the sfdr bench at
tt (77.36 to 77.21 dBc, which would take 0.74 dB to about 0.58 dB) and
model_agreement_hf the sfdr_hf bench at tt (72.68 to 72.65 dBc).

The sfdr bench's reltol check of ``make tolerance`` now halves the committed
step, so its copy runs KLU at reltol 5e-5 and 0.2 ns. At tt it gave 77.261 dBc
against 77.206 dBc from the committed deck, a change of 0.055 dB
(``signoff sim benches/crossings.toml sfdr_tight`` and the tt run above).

Model over the band and over amplitude
--------------------------------------

The model of 23b5f72 fitted each set's core from both halves at two full-scale
tones (4.6875 and 7.8125 MHz in base mode, 34.6875 and 37.8125 MHz in
high-frequency mode) with the terms P3, Q3 and R3 alone. Its high-frequency
set read 5.9 dB optimistic at 9.6875 MHz and 3.8 dB optimistic at
29.6875 MHz, and 8.5 dB optimistic at -6 dBFS at 39.6875 MHz, because those
terms give a third harmonic that is monotonic in frequency and scales as the
square of the amplitude, while the transistors' does neither.

**Study.** ``benches/model/half_tone.sp`` ran through the model bench's
Runner (study copies under ``build/``, the corner's header and cells of the
CI model run at tt, extracted core) at 3.75 to 39.6875 MHz in both modes at 0
and -6 dBFS, and at -12 dBFS at 8.75 and 38.75 MHz, 40 decks of 68 cycles.
Every transistor figure in this entry comes from the sfdr deck at tt as
merged from main with KLU and a 0.4 ns step (``make amplitude``, ``make
sweep``, and ``signoff sim benches/sweep.toml sfdr_tone --at
tone=19.6875e6,29.6875e6``). The study found these facts.

* At full scale the halves' deck reads 0.93, 1.00, 0.43 and 0.02 dB more
  third harmonic than the sfdr deck at 9.6875, 19.6875, 29.6875 and
  39.6875 MHz in high-frequency mode, and 0.09 dB more at 9.6875 MHz in base
  mode, so the halves' deck stands in for the whole circuit over the band.
* Two amplitudes split each tone's third harmonic into a part that scales as
  the square of the amplitude and a part that scales as the amplitude. The
  second part is alike in both modes. It grows about as the square of
  frequency above 15 MHz, its phase stays within -126 to -137 degrees in
  high-frequency mode from 9.6875 to 39.6875 MHz, and near 40 MHz it nearly
  opposes the first part, so that the two cancel in part at full scale. At
  38.75 MHz the -12 dBFS record fits the two parts too, with a part
  independent of amplitude 23 dB below them.
* In high-frequency mode the imaginary part of the square-law part, divided
  by the angular frequency, moves from 1.2e-10 to 2.5e-10 s/V^2 and back over
  the band, highest near 10 and 30 MHz and lowest near 20 MHz. It
  follows the change of the tracked slope from one sample to the next, which
  is largest near odd multiples of half the clock rate. A term on the slope
  at an earlier instant fitted best with that instant exactly one clock
  period back (50 ns, scanned from 20 to 100 ns), and a term on the held
  value's change since the last sample, or a term on the third derivative,
  fitted worse.
* In the study's 64-sample records at tones coherent in 16 samples, the four
  16-sample blocks agreed within 0.15 dB at full scale and within 0.35 dB and
  4 degrees at -6 dBFS. A 20-cycle deck gave exactly the first block
  (high-frequency mode at 38.75 MHz, -6 dBFS, and base mode at 8.75 MHz,
  full scale), in 24 to 27 s against about 80 s for 68 cycles.

**Attempts.** Each row gives the model's SFDR against the transistors' (the
sfdr deck with hf low or high, extracted core, tt), as the model minus the
transistors, so a positive figure is optimistic. Row A is the CI run of
23b5f72 (its compiled records rerun at these tones). Rows B, C and E are
refits of the study's records by the bench's fit with terms left out, with
the follower and step fits of that CI run. Row D is the kept fit, and its
figures are those of the model and model_hf benches at tt.

.. list-table:: model minus transistors (dB), base set
   :header-rows: 1

   * - attempt
     - 9.6875 MHz
     - 19.6875 MHz
     - 29.6875 MHz
     - 39.6875 MHz
     - 9.6875 MHz, -6 dBFS
   * - A: P3, Q3, R3 from 4.6875 and 7.8125 MHz
     - -0.58
     - -0.13
     - -1.57
     - -3.12
     - +0.28
   * - B: P3, Q3, R3 from 8.75 and 28.75 MHz
     - -0.20
     - +0.82
     - -0.33
     - -1.74
     - +0.66
   * - C: as B, with Q2 and R2 from both at 0 and -6 dBFS
     - -0.13
     - +0.92
     - -0.37
     - -2.05
     - -0.51
   * - D: as C, with M3 (kept)
     - -0.06
     - +2.17
     - +0.12
     - -1.10
     - -0.41

.. list-table:: model minus transistors (dB), high-frequency set
   :header-rows: 1

   * - attempt
     - 9.6875 MHz
     - 19.6875 MHz
     - 29.6875 MHz
     - 39.6875 MHz
     - 39.6875 MHz, -6 dBFS
   * - A: P3, Q3, R3 from 34.6875 and 37.8125 MHz
     - +5.90
     - -1.37
     - +3.80
     - -1.01
     - +8.52
   * - B: P3, Q3, R3 from 13.75, 23.75 and 38.75 MHz
     - +5.54
     - -1.86
     - +3.17
     - -1.78
     - +7.75
   * - C: as B, with Q2 and R2 from all three at 0 and -6 dBFS
     - +4.71
     - -2.39
     - +2.93
     - -2.03
     - +1.79
   * - E: as B, with M3, full scale only
     - +1.20
     - +0.56
     - -0.93
     - -0.85
     - +8.68
   * - D: as C, with M3 (kept)
     - +0.41
     - +0.50
     - -1.33
     - -0.98
     - +0.72

More fit tones alone (B) do not help, because the terms cannot turn over in
frequency. M3 alone (E) brings the band within 1.2 dB but leaves the fall with
amplitude a cubic's, and Q2 and R2 alone (C) mend the amplitude at
39.6875 MHz but not the band. Both together (D) hold every point within
2.2 dB. The study's first fits weighed each tone's two parts by their own
size, which let parts at noise level below 10 MHz steer them and left errors
near 100 %. The bench's fit weighs each record by its whole third harmonic, so
it minimizes the error in decibels, and scales its columns to one, because
their units span twenty decades.

**Kept.** The base set is fitted at 8.75 and 28.75 MHz and the
high-frequency set at 13.75, 23.75 and 38.75 MHz, each at 0 and -6 dBFS in
20-cycle records (16 samples after the first four), so no fit tone is a
compared tone. The model bench now simulates 172 cycles and model_hf 212,
against about 460 for both sets before. At tt under ``taskset -c 2,3`` they
took 225 s and 207 s before the merge, and up to 399 s and 301 s after it
while a CI run shared the machine's cores. The rows gave model_agreement
0.06 dB, model_agreement_hf 0.98 dB, model_sfdr 77.15 dBc, model_sweep
77.13 dBc and model_sweep_hf 68.70 dBc (at 30.02 MHz).

``make amplitude`` gave these figures at tt (model from the model and
model_hf benches, transistors from the sfdr deck).

.. list-table:: SFDR (dBc) against amplitude, model / transistors
   :header-rows: 1

   * - mode and tone
     - 0 dBFS
     - -3 dBFS
     - -6 dBFS
     - -12 dBFS
   * - base, 9.6875 MHz
     - 77.15 / 77.21
     - 82.67 / 82.71
     - 87.93 / 88.34
     - 97.34 / 99.43
   * - base, 39.6875 MHz
     - 62.88 / 63.98
     - 66.97 / 67.21
     - 70.83 / 70.67
     - 77.99 / 76.99
   * - high-frequency, 9.6875 MHz
     - 77.25 / 76.84
     - 84.85 / 82.74
     - 93.44 / 90.05
     - 105.15 / 109.11
   * - high-frequency, 39.6875 MHz
     - 71.68 / 72.65
     - 74.04 / 74.50
     - 75.83 / 75.12
     - 80.13 / 78.38

Two points miss the 3 dB, both in the high-frequency set at 9.6875 MHz,
where that set does not apply and the third harmonic lies 90 to 109 dB below
the carrier. The model reads 3.39 dB optimistic at -6 dBFS and 3.96 dB
pessimistic at -12 dBFS there. The transistors' figure at such levels moves
with the solver, because before main's KLU and step change the same points
gave 90.82 and 108.09 dBc, misses of 2.62 and 2.95 dB. Every other point lies
within 2.2 dB. M3 is fitted at 20 MS/s and holds for that clock alone, and the
fit still runs at tt only.

With the planted width slip (``signoff run signoff/vanth.toml --only
faults``, tt, before the merge) the model bench gave model.sfdr_dbc =
37.61 dBc and the transistors 38.95 dBc, so model_sfdr still catches it by
26 dB. The merge changed only the transistor side of that run.
