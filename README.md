# VANTH

VANTH is a differential track-and-hold front end for the 12-bit ADC of an
industrial ultrasonic flow-meter and vibration-monitoring chip, in SKY130 at
1.8 V. It samples 1 Vpp differential, arriving through 1 kOhm per side, at
20 MS/s. Each half buffers its pin with a PMOS source follower and samples the
follower's output onto 2 pF through a PMOS switch. A switched-capacitor
bootstrap holds the switch's gate a constant voltage below its source, and a
back-gate follower drives the switch's n-well from the source while it tracks.
In hold the gate and the well return to vdd.

```
            1 kOhm
  vinp ───/\/\/──┬──► vanth_follower ──src──┬──────── vanth_switch ─────┬──► outp
                 │   (pfet_01v8_lvt,        │          gate │  │ well   │
                2 pF  body on src)          │               │  │       2 pF hold
                pad                         ├─► vanth_bootstrap  │      (MIM)
                                            │   (Cb 10 pF, S3-S7,│
                                            │    reference diode)│
                                            └─► vanth_wellbuf ───┘
                                                (OTA follower, S1, S2)

  vinn ── the same half ──────────────────────────────────────────────────► outn

  clk ──► vanth_clkgen ──► trk trk_b hld hld_b well_b   (both halves)
          vanth_bias   ──► vbp vbn refa refb            (both halves)
```

## Results

Every figure below comes from the schematic, with every block as
transistors, junction areas on every device and the estimated wire loads of
`netlist/`. Each was printed by `signoff sim signoff/vanth.toml BENCH
--corner CORNER` on the sources of this commit, and `signoff run` in CI gave
the same worst figures. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V,
-40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C). Rows that are
still missed are listed in `signoff/pending`.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| held gain | function | 0.8 to 1.0 V/V | 0.944 | 0.947 | 0.944 | 0.938 |
| SFDR at 9.6875 MHz | sfdr | at least 64 dBc | 77.4 | 81.7 | 73.7 | 70.0 |
| SFDR, 10 mismatch samples | sfdr | at least 64 dBc | 77.2 (worst) | | | |
| THD at 1.5625 MHz | thd | at most -68 dB | -83.0 | | | |
| settling after a full-scale step | settle | at most 0.25 mV | 0.099 | 0.107 | 0.087 | 0.171 |
| largest terminal voltage | stress | at most 1.98 V | 1.868 | 1.800 | 1.780 | 1.954 |
| largest forward bias | stress | at most 0.3 V | 0.160 | 0.184 | 0.113 | 0.068 |
| lowest gate voltage | stress | at least 0 V | 0 | 0 | 0 | 0 |
| Cb at cycle 10 against cycle 40 | stress | at most 2 % | 0.069 | 0.049 | 0.163 | 0.128 |
| sampled noise (estimate from .noise) | noise | at most 110 uV rms | 69.9 | 54.8 | 75.6 | 68.8 |
| power | function | at most 12.5 mW | 4.72 | 3.55 | 3.60 | 6.10 |
| well buffer phase margin | stability | at least 60 deg | 97.1 | 111.2 | 98.7 | 93.2 |
| held value at t_valid (4.5 ns) | function | at most 0.12 mV | 0.020 | 0.023 | 0.021 | 0.024 |
| phase chain to a settled well | function | at most 4.5 ns | 3.36 | 3.94 | 4.15 | 2.88 |

![Held-sample spectrum of the sfdr bench at tt](doc/sfdr_tt.png)

The spectrum above is the sfdr bench at tt on the schematic. The largest spur
is the third harmonic, folded to bin 29, and the second harmonic stays below
-118 dBc. The third harmonic also sets SFDR at the other corners. At ff_hot
it comes mainly from the input follower's output conductance (design notes).

The lowest gate voltage is 0 V at t = 0, before the supply ramps. After the
ramp the gate stays at or above 64 mV at every corner, ff_cold included. The
stress bench also gives 1.961 V at ff_cold and 1.957 V at ss 1.89 V 125 C
for the largest terminal voltage. At the 1.89 V corners the switch's gate
still rises 51 to 71 mV above vdd while it floats at the start of track. The
design notes give the mechanism and the attempts made.

## Use

Build the netlists, run the sfdr bench at tt and plot its spectrum to
`build/sfdr_tt.png`:

```
make sim
```

Run the Python tests, then `signoff run` on every configuration in `signoff/`,
then print what is still open:

```
make test
```

Both targets install the Python packages that they need. `make followers`
(DC sweep of both followers), `make switches` (on-resistance of every switch
at both ends of the swing) and `make blocks` (clock phases and bias currents)
run block benches at the four corners. Their last results are in the design
notes.

## Tools

| tool | use |
|---|---|
| xschem | leaf-cell schematics to SPICE (`make netlist`) |
| ngspice 45 | every bench |
| signoff | the project's sign-off: it runs the benches at every corner and judges each row |
| Python 3.11 with numpy, scipy, matplotlib, pytest | the measurement package `measure/`, its tests and the plots |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models and xschem symbols |

signoff ends with one verdict line. Only SIGNOFF PASS is signed off. While
rows are listed in `signoff/pending` the verdict is SIGNOFF OPEN.

## Simulation cost

One whole-circuit clock cycle is 50 ns. The run times are those of one
`signoff sim` run at tt on one ngspice thread, with other runs sharing the
machine's cores, so they are upper figures.

| bench | cycles a run | runs in CI | cycles in CI | run time at tt |
|---|---|---|---|---|
| function | 21 | 4 | 84 | 17 s |
| sfdr | 68 | 4 + 10 mismatch | 952 | 25 s |
| thd | 68 | 1 | 68 | 29 s |
| settle | 11 | 4 | 44 | 14 s |
| stress | 45 | 4 | 180 | 30 s |
| noise (its transient) | 9 | 1 | 9 | 9 s |
| stability (its transient) | 9 | 4 | 36 | 10 s |
| total | | | 1373 | |

A whole CI run (`.ci/run` on a clean clone with an empty HOME) took 111 s on
8 cores, of which the spec check of `signoff run` took 98 s. It printed the
same worst figures as the table above and ended SIGNOFF OPEN, with
device_voltage and model_agreement open.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the six leaf cells, xschem schematics and symbols |
| `netlist/` | the half and the top level, hand-written SPICE with estimated wire loads |
| `benches/` | ngspice decks |
| `measure/` | held-sample measurement (coherent FFT, settling, stress) |
| `scripts/` | plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of `measure/`, with their inputs in `tests/cases/` |
| `doc/` | design review and design notes |
