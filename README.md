# VANTH

VANTH is a differential track-and-hold front end for the 12-bit ADC of an
industrial ultrasonic flow-meter and vibration-monitoring chip, in SKY130 at
1.8 V. It samples 1 Vpp differential, arriving through 1 kOhm per side, at
20 MS/s. Each half buffers its pin with a PMOS source follower and samples the
follower's output onto 2 pF through a PMOS switch. A switched-capacitor
bootstrap holds the switch's gate a constant voltage below its source, and a
back-gate follower drives the switch's n-well from the source while it tracks.
In hold the gate and the well return to vdd.

The pin hf selects the mode. With hf low VANTH is the design of its
specification, and every locked row judges that base mode. With hf high,
high-frequency mode for 20 to 40 MHz inputs sampled at 20 MS/s, a drain buffer
holds each follower's drain a constant voltage below src, so the follower
works as a cascoded follower, and extra fingers of S7 on their own phase
(trk_hf_b) let the switch's gate follow src faster. The follower's and the
bootstrap reference's currents are the same in both modes.

```
            1 kOhm
  vinp ───/\/\/──┬──► vanth_follower ──src──┬──────── vanth_switch ─────┬──► outp
                 │   (pfet_01v8_lvt,        │          gate │  │ well   │
                2 pF  body on src,          │               │  │       2 pF hold
                pad   drain buffer in       ├─► vanth_bootstrap  │      (MIM)
                      high-frequency mode)  │   (Cb 10 pF, S3-S7,│
                                            │    S7's HF fingers,│
                                            │    reference diode)│
                                            ├─► vanth_wellbuf ───┘
                                            │   (OTA follower, S1, S2)
                                            └─► comb ─────────────────────────► outn
                                                (cancels the switch's src-to-out coupling)
  vinn ── the same half ──────────────────────────────────────────────────► outn

  clk ──► vanth_clkgen ──► trk trk_b hld hld_b well_b   (both halves)
  hf  ──►              ──► hf_on hf_off trk_hf_b        (both halves)
          vanth_bias   ──► vbp vbn refa refb            (both halves)
                       ──► hf_en                        (vanth_clkgen)
```

How to use VANTH, its ports, operating conditions and figures are in the
datasheet, `doc/datasheet.rst`.

The switch, bootstrap, well buffer, hold capacitor and comb of one half form
the drawn core, vanth_core. Its layout is drawn by `layout/vanth_core.tcl`
with the kit's device generators, and its extracted netlist serves both
halves in every whole-circuit bench.

![Layout of vanth_core](doc/vanth_core_layout.png)

The core is 112.7 um by 127.7 um. The OTA's input pair and mirror are
interdigitated with dummies at the ends, the switch's ten fingers alternate
source and drain in the switch's own n-well, and a p-tap ring to vss surrounds
the core. The switch's source and drain stripes couple src to out by 9.9 fF,
which in hold would move the held output with the input. A metal comb of the
same extracted value from src to the other half's output (port xout) cancels
that in the differential output.

## Results

Every figure below was printed by `signoff run signoff/vanth.toml` in a
clean-clone CI run of commit b15da6a, whose circuit and benches this commit keeps, with vanth_core extracted from its layout (capacitance
only) in both halves. The follower, the clock generator and the bias are not
drawn, so they run as schematics with junction areas on every device and the
estimated loads of their wires in `netlist/`. signoff therefore labels each
row "met on the schematic". The corners are tt (1.80 V, 27 C), ss_cold
(1.71 V, -40 C), ss_hot (1.71 V, 125 C), ff_hot (1.89 V, 125 C) and ff_cold
(1.89 V, -40 C). Slow corners take high resistance and capacitance, fast ones
low.

Base mode (hf low) is the specification's design, and the locked rows judge
it. Every binding row is met, and the stretch SFDR row of 72 dBc is missed at
ff_hot.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| held gain | function | 0.8 to 1.0 V/V | 0.943 | 0.947 | 0.943 | 0.937 | 0.943 |
| SFDR at 9.6875 MHz | sfdr | at least 64 dBc | 77.2 | 79.2 | 72.8 | 69.2 | 80.9 |
| SFDR, 10 mismatch samples | sfdr | at least 64 dBc | 77.0 (worst) | | | | |
| THD at 1.5625 MHz | thd | at most -68 dB | -82.4 | | | | |
| settling after a full-scale step | settle | at most 0.25 mV | 0.072 | 0.067 | 0.052 | 0.168 | 0.072 |
| largest terminal voltage | stress | at most 1.98 V | 1.884 | 1.832 | 1.797 | 1.956 | 1.967 |
| largest forward bias | stress | at most 0.3 V | 0.176 | 0.251 | 0.126 | 0.101 | 0.208 |
| lowest gate voltage | stress | at least 0 V | 0 | 0 | 0 | 0 | 0 |
| lowest gate voltage after the supply ramp | stress | at least 0 V | 0.061 | 0.059 | 0.064 | 0.074 | 0.060 |
| Cb at cycle 10 against cycle 40 | stress | at most 2 % | 0.052 | 0.031 | 0.133 | 0.143 | 0.041 |
| sampled noise (estimate from .noise) | noise | at most 110 uV rms | | | 74.4 | | |
| power | function | at most 12.5 mW | 4.76 | 3.57 | 3.64 | 6.20 | 6.29 |
| well buffer phase margin | stability | at least 60 deg | 92.9 | 100.8 | 95.1 | 89.1 | 89.8 |
| held value at t_valid (4.5 ns) | function | at most 0.12 mV | 0.0004 | 0.0006 | 0.0005 | 0.0022 | 0.0004 |
| phase chain to a settled well | function | at most 4.5 ns | 2.37 | 2.80 | 3.02 | 2.02 | 1.87 |
| model SFDR at 9.6875 MHz (model) | model | at least 64 dBc | 77.15 | | | | |
| model against the transistors | model | at most 3 dB | 0.06 | | | | |
| worst model SFDR to 10 MHz, 1024 samples (stretch) | model | at least 66 dBc | 77.13 | | | | |

Power is a row at tt alone, and noise at ss_hot alone. The model rows run at
tt. Their figures come from the real-number model `model/vanth_th.sv`, which
the model bench fits from its own block simulations at the corner (the
follower's DC sweep, a small step and five DC levels on both halves, both
halves at two tones, each at full scale and at -6 dBFS in 16-sample records,
and the noise bench) and runs in Icarus. The bench also runs the sfdr deck
once on transistors (77.21 dBc at tt), and the model's 77.15 dBc is 0.06 dB
from it. The figures at the other corners come from the same run, which
prints them there too.

High-frequency mode (hf high) has rows of the project's own, with the
specification's limits where it has one. They run the same benches with
`hf = 1`. One of them, SFDR at 9.6875 MHz at ss_cold, is missed and stands
in `signoff/pending` with its best figure. After power-up the mode takes effect
only when a power-on gate in the bias cell releases it, once the bias has
settled. The mode_stress rows toggle hf both ways inside track and inside
hold under a full-scale tone.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| SFDR at 39.6875 MHz | sfdr_hf | at least 64 dBc | 72.7 | 66.3 | 65.8 | 68.8 | 72.8 |
| SFDR at 19.6875 / 29.6875 MHz | sfdr_hf | at least 64 dBc | 78.5 / 70.0 | | 70.3 / 71.7 | | |
| SFDR at 9.6875 MHz | sfdr_hf | at least 72 dBc | 76.8 | **71.0** | 76.0 | 91.7 | 75.8 |
| SFDR at 39.6875 MHz, 10 mismatch samples | sfdr_hf | at least 64 dBc | 70.0 (worst) | | | | |
| settling after a full-scale step | settle | at most 0.25 mV | 0.076 | 0.065 | 0.033 | 0.181 | 0.080 |
| largest terminal voltage | stress | at most 1.98 V | 1.884 | 1.835 | 1.797 | 1.956 | 1.967 |
| largest forward bias | stress | at most 0.3 V | 0.176 | 0.267 | 0.169 | 0.130 | 0.213 |
| lowest gate voltage after the supply ramp | stress | at least 0 V | 0.080 | 0.080 | 0.082 | 0.097 | 0.083 |
| Cb at cycle 10 against cycle 40 | stress | at most 2 % | 0.075 | 0.049 | 0.164 | 0.177 | 0.054 |
| mode in effect before the first step at 1505 ns | stress | at least 300 ns | 884 | 672 | 720 | 1038 | 1025 |
| power | function | at most 12.5 mW | 5.85 | | | | |
| held samples from the fourth edge after hf toggles | mode_change | at most 0.25 mV | 0.009 | 0.015 | 0.006 | 0.003 | 0.006 |
| largest terminal voltage while hf toggles | mode_stress | at most 1.98 V | 1.884 | 1.835 | 1.797 | 1.956 | 1.966 |
| largest forward bias while hf toggles | mode_stress | at most 0.3 V | 0.211 | 0.221 | 0.188 | 0.178 | 0.220 |
| lowest gate voltage while hf toggles | mode_stress | at least 0 V | 0.069 | 0.069 | 0.073 | 0.082 | 0.068 |
| model against the transistors at 39.6875 MHz | model_hf | at most 3 dB | 0.98 | | | | |
| worst model SFDR from 20 to 40 MHz, 1024 samples | model_hf | at least 64 dBc | 68.70 | | | | |

The follower's drain buffer has rows of its own on the followers bench, a DC
sweep of both followers with an AC run of the buffer's loop and a start-up
transient.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| drain loop phase margin | at least 60 deg | 72.8 | 71.1 | 70.3 | 76.9 | 75.5 |
| drain start-up after the supply ramp | at most 100 ns | 24.5 | 38.3 | 35.5 | 15.3 | 14.9 |
| drop across the mode switch in base mode | at most 10 mV | 1.16 | 0.84 | 1.30 | 1.77 | 0.91 |
| top of src in high-frequency mode | at most 1.51 V | | 1.418 | | | |
| current source above Vdsat at the top, high-frequency mode | at least 0.1 V | | 0.154 | | | |

The power-on gate has rows of its own on the por bench: the bias cell and the
clock generator alone on a 10 us ramp to 1.71 V, 5 ns steps to 1.89 V and
back, a brown-out to 1.2 V, and a second copy on a 100 ns ramp. Its detector
also runs over ten fixed-seed mismatch samples at ss_cold, where it trips
highest.

| row | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| bias current when hf_on rises, against its final value | at least 95 % | 100.0 | 100.0 | 100.0 | 97.1 | 97.8 |
| hf_on toggles after start-up | at most 0 | 0 | 0 | 0 | 0 | 0 |
| detector's rising trip, 10 mismatch samples | at most 1.67 V | | 1.640 (worst) | | | |
| end of a 100 ns ramp until hf_on rises (no row) | | 521 ns | 731 ns | 685 ns | 366 ns | 380 ns |

The drawn core alone is judged by `signoff run signoff/vanth_core.toml`: DRC
in KLayout's and Magic's rules, LVS, extraction, and core_sfdr from the core
bench (both cores driven through the follower's output resistance at
9.6875 MHz in base mode, with the clock generator's phase timing and the bias
currents at tt from ideal sources).

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| core SFDR at 9.6875 MHz (extracted) | core | at least 64 dBc | 82.1 | 75.8 | 81.1 | 86.9 | 81.6 |

![Held-sample spectrum of the sfdr bench at tt](doc/sfdr_tt.png)

The spectrum above is the sfdr bench at tt with the extracted core. The
largest spur is the third harmonic, folded to bin 29. The third harmonic also
sets SFDR at the other corners. At ff_hot it comes mainly from the input
follower's output conductance (design notes), so the stretch row of 72 dBc is
missed there.

The lowest gate voltage is 0 V at t = 0, before the supply ramps. After the
ramp the gate stays at or above 59 mV at every corner (gate_floor_running). At the 1.89 V corners
the switch's gate still rises above vdd while it floats at the start of track,
and the largest terminal voltage (1.967 V at ff_cold) is on S3's drain to its
body. The design notes give the mechanism and the attempts made.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the
project. Its first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| `half_hold_phases_swapped.patch` | hld and hld_b swapped on the half's core instance | function_typical in `signoff/vanth.toml` |
| `follower_source_width_slip.patch` | the follower's current source drawn 4000 um wide in place of 400 um | model_sfdr in `signoff/vanth.toml` (37.6 dBc) |
| `follower_mode_switch_inverted.patch` | the follower's mode switch M3 driven by hf_on in place of hf_off, so it shorts the drain in high-frequency mode | drain_loop_stability in `signoff/vanth.toml` (the drain loop has no crossover at any corner) |
| `core_well_via_missing.patch` | the via from the switch's well ring to the well net left out of the layout | lvs in `signoff/vanth_core.toml` |

The width slip's 37.6 dBc (transistors 38.96 dBc) comes from the faults stage
of the CI run above.

## Use

Build the netlists and the layout, run the sfdr bench at tt and plot its
spectrum to `build/sfdr_tt.png`:

```
make sim
```

Run the Python tests, then `signoff run` on every configuration in `signoff/`,
then print what is still open:

```
make test
```

Both targets install the Python packages that they need into `build/venv`.
The other targets are these.

| target | what it does |
|---|---|
| `make netlist` | leaf-cell schematics to SPICE in `build/spice/` |
| `make layout` | the drawn core's GDS in `build/layout/` from `layout/vanth_core.tcl` |
| `make layout-png` | the layout picture `doc/vanth_core_layout.png` |
| `make followers` | DC sweep of both followers in both modes, the drain loop and its start-up, at the five corners |
| `make switches` | on-resistance of every switch at both ends of the swing, five corners, schematic |
| `make blocks` | clock phases and bias currents at the five corners |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`benches/crossings.toml`) |
| `make overdrive` | the stress bench with the pins driven to the rails, at the five corners and at ss 1.89 V 125 C |
| `make tolerance` | each bench's least-margin figure at its worst corner with KLU and with twice the maximum step, against copies at the former settings, and the sfdr bench at tt against a copy with reltol and the maximum step halved |
| `make model-check` | the model's self-checking Icarus testbench (also part of `make test`) |
| `make sweep` | SFDR against input frequency at tt in both modes: the model benches' 1024-sample sweeps to 40 MHz, the sfdr bench at 2.8125, 6.5625 and 9.6875 MHz, and the sfdr_hf bench at 9.6875, 19.6875, 29.6875 and 39.6875 MHz, plotted to `doc/sfdr_sweep.png` |
| `make amplitude` | SFDR against amplitude at tt in both modes at 9.6875 and 39.6875 MHz: the model benches' 64-sample records and the sfdr deck at 0, -3, -6 and -12 dBFS, plotted to `doc/sfdr_amplitude.png` |
| `make settle-png` | the settle bench at tt, plotted to `doc/settle_tt.png` |

The block targets, the crossings, the overdrive runs, the tolerance check,
the sweep and the plots are not part of CI.
Their last results are in the design notes.

## Tools

| tool | use |
|---|---|
| xschem | leaf-cell schematics to SPICE (`make netlist`) |
| Magic | the drawn core's layout from the kit's device generators (`make layout`), and extraction inside signoff |
| netgen, KLayout | LVS and DRC inside signoff, and the layout picture |
| ngspice 45 | every bench |
| Icarus Verilog 13 | the real-number model and its testbench |
| signoff | the project's sign-off: it runs the benches at every corner, judges each row, and checks the drawn core's DRC, LVS and extraction |
| Python 3 with numpy, scipy, matplotlib, pytest | the measurement package `measure/`, its tests and the plots, installed in `build/venv` |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models, xschem symbols and Magic's technology |

signoff ends with one verdict line. Only SIGNOFF PASS is signed off. A row of
the specification that fails while it is listed in `signoff/pending` gives
SIGNOFF OPEN, and any other failure SIGNOFF FAIL.

## Simulation cost

One whole-circuit clock cycle is 50 ns. The run-seconds are the ngspice wall
times of every run of a bench in one clean-clone CI run (`.ci/run` on a clean
clone of b15da6a, whose benches, model and configurations this commit keeps),
added up, as `make run-times` prints them from the run folders. Each run is
one ngspice thread, up to eight ran at once, and during the first part of the
CI run two to four more ngspice runs of a model study shared the 8 cores, so
the times are upper figures.

| bench | cycles a run | runs in CI | cycles in CI | run-seconds in CI | longest run |
|---|---|---|---|---|---|
| function | 21 | 5, 1 in high-frequency mode, and 1 for the planted phase swap | 147 | 346 | 64 s |
| sfdr | 68 | 5 + 10 mismatch | 1020 | 1669 | 145 s |
| sfdr_hf | 68 | 5 at 39.6875 MHz, 5 at 9.6875 MHz, 4 at 19.6875 and 29.6875 MHz, 10 mismatch | 1632 | 2574 | 143 s |
| thd | 68 | 1 | 68 | 90 | 90 s |
| settle | 11 | 5 in each mode | 110 | 288 | 37 s |
| stress | 45 | 5 in each mode | 450 | 742 | 102 s |
| mode_change | 3 x 22 | 5 | 335 | 413 | 88 s |
| mode_stress | 16 | 5 | 80 | 158 | 36 s |
| noise (its transient) | 9 | 1 | 9 | 17 | 17 s |
| stability (its transient) | 9 | 5 | 45 | 117 | 37 s |
| followers (one follower pair alone) | none | 5, and 5 for the planted mode switch | | 107 | 26 s |
| por (bias cell and clock generator alone, 17 us) | none | 5 + 10 mismatch | | 313 | 28 s |
| core (two cores alone, `signoff/vanth_core.toml`) | 68 | 5 | 340 | 281 | 60 s |
| model (base set: sfdr deck, both halves at 8.75 and 28.75 MHz at 0 and -6 dBFS in 20-cycle records, step and levels, noise transient, 19 Icarus records of 1024 samples and 14 of 64) | 172 | 1, and 1 for the planted width slip | 344 | 811 in 16 decks | 130 s (the bench 321 s, and 231 s for the slip) |
| model_hf (high-frequency set: the same with hf high and three tones, 13.75, 23.75 and 38.75 MHz, 12 Icarus records of 1024 samples and 12 of 64) | 212 | 1 | 212 | 491 in 10 decks | 120 s (the bench 259 s) |
| total | | | about 4790 | 8418 | |

The mode's rows add about 2,560 cycles to the 2,232 of base mode alone.

That CI run, with an empty HOME and `PATH=/usr/local/bin:/usr/bin:/bin`, took
1341 s on 8 cores, within the 30 minutes aimed at. `make test` starts every
configuration at once, the longest first. The spec check of `signoff run
signoff/vanth.toml` took 1041 s and the planted faults 237 s, and it ended
SIGNOFF OPEN, with sfdr_hf_nyquist open as `signoff/pending` lists it and
every other row met. `signoff run signoff/vanth_core.toml`, beside it, ended
SIGNOFF PASS. With the model bench split in two, the planted width slip
reruns the base set alone (321 run-seconds in 8 decks, against 576 in 11 for
both sets in the CI run of 23b5f72). The solver and step study (`make
tolerance`, design notes) gave each bench KLU and twice its former step where
its least-margin figure moved by less than a tenth of its margin.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the six leaf cells and the drawn core's schematic, xschem schematics and symbols |
| `layout/` | the Magic script that draws vanth_core |
| `netlist/` | the half and the top level, hand-written SPICE with estimated wire loads |
| `model/` | the real-number SystemVerilog model, its self-checking testbench and the record testbench that the model bench runs |
| `benches/` | ngspice decks (the model bench's own in `benches/model/`), and the crossings and sweep configurations |
| `measure/` | held-sample measurement (coherent FFT, settling, stress) and the model bench's fit |
| `scripts/` | plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of `measure/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design notes and the plots |
