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
the early sizing run, whose hld_b rose in 0.3 ns. The same mechanism still
sets the device_voltage row at ff_hot (see below).

Floating bootstrap capacitor during non-overlap
-----------------------------------------------

Between trk falling and hld rising both plates of Cb float. Without the
bottom-plate parasitic in the estimates, the charge of S3 and S7 pulled the
pair down by 0.25 V, and boot_lo reached -0.17 V (early sizing run, tt). The
met3 plate of a 10 pF MIM has about 0.1 pF to the substrate, which is now an
estimated load on boot_hi. boot_lo then stayed above -0.05 V at every corner.

Gate floor with the common mode at 0.35 V
-----------------------------------------

With the input common mode at 0.33 V the gate node dipped to 5 mV at tt when
S3 opened at the sampling instant (early sizing run). S3's channel charge
pulls the gate down for the few hundred picoseconds before S4 lifts it. The
common mode is now 0.37 V, which keeps the top of src at 1.42 V at ss_cold.

Bootstrap reference too slow to refill Cb
-----------------------------------------

The settle bench gave 0.314 mV at ff_hot against the 0.25 mV row with 100 uA
in each reference diode (W = 20 um). The same deck with the reference nodes
held by an ideal source gave 0.120 mV, and a 30 ns track window made the error
larger (0.439 mV), so the reference's recovery was the memory, not the
tracking. In hold the diode refills Cb and CREF (15 pF) through its own 1/gm,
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

Device voltage at ff_hot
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

The row is still missed at ff_hot and stays in the pending list. A third
attempt has to cut the charge that reaches the floating gate, for example with
a half-size dummy device on the gate node driven by the opposite phase.

Coupling in the well_b delay chain
----------------------------------

Driving the well_b gate from trk_b made trk_b and delay6 fall together at
ff_hot, and the stack node went to -0.21 V (2.10 V across the device). The
delay chain now starts from trk_b, so delay6 always falls after trk_b. The
chain's minimum inverters then coupled each fast input edge into the next
node, 0.19 V past the rails (2.08 V at ff_hot), so every delay node now
carries an NMOS and a PMOS gate load (W = 1 um, L = 0.5 um). well_b falls 0.51
to 0.89 ns after hld_b (clkgen bench, ff_hot to ss_cold).

Output valid time
-----------------

The function bench times the phase chain from clk falling until both wells
are within 5 mV of their value at the end of hold. With the well_b delay above
it is longest at ss_hot (4.20 ns), not at ss_cold (3.97 ns), so t_valid is
4.5 ns. The held value at t_valid is within 0.025 mV of the sample at every
corner (project rows output_valid and phase_chain).

Results of the block sweeps
---------------------------

``make followers`` gave a static third-order term of -80.8 dBc at tt,
-75.9 dBc at ss_cold, -77.0 dBc at ss_hot and -68.4 dBc at ff_hot, with the
top of src at 1.39 V at ss_cold. The plan's budget is -80 dBc. In a copy of the
ff_hot deck, an ideal current source gave -69.3 dBc, a current source at
L = 1 um gave -68.7 dBc, and the follower at L = 0.8 um (W = 448 um) gave
-73.5 dBc, so the follower's own output conductance dominates at 125 C. It
sets the sfdr bench's third harmonic at ff_hot (69.2 dBc) and is listed in the
pending list until it is closed.

``make switches`` gave these on-resistances (ohm) at the bottom and the top of
the swing.

.. list-table::
   :header-rows: 1

   * - switch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sampling switch
     - 322 / 316
     - 309 / 304
     - 440 / 431
     - 340 / 337
   * - S3
     - 95 / 165
     - 92 / 215
     - 134 / 271
     - 126 / 187
   * - S7
     - 179 / 739
     - 1070 / 627
     - 265 / 1025
     - 130 / 281
   * - S1 with the OTA
     - 1854 / 2171
     - 3074 / 2062
     - 3040 / 3002
     - 2580 / 1785
   * - S4, S5, S6, S2 (hold)
     - 379, 782, 379, 1993
     - 427, 1149, 427, 2305
     - 440, 1016, 439, 2307
     - 342, 610, 336, 1656

Every switch conducts at both ends of the swing at every corner. Vboot at the
hold copy was 0.65 V at tt, 0.81 V at ss_cold, 0.57 V at ss_hot and 0.47 V at
ff_hot.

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
