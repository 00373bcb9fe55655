VANTH differential track-and-hold
=================================

Design
------

VANTH is the differential track-and-hold in front of a 12-bit ADC at
20 MS/s, in SKY130 at 1.8 V. It takes 1 Vpp differential through the
off-chip 1 kOhm per side and holds each sample on 2 pF per side for the ADC.

Each half buffers its pin with a PMOS source follower (pfet_01v8_lvt,
W = 280 um, L = 0.5 um) whose n-well is tied to its own source and whose drain
is at vss. A pfet_01v8 current source (W = 400 um, L = 0.5 um) mirrored from
the bias cell feeds it 0.90 mA at tt (bias bench, schematic). The follower's
output (src) drives the sampling switch, a pfet_01v8_lvt of W = 80 um and
L = 0.35 um in its own n-well, and the switch's drain is the held output on a
2 pF MIM capacitor to vss.

A switched-capacitor bootstrap drives the switch's gate. In hold, S6 ties the
top plate of Cb (10 pF MIM) to vdd, S5 ties its bottom plate to the reference
node, and S4 holds the gate at vdd, so the switch is off. The reference node
sits one VSG below vdd on a diode-connected pfet_01v8_lvt (W = 60 um,
L = 0.5 um) that carries 200 uA, about the follower's current density, so Cb
charges to a Vboot that tracks the follower's VSG. In track, S7 ties the top
plate to src and S3 ties the bottom plate to the gate, so the gate sits Vboot
below src and the switch's gate drive does not move with the signal.

A five-transistor OTA in unity gain follows src, and S1 connects its output to
the switch's n-well in track, so the well moves with the source. In hold the
well returns to vdd through S2, which turns on only after the gate has reached
vdd, because the well's step couples into the held node through the drain
junction.

One clock generator serves both halves. It buffers clk and makes
non-overlapping phases: trk and trk_b (S3, S7, S1), hld and hld_b (S4, S5, S6)
and well_b (S2). One bias cell, a res_high_po reference of 25 uA with no
self-biased loop, gives vbp for the follower current sources, vbn for the OTA
tails and a 200 uA sink for each half's reference diode.

The pin hf selects one of two modes. In base mode (hf low) the follower's
drain sits at vss through an NMOS that is on, which is the design of the
specification, and every locked row judges it. In high-frequency mode
(hf high), for 20 to 40 MHz inputs sampled at 20 MS/s in the third and fourth
Nyquist zones, a drain buffer holds each follower's drain a constant voltage
below src, so the follower's VSD barely moves with the signal. The buffer
is a loop. An LVT NMOS level follower from src, with its body on its own
source, sets the drain, and an NMOS sink under the drain closes the loop. S7
gains 20 um of PMOS fingers on their own phase, trk_hf_b, which the clock
generator drives only in high-frequency mode, so the switch's gate follows src
faster. The follower's current and the reference current are the same in
both modes, so Vboot does not step when hf changes.

The switch, bootstrap, well buffer and hold capacitor of one half are drawn as
one cell, vanth_core (112.7 um by 127.7 um). Its source and drain stripes
couple src to the held output by 9.9 fF, so each core also carries a drawn
metal comb of the same value from src to the other half's output, which
cancels the hold-mode feedthrough in the differential output. The follower,
the clock generator and the bias cell are not drawn.

Ports
-----

.. csv-table::
   :header: "port", "direction", "description"
   :widths: 12, 10, 60

   "vinp, vinn", "input", "differential input pins, after the off-chip 1 kOhm per side"
   "clk", "input", "sampling clock, high to track, low to hold, CMOS levels"
   "hf", "input", "mode, low for base mode and high for high-frequency mode, CMOS levels, may change at any time"
   "outp, outn", "output", "held differential output, valid from t_valid after clk falls until clk rises"
   "vdd", "supply", "1.71 to 1.89 V"
   "vss", "supply", "ground"

The held sample is v(outp) - v(outn). Its common mode follows the follower's
output level, about 1.0 V at tt, and moves with the corner. Offset and
pedestal are not trimmed.

Timing
------

The switch opens 0.5 to 0.8 ns after clk falls, when hld_b pulls the gate to
vdd through S4 (clkgen bench, table below). In high-frequency mode trk_hf_b
opens S7's extra fingers 21 to 37 ps before trk_b opens the base S7 (whole
circuit, every corner), so their charge lands on Cb while the base S7 still
conducts, and it closes them 0.25 to 0.42 ns after trk_b at the start of
track. The held output is valid from
t_valid = 4.5 ns after clk falls until clk rises, a window of 23.5 ns. Your
ADC should take its sample inside that window. Every whole-circuit bench
reads the held sample 1 ns before clk rises.

t_valid is set by the phase chain, because the well's return to vdd moves the
held node through the switch's drain junction. The chain runs from clk
falling through the clock generator's delay and non-overlap, the gate's rise,
the delay of well_b, and the well's rise until it is within 5 mV of its final
value. The table gives the chain at each corner. The first three columns are
the clkgen bench (``signoff sim signoff/vanth.toml clkgen --corner C``,
schematic), timed from the 50 % point of the bench clock's falling edge. The
last column is the function bench in ``signoff run signoff/vanth.toml``, with
the extracted core.

.. csv-table::
   :header: "corner", "hld_b falls", "well_b falls", "non-overlap (ps)", "well within 5 mV"
   :widths: 12, 14, 14, 18, 18

   "tt", "0.64 ns", "1.29 ns", "303 to 350", "2.37 ns"
   "ss_cold", "0.81 ns", "1.69 ns", "392 to 531", "2.80 ns"
   "ss_hot", "0.80 ns", "1.71 ns", "377 to 471", "3.02 ns"
   "ff_hot", "0.55 ns", "1.06 ns", "243 to 276", "2.02 ns"
   "ff_cold", "0.51 ns", "0.99 ns", "240 to 244", "1.87 ns"

With the schematic of the core and its estimated wire loads the function
bench gave 4.20 ns at ss_hot, which set t_valid at 4.5 ns (design notes,
output valid time). The extracted well net carries 32 fF against the 100 fF
estimate, so the chain is shorter with the extracted core. The held value at
t_valid is within 0.0022 mV of the value 1 ns before clk rises at every
corner with the function bench's 1.25 MHz full-scale tone (output_valid row,
``signoff run signoff/vanth.toml``, extracted core). The change grows with the
input frequency, because the held node moves during hold with the input's
slope.

Operating conditions
--------------------

.. csv-table::
   :header: "condition", "value"
   :widths: 25, 60

   "supply", "1.71 to 1.89 V, 1.80 V typical"
   "supply ramp", "0 V to the final vdd in 100 ns or longer"
   "temperature", "-40 to 125 C"
   "clock", "20 MHz, 22 ns high (track) and 28 ns low (hold), CMOS levels, running whenever vdd is up"
   "source impedance", "1 kOhm per side, with a 2 pF pad on each pin"
   "output load", "0.1 pF per output (the ADC's input)"
   "input common mode", "0.37 V"
   "input range", "1 Vpp differential full scale, each pin 0.5 Vpp around the common mode (0.12 to 0.62 V)"

A faster ramp can leave the clock generator's trk_hf_mid node above vdd, so
that XMF2 sees more than the specification's 1.98 V. A pause in hold lets
leakage lift the held outputs toward vdd, and the first track window after
the clock restarts forward-biases the switch's drain-to-well junction beyond
the specification's 0.3 V.

The benches drive clk from 0 V to vdd with 100 ps edges through 50 Ohm. The
pad load is a linear 2 pF capacitor in every bench, with no ESD structure and
no junction, so any distortion that a real pad adds against the 1 kOhm is not
in the figures below.

Keep each pin within the full-scale swing around the common mode. The overdrive
runs break the specification's rows. They drive vinp through its 1 kOhm to vss
and vinn to vdd for 20 cycles, then the other way round, and judge the
waveforms as the stress bench does (``make overdrive``, extracted core, base
mode, run before S6 was widened to 20 um). With a pin at vss the follower's output sits near its VSG, so the
bootstrapped gate goes below ground at every corner. The runs gave these
figures.

.. csv-table::
   :header: "corner", "largest terminal voltage", "largest forward bias", "lowest gate"
   :widths: 16, 30, 30, 14

   "tt", "1.936 V (S1's NMOS, well to body)", "0.193 V (switch, src to well, during the supply ramp)", "-65 mV"
   "ss_cold", "1.893 V (S1's NMOS, well to body)", "0.351 V (switch, src to well, during the supply ramp)", "-68 mV"
   "ss_hot", "1.832 V (S5's PMOS, hld_b to boot_lo)", "0.113 V (switch, out to well)", "-63 mV"
   "ff_hot", "2.011 V (S5's PMOS, hld_b to boot_lo)", "0.360 V (switch, out to well)", "-51 mV"
   "ff_cold", "2.060 V (S1's NMOS, well to body)", "0.238 V (switch, src to well, during the supply ramp)", "-65 mV"
   "ss, 1.89 V, 125 C", "2.019 V (S5's PMOS, hld_b to boot_lo)", "0.124 V (switch, out to well)", "-66 mV"

No run lies between full scale and the rails, so treat the full-scale swing as
the limit.

Swing, common mode and bootstrap voltage
----------------------------------------

The follower shifts each pin up by its VSG, and the bootstrap places the gate
Vboot below the follower's output. Three measured figures therefore fix the
common mode: the top of src against vdd, Vboot, and the lowest gate voltage.
The table gives them at the five corners with the pins at 0.12 V and 0.62 V
(common mode 0.37 V).

* src top and its headroom to vdd come from the followers bench
  (``signoff sim signoff/vanth.toml followers --corner C``, schematic follower
  and bias).
* src at the bottom, Vboot and the switch's on-resistance come from the
  switches bench (``signoff sim signoff/vanth.toml switches --corner C``,
  extracted core). Vboot is vdd less the reference node in hold.
* The lowest gate voltage after the supply ramp is read from the waveforms of
  the stress bench (``signoff sim signoff/vanth.toml stress --corner C``,
  extracted core), from 120 ns on.

.. csv-table::
   :header: "corner", "vdd", "src, bottom / top", "VSG, bottom / top", "headroom", "Vboot", "Vboot - VSG", "lowest gate"
   :widths: 10, 7, 16, 16, 10, 9, 11, 11

   "tt", "1.80", "0.762 / 1.237", "0.642 / 0.617", "0.563", "0.653", "0.011", "59.0 mV"
   "ss_cold", "1.71", "0.914 / 1.391", "0.794 / 0.771", "0.319", "0.808", "0.014", "57.7 mV"
   "ss_hot", "1.71", "0.680 / 1.155", "0.560 / 0.535", "0.555", "0.570", "0.010", "62.7 mV"
   "ff_hot", "1.89", "0.585 / 1.056", "0.465 / 0.436", "0.834", "0.472", "0.007", "71.3 mV"
   "ff_cold", "1.89", "0.798 / 1.273", "0.678 / 0.653", "0.617", "0.688", "0.010", "57.4 mV"

Voltages are in volts unless marked. Vboot - VSG is taken at the bottom of the
swing. The follower's gain is 0.942 to 0.954 over the swing, so src spans about
0.47 to 0.48 V for a 0.5 V swing at the pin. The switch's on-resistance is
230 to 501 Ohm over the swing and the corners, and every switch of the
bootstrap and the well conducts at both ends of the swing at every corner.

**Top of the swing.** The specification keeps src at least 0.2 V below
1.71 V, so at most 1.51 V. It is highest at ss_cold, where VSG is largest and
vdd lowest, at 1.391 V. Raising the common mode moves src up one for one, and
the follower's current source runs out of headroom as the top nears vdd. The
followers bench at ss_cold gave these figures against the common mode
(``--at vicm=0.37,0.43,0.49``).

.. csv-table::
   :header: "common mode", "src top", "headroom", "static third-order term"
   :widths: 16, 14, 14, 24

   "0.37 V", "1.391 V", "0.319 V", "-75.8 dBc"
   "0.43 V", "1.448 V", "0.262 V", "-71.1 dBc"
   "0.49 V", "1.505 V", "0.205 V", "-64.0 dBc"

At 0.49 V the top reaches the specification's bound. The sfdr bench at
ss_cold (``signoff sim signoff/vanth.toml sfdr --corner ss_cold --at
vicm=0.43``, extracted core) gave 74.7 dBc at 0.43 V against 82.4 dBc at
0.37 V, so the common mode must stay well below 0.49 V for linearity at
ss_cold.

**Bottom of the swing.** The gate must never go below ground. In track it
sits at src less Vboot, which is about 0.11 V at the bottom of the swing at
every corner, because Vboot exceeds the follower's VSG by only 7 to 14 mV. The
lowest gate after the supply ramp is lower, 57 to 71 mV, and comes at the
sampling instant with the pin at the bottom of the swing, when S3's channel
charge pulls the gate down before S4 lifts it. It is lowest at ff_cold and
ss_cold. The stress bench with the common mode at 0.33 V (``--at vicm=0.33``,
extracted core) gave 17.1 mV at ff_cold and 16.5 mV at ss_cold, so the gate
falls one for one with the common mode and would reach ground near 0.31 V.
That point was not run.

**Result.** The common mode must lie between about 0.31 V (gate floor at
ff_cold and ss_cold) and 0.49 V (the specification's top of src at ss_cold).
It is 0.37 V, which leaves 57 mV above the gate floor and 0.12 V below the top
bound, and keeps the follower's static third-order term at ss_cold at
-75.8 dBc. Vboot is not set on its own. It follows the follower's VSG through
the reference diode, from 0.47 V at ff_hot to 0.81 V at ss_cold, and that
tracking is what lets one common mode satisfy both bounds at every corner.

Performance
-----------

Every whole-circuit figure below was printed by ``signoff run
signoff/vanth.toml``, with the drawn core extracted (capacitance only) in both
halves. The follower, the clock generator and the bias cell run as schematics
with junction areas and estimated wire loads, so signoff labels these rows
"met on the schematic". core_sfdr was printed by ``signoff run
signoff/vanth_core.toml``, which also passes DRC, LVS and extraction of the
core. The figures come from the clean-clone CI run of b15da6a, whose circuit,
benches and model this document describes. The corners are tt (1.80 V,
27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 125 C), ff_hot (1.89 V, 125 C) and ff_cold (1.89 V, -40 C).

.. csv-table::
   :header: "row", "limit", "worst figure", "corner", "netlist", "run"
   :widths: 18, 16, 16, 12, 14, 24

   "function_typical", "0.8 to 1.0 V/V", "0.943", "tt", "extracted core", "``signoff run signoff/vanth.toml``"
   "function", "0.8 to 1.0 V/V", "0.937 to 0.947", "ff_hot, ss_cold", "extracted core", "``signoff run signoff/vanth.toml``"
   "sfdr", "at least 64 dBc", "69.2 dBc", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "sfdr_mismatch", "at least 64 dBc", "77.0 dBc", "tt, worst of 10 samples", "extracted core", "``signoff run signoff/vanth.toml``"
   "sfdr_stretch", "at least 72 dBc", "69.2 dBc, missed", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "thd", "at most -68 dB", "-82.4 dB", "tt", "extracted core", "``signoff run signoff/vanth.toml``"
   "settling", "at most 0.25 mV", "0.168 mV", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "device_voltage", "at most 1.98 V", "1.967 V", "ff_cold", "extracted core", "``signoff run signoff/vanth.toml``"
   "junction_forward", "at most 0.3 V", "0.251 V", "ss_cold", "extracted core", "``signoff run signoff/vanth.toml``"
   "gate_floor", "at least 0 V", "0 V", "every corner", "extracted core", "``signoff run signoff/vanth.toml``"
   "gate_floor_running", "at least 0 V", "0.059 V", "ss_cold", "extracted core", "``signoff run signoff/vanth.toml``"
   "bootstrap_startup", "at most 2 %", "0.143 %", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "noise", "at most 110 uV rms", "74.4 uV rms (estimate)", "ss_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "power", "at most 12.5 mW", "4.76 mW", "tt", "extracted core", "``signoff run signoff/vanth.toml``"
   "well_buffer_stability", "at least 60 deg", "89.1 deg", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "output_valid", "at most 0.12 mV", "0.0022 mV", "ff_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "phase_chain", "at most 4.5 ns", "3.02 ns", "ss_hot", "extracted core", "``signoff run signoff/vanth.toml``"
   "model_agreement", "at most 3 dB", "0.06 dB", "tt", "model against extracted core", "``signoff run signoff/vanth.toml``"
   "model_sweep (stretch)", "at least 66 dBc", "77.13 dBc", "tt, 9.98 MHz", "model", "``signoff run signoff/vanth.toml``"
   "model_sfdr", "at least 64 dBc", "77.15 dBc", "tt", "model", "``signoff run signoff/vanth.toml``"
   "core_sfdr", "at least 64 dBc", "75.8 dBc", "ss_cold", "extracted core", "``signoff run signoff/vanth_core.toml``"

SFDR and THD use a 64-sample coherent record at 20 MS/s with a full-scale
tone at 9.6875 MHz and 1.5625 MHz. THD, power and the mismatch run are rows at
tt alone, and noise at ss_hot alone. The gate_floor figure of 0 V is the
all-zero state at t = 0, before the supply ramps. After the ramp the gate
stays at or above 59 mV at every corner (gate_floor_running). The largest
terminal voltage at ff_cold is on S3, from the gate node to its body.

The stretch row of 72 dBc is missed at ff_hot with 69.2 dBc. The third
harmonic sets SFDR at every corner, and at ff_hot it comes mainly from the
input follower's own output conductance at 125 C. A DC sweep of both followers
gives a static third-order term of -68.3 dBc there. High-frequency mode
removes that term (91.7 dBc at ff_hot, next section), so use it where the
72 dBc matters at ff_hot. The stretch row gates
nothing, and the case stays on the pending list.

The figures at every corner are these.

.. csv-table::
   :header: "figure", "tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"
   :widths: 26, 10, 10, 10, 10, 10

   "SFDR at 9.6875 MHz (dBc)", "77.2", "79.2", "72.8", "69.2", "80.9"
   "core SFDR at 9.6875 MHz (dBc)", "82.1", "75.8", "81.1", "86.9", "81.6"
   "settling error (mV)", "0.072", "0.067", "0.052", "0.168", "0.072"
   "largest terminal voltage (V)", "1.884", "1.832", "1.797", "1.956", "1.967"
   "largest forward bias (V)", "0.176", "0.251", "0.126", "0.101", "0.208"
   "power (mW)", "4.76", "3.57", "3.64", "6.20", "6.29"
   "well buffer phase margin (deg)", "92.9", "100.8", "95.1", "89.1", "89.8"

The core bench drives both cores from the bench through the follower's output
resistance, with the clock generator's phase timing and the bias currents at
tt from ideal sources, so core_sfdr judges the drawn core alone.

High-frequency mode
-------------------

Drive hf high to sample 20 to 40 MHz inputs at 20 MS/s, for example the
third and fourth Nyquist zones of an ultrasonic burst. Keep hf low for inputs
up to Nyquist, where base mode is the specified design.

.. csv-table::
   :header: "", "base mode", "high-frequency mode"
   :widths: 26, 30, 30

   "hf", "low", "high"
   "follower's drain", "at vss through the mode switch (1.8 mV at most)", "held a constant voltage below src by the drain buffer"
   "S7", "base fingers (12 um PMOS)", "base fingers and 20 um more on trk_hf_b"
   "follower and reference current", "0.89 mA and 0.20 mA per half at tt", "the same"
   "power at tt", "4.76 mW", "5.85 mW"
   "use", "0 to 10 MHz, the specification's rows", "20 to 40 MHz, and 10 MHz where 72 dBc is needed at ff_hot"

The figures in high-frequency mode are these (``signoff run
signoff/vanth.toml``, rows with hf = 1, extracted core). Bold figures miss
their limit and stand in the project's pending list.

.. csv-table::
   :header: "figure", "limit", "tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"
   :widths: 30, 14, 9, 9, 9, 9, 9

   "SFDR at 39.6875 MHz (dBc)", "at least 64", "72.7", "66.3", "65.8", "68.8", "72.8"
   "SFDR at 29.6875 MHz (dBc)", "at least 64", "70.0", "", "71.7", "", ""
   "SFDR at 19.6875 MHz (dBc)", "at least 64", "78.5", "", "70.3", "", ""
   "SFDR at 9.6875 MHz (dBc)", "at least 72", "76.8", "**71.0**", "76.0", "91.7", "75.8"
   "SFDR at 39.6875 MHz, worst of 10 mismatch samples (dBc)", "at least 64", "70.0", "", "", "", ""
   "settling error (mV)", "at most 0.25", "0.076", "0.065", "0.033", "0.181", "0.080"
   "largest terminal voltage (V)", "at most 1.98", "1.884", "1.835", "1.797", "1.956", "1.967"
   "largest forward bias (V)", "at most 0.3", "0.176", "0.267", "0.169", "0.130", "0.213"
   "lowest gate after the supply ramp (V)", "at least 0", "0.080", "0.080", "0.082", "0.097", "0.083"
   "Cb at cycle 10 against cycle 40 (%)", "at most 2", "0.075", "0.049", "0.164", "0.177", "0.054"
   "high-frequency mode in effect before the first step (ns)", "at least 300", "884", "672", "720", "1038", "1025"
   "largest terminal voltage while hf toggles (V)", "at most 1.98", "1.884", "1.835", "1.797", "1.956", "1.966"
   "largest forward bias while hf toggles (V)", "at most 0.3", "0.211", "0.221", "0.188", "0.178", "0.220"
   "lowest gate while hf toggles (V)", "at least 0", "0.069", "0.069", "0.073", "0.082", "0.068"

Tones above Nyquist are read from their alias. 39.6875 MHz is bin 127 of the
64-sample record and folds to bin 1, with its second and third harmonics in
bins 2 and 3. 29.6875 MHz folds to bin 31 and 19.6875 MHz to bin 1.

One figure misses. At ss_cold and 9.6875 MHz the held output is set by a
near cancellation of the core's slope-dependent tracking error against the
follower's compression, and neither an ideal drain that follows the input nor
one that follows src reaches 72 dBc there (design notes). The settling error
is 0.181 mV or less at every corner in both modes, since S6 was widened to
hold boot_hi at vdd in hold against the leakage of the off S7 fingers.

**Mode change under stress.** While hf toggles both ways inside track and
inside hold under a full-scale tone (mode_stress bench), no device sees more
than 1.966 V and no junction more than 0.221 V of forward bias. The mode
buffer lowers hf_on before it raises hf_off, and the reverse, so the drain
buffer and the mode switch that ties the drain to vss are never on together.

**Power-on.** After power-up VANTH stays in base mode until the bias has
settled, whatever the level of hf. A gate in the bias cell releases the mode
once the supply has passed 1.61 to 1.63 V (1.64 V at most over ten mismatch
samples at ss_cold) and a delay, timed from the bias current, has run out. A
supply that falls below 1.38 to 1.45 V returns VANTH
to base mode, and the same delay applies when it recovers. Supply steps
within 1.71 to 1.89 V do not disturb the mode. hf takes effect this long after
the end of a 100 ns supply ramp (por bench).

.. csv-table::
   :header: "", "tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"
   :widths: 30, 10, 10, 10, 10, 10

   "hf in effect after the ramp (ns)", "521", "731", "685", "366", "380"

On a slower ramp the gate releases the mode near the top of the ramp, with
the bias current at 97 % of its final value or more (10 us ramp to 1.71 V).

**Mode change.** hf may change at any time, also while a tone runs. The held
samples from the fourth rising edge of clk after hf changes agree with a run
that stayed in the new mode within 0.015 mV at every corner in both
directions (mode_change row, 9.6875 MHz full-scale tone). The follower's and
the reference's currents do not change with the mode, so Vboot does not step.

**Top of the swing.** Holding VSD raises the follower's VSG a little, so src
tops out at 1.418 V at ss_cold in high-frequency mode against 1.391 V in base
mode, and the current source keeps 0.154 V above its Vdsat there (followers
bench, src_top_hf and source_margin_hf rows). Both stay within the
specification's 1.51 V and the plan's 0.1 V. The follower's gain rises from
0.950 to 0.984 at tt (model bench's DC sweep), because the drain no longer
modulates the follower's current.

**Drain buffer.** Its loop keeps 70.3 degrees of phase margin or more at
every corner over the swing, and the drain settles within 1 % of its final
VSD 15 to 38 ns after the supply ramp (followers bench). In base mode the
mode switch holds the drain 0.84 to 1.77 mV above vss.

Typical curves
--------------

.. image:: sfdr_tt.png

The held-sample spectrum of the sfdr bench at tt, with the extracted core, as
``make sim`` plots it. The largest spur is the third harmonic, folded to
bin 29.

.. image:: settle_tt.png

The held output after the full-scale steps of the settle bench at tt, with
the extracted core (``make settle-png``). The error is taken against the
settled held value, so while the switch tracks it includes the pedestal of
about 3.6 mV (-0.76 % of the step, the model bench's PED_GAIN), and it is
0.072 mV at the sample.

.. image:: sfdr_sweep.png

SFDR against input frequency at tt in both modes (``make sweep``): the
model's 1024-sample sweeps of both parameter sets to 40 MHz, the sfdr bench
in base mode at 2.8125, 6.5625 and 9.6875 MHz, and the sfdr_hf bench in
high-frequency mode at 9.6875, 19.6875, 29.6875 and 39.6875 MHz, all with the
extracted core.

.. image:: sfdr_amplitude.png

SFDR against amplitude at tt in both modes at 9.6875 and 39.6875 MHz
(``make amplitude``): the model's 64-sample records of both parameter sets as
lines, and the sfdr deck at 0, -3, -6 and -12 dBFS as points, with the
extracted core. At 39.6875 MHz the third harmonic falls far more slowly than a
cubic as the amplitude drops, most of all in high-frequency mode, where SFDR
gains only 2.5 dB from 0 to -6 dBFS.

.. image:: vanth_core_layout.png

The layout of vanth_core (``make layout-png``).

Noise
-----

The sampled noise is 74.4 uV rms differential at ss_hot, against the
specification's 110 uV rms. This figure is an estimate. It comes from .noise
at the track operating point of the noise bench (extracted core, 1 kHz to
10 GHz, source resistors noiseless), because ngspice has no periodic noise
analysis and its devices are silent in transient. The kT/C noise of 2 pF per
side alone is 74 uV rms differential at 125 C, so the follower and the well
buffer add little in this estimate. No other corner was estimated, and every
transient figure on this page is noiseless.

Model
-----

``model/vanth_th.sv`` is a real-number SystemVerilog model of VANTH for your
system simulations. Its ports are those of the IP, with vinp, vinn, outp and
outn as ``real`` and clk as ``logic``. Each half follows these equations, with
u the pin's excursion from VCM, s the follower's output, y the tracked value
and w = y - A0.

.. code-block:: text

   s      = A0 + A1 u + A2 u^2 + A3 u^3          follower, static
   dy/dt  = (s - y) / TAU                         tracking, clk high
   e      = w^2 (P3 w + Q3 w' + R3 w''            core's third-order terms
                 + M3 (w'1 - w'))
            + |w| (Q2 w' + R2 w'')                core's terms on the magnitude
   held   = y + e + PED_OFFSET + PED_GAIN (y + e - A0) + n

The held value is taken when clk falls and stays on the output until clk
rises. While clk is high the output is y + e. w'1 is w' at the previous
falling edge of clk, so M3 weighs the change of slope since the last sample.
n is a Gaussian draw per held sample with NOISE_RMS / sqrt(2) on each half,
from the seed SEED. The model takes w' from the pole and w'' from the
follower's last two values, so drive the pins at a regular step of 50 ps or
less. M3 is fitted at 20 MS/s, so it holds for that clock only. Compile the
model with ``iverilog -g2012``. ``make model-check`` runs its self-checking
testbench: with the nonlinear terms and noise off the held samples equal the
pins at the falling edges, a known A3, Q3, R3, M3, Q2 and R2 each give their
textbook third harmonic within 0.05 dB, and an infinite coefficient is caught
as a non-finite output.

For w = A cos(wt) and a clock period T, the terms give a third harmonic
against the fundamental of

.. code-block:: text

   (A^2 / 4) (P3 + j w Q3 - w^2 R3 + j w (exp(-j w T) - 1) M3)
   + (A / (15 pi)) (12 j w Q2 - 8 w^2 R2)

so the terms in w^2 grow as the square of the amplitude and those in ``|w|`` as
the amplitude itself.

The model bench (``signoff sim signoff/vanth.toml model --corner tt``) fits
every parameter of the base set from its own block simulations at the corner,
with the extracted core. The figures below are from the run of that bench by
``make amplitude``.

.. csv-table::
   :header: "parameter", "value at tt", "fitted from"
   :widths: 16, 16, 60

   "VCM", "0.37 V", "the bench frame's common mode"
   "A0, A1", "0.9996 V, 0.9499", "DC sweep of one follower, projected on a full-scale sine"
   "A2, A3", "0.00123 /V, -0.00581 /V^2", "the same sweep"
   "TAU", "1.115 ns", "Elmore delay of a 5 mV step on both pins, in track"
   "PED_OFFSET, PED_GAIN", "19.5 mV, -0.761 %", "held against tracked values at five DC levels"
   "P3", "+0.00116 /V^2", "the cubic of held against tracked values at the same levels"
   "Q3, R3, M3", "2.56e-11 s/V^2, 3.94e-19 s^2/V^2, -3.36e-11 s/V^2", "both halves at 8.75 and 28.75 MHz, each at 0 and -6 dBFS in 16-sample records, less the follower's static term"
   "Q2, R2", "-6.58e-12 s/V, 1.98e-19 s^2/V", "the same records"
   "NOISE_RMS", "68.6 uV", "the noise bench at tt (an estimate from .noise)"

In high-frequency mode a bench of its own (``signoff sim signoff/vanth.toml
model_hf --corner tt``) fits a second set the same way with hf high. Its
follower is the cascoded one (A1 0.9842, A3 -0.00495 /V^2), and its core
terms come from both halves at 13.75, 23.75 and 38.75 MHz, each at 0 and
-6 dBFS (``fit_hf.txt`` of the run). Pass the set that matches hf to the
model.

.. csv-table::
   :header: "parameter", "high-frequency set at tt"
   :widths: 16, 40

   "TAU", "1.158 ns"
   "P3", "+0.00681 /V^2"
   "Q3, R3, M3", "1.28e-10 s/V^2, -2.59e-19 s^2/V^2, -4.35e-11 s/V^2"
   "Q2, R2", "-1.49e-11 s/V, 1.94e-19 s^2/V"

The pedestal's static cubic (P3) has the opposite sign to the follower's, so
at low frequency the held samples are more linear than the follower alone.
The core's terms grow with frequency and set the third harmonic at the top of
the band. The model keeps the sum as a phasor, so the terms partly cancel as
they do in the transistors. M3 makes the third harmonic ripple with a period
of the clock rate, which is how the transistors' third harmonic in
high-frequency mode rises from 19.6875 to 29.6875 MHz and falls again to
39.6875 MHz. Q2 and R2 are nearly the same in both sets, and near 40 MHz they
partly cancel the cubic terms at full scale, so the third harmonic falls
slowly with amplitude there. The core's terms are fitted with the follower
driving the core, because a linear resistor in its place gave a third harmonic
3 dB worse than the whole circuit at 9.6875 MHz (design notes).

.. csv-table::
   :header: "row", "limit", "figure", "run"
   :widths: 20, 18, 30, 30

   "model_agreement", "at most 3 dB", "0.06 dB (model 77.15 dBc, transistors 77.21 dBc)", "model bench, tt, noise off, 64 samples at 9.6875 MHz"
   "model_agreement_hf", "at most 3 dB", "0.98 dB (model 71.68 dBc, transistors 72.65 dBc)", "model_hf bench, tt, 64 samples at 39.6875 MHz"
   "model_sfdr", "at least 64 dBc", "77.15 dBc", "model bench, tt"
   "model_sweep (stretch)", "at least 66 dBc", "77.13 dBc at 9.98 MHz", "model bench, tt, 1024-sample records from 0.49 to 9.98 MHz"
   "model_sweep_hf", "at least 64 dBc", "68.70 dBc at 30.02 MHz", "model_hf bench, tt, 1024-sample records from 20.02 to 39.98 MHz"

Every fit tone lies away from the tones below, so each comparison is a
prediction. The table gives the model's 64-sample records against the
transistors' (the sfdr deck with hf low or high, extracted core, tt). The
model figures come from the model and model_hf benches run by ``make
amplitude``. The transistor figures come from ``make sweep`` (base mode up to
9.6875 MHz and high-frequency mode), from ``signoff sim benches/sweep.toml
sfdr_tone --at tone=19.6875e6,29.6875e6`` (base mode at 19.6875 and
29.6875 MHz) and from ``make amplitude`` (base mode at 39.6875 MHz and every
-6 dBFS point). A positive difference means that the model reads optimistic.

.. csv-table::
   :header: "mode", "tone", "level", "transistors", "model", "difference"
   :widths: 14, 14, 10, 16, 16, 14

   "base", "2.8125 MHz", "0 dBFS", "82.33 dBc", "80.94 dBc", "-1.39 dB"
   "base", "6.5625 MHz", "0 dBFS", "79.06 dBc", "78.37 dBc", "-0.69 dB"
   "base", "9.6875 MHz", "0 dBFS", "77.21 dBc", "77.15 dBc", "-0.06 dB"
   "base", "19.6875 MHz", "0 dBFS", "69.62 dBc", "71.79 dBc", "+2.17 dB"
   "base", "29.6875 MHz", "0 dBFS", "65.95 dBc", "66.07 dBc", "+0.12 dB"
   "base", "39.6875 MHz", "0 dBFS", "63.98 dBc", "62.88 dBc", "-1.10 dB"
   "base", "9.6875 MHz", "-6 dBFS", "88.34 dBc", "87.93 dBc", "-0.41 dB"
   "high-frequency", "9.6875 MHz", "0 dBFS", "76.84 dBc", "77.25 dBc", "+0.41 dB"
   "high-frequency", "19.6875 MHz", "0 dBFS", "78.47 dBc", "78.97 dBc", "+0.50 dB"
   "high-frequency", "29.6875 MHz", "0 dBFS", "70.03 dBc", "68.69 dBc", "-1.33 dB"
   "high-frequency", "39.6875 MHz", "0 dBFS", "72.65 dBc", "71.68 dBc", "-0.98 dB"
   "high-frequency", "39.6875 MHz", "-6 dBFS", "75.12 dBc", "75.83 dBc", "+0.72 dB"

Every point lies within 3 dB of the transistors. The other points of ``make
amplitude`` are in the design notes. Of those, the high-frequency set at
9.6875 MHz misses by 3.4 dB at -6 dBFS and by 4.0 dB at -12 dBFS, where the
third harmonic lies 90 to 109 dB below the carrier. Each set is fitted in its
own mode, so pass the base set below 10 MHz.

The model covers the third harmonic, the tracking pole, the pedestal, the
change of slope since the previous sample and white noise per sample. It does
not cover the fifth and higher harmonics, the second harmonic of mismatch (A2
cancels exactly between the halves), memory of samples before the previous
one, the settling of the held value after clk falls (the model's output is
valid at once, the IP's after t_valid), or the sampling instant's delay of 0.5
to 0.8 ns after clk falls. CI fits the model at tt alone, so its parameters at
other corners were not run.

Departures from the 5 V form of the technique
---------------------------------------------

The bootstrapped PMOS switch with a buffered back gate and a source-follower
input buffer follows the thesis on harmonic distortion in switched-capacitor
sampling circuits, which describes it at 5 V in 0.6 um CMOS. VANTH departs from
that form as listed below.

.. csv-table::
   :header: "item", "thesis", "VANTH"
   :widths: 16, 38, 46

   "supply and load", "5 V, 4 pF load (section 1.3, performance objectives)", "1.8 V SKY130, 2 pF MIM hold capacitor and 0.1 pF ADC input per side"
   "common mode", "1.5 V at the buffer's input, switch input 2.5 to 3.5 V (sections 2.6.1, source follower buffer, and 3.1, bootstrap circuit limitations)", "0.37 V at the pins, src 0.59 to 1.39 V over the corners, set by the gate floor and the top of src"
   "bootstrap voltage", "a fixed 2.5 V from a resistor divider (section 4.1, constant voltage source for the switch)", "VSG of a reference diode at the follower's current density, 0.47 to 0.81 V, so it tracks the follower over the corners"
   "gate floor", "the gate is never driven below ground (section 3.1, bootstrap circuit limitations)", "kept, and held as the gate_floor row"
   "bootstrap switches", "S5, S6 and S7 are PMOS, S3 NMOS, S4 PMOS (section 4.1, constant voltage source for the switch)", "S5 and S7 are transmission gates, because the reference node (about 0.9 V at ss_cold) and src reach the middle of the supply. Cb is 10 pF in both."
   "switch device", "a PMOS of 800/0.6 (section 4.1, constant voltage source for the switch)", "pfet_01v8_lvt, 80 um at L = 0.35 um in ten fingers, for overdrive with Vboot below 0.81 V"
   "switch well", "a differential pair with a mirror load buffers the source onto the well, which returns to the supply when the switch is off (sections 2.2, bootstrapped switch, 3.2, switch buffer limitations, and 4.2, switch back gate buffer)", "the same scheme, with S1 a transmission gate and S2 a weak 2 um PMOS that turns on only after the gate has reached vdd"
   "dummy switch", "a dummy PMOS driven in antiphase cancels part of the switch's charge (section 4.3, dummy switch)", "none. A drawn comb from src to the other half's output cancels the switch's src-to-out coupling in the differential output."
   "buffer's back gate", "driven by a second PMOS follower, shifted above the source (section 4.4.1, source follower back gate buffer)", "tied to its own source in its own n-well"
   "buffer's drain", "buffered by a cascoded follower or an amplifier (sections 2.6.1, source follower buffer, and 4.4.2, source follower drain buffer)", "at vss in base mode, where its output conductance sets the third harmonic at ff_hot. In high-frequency mode an NMOS sink in a loop from src holds it below src, because the thesis' PMOS drain follower would need its gate below ground at 1.8 V."
   "buffer device", "a PMOS of 800/0.6 at 4 mA (section 4.4, source follower buffer)", "pfet_01v8_lvt, 280 um at L = 0.5 um, about 0.9 mA. At L = 0.35 um an early sizing run gave -62 dBc at ff_hot from drain-induced barrier lowering (design notes)."
   "current source", "impedance-enhanced with amplifiers (sections 3.3 and 4.5, impedance enhanced current source)", "a plain pfet_01v8, 400 um at L = 0.5 um"
   "pad", "pad model with ESD protection and capacitor compensation (sections 3.4, ESD protection and pad model, and 3.5, capacitor compensation)", "a linear 2 pF in every bench, with no ESD structure"

What was not run
----------------

* No periodic noise analysis exists in ngspice. Noise is an estimate from
  .noise at ss_hot alone, and the transient benches are noiseless.
* Mismatch ran at tt, with 10 fixed-seed samples of the sfdr bench in each
  mode, and on the power-on detector at ss_cold (por bench). No other bench
  ran over mismatch.
* THD ran only at tt, and power is a row at tt alone.
* The follower, the clock generator and the bias cell are not drawn. They run
  as schematics with junction areas and estimated wire loads, and no DRC, LVS
  or extraction applies to them. The follower's drain buffer needs its level
  follower in its own p-well, which no layout shows yet.
* High-frequency mode ran at the five corners with the benches named above.
  Its noise, THD, well buffer stability and overdrive were not run, and the
  model's high-frequency set was fitted at tt alone.
* The core's extraction is capacitance only. Wire resistance is not extracted.
* The pad is a linear 2 pF. No ESD structure or pad junction was simulated.
* The crossings of the specification's ranges, the overdrive runs, the
  tolerance check and the block sweeps (followers, switches, clkgen, bias) run
  outside CI. Their last results are in the design notes.
* No run lies between full scale and the rails, and none lies at a common mode
  below 0.33 V.
* The model is fitted and run at tt alone, at full scale and -6 dBFS, and
  compared with the transistors down to -12 dBFS at 9.6875 and 39.6875 MHz.
  Both sets' sweeps run to 40 MHz. model_sweep judges the base set up to
  9.98 MHz and model_sweep_hf the high-frequency set from 20 to 40 MHz, and
  the rest of each sweep is read, not judged.
* Supply rejection, clock jitter, other clock rates or duty cycles, and
  records longer than 64 samples on transistors were not run.
