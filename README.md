# gasket-biquad

gasket-biquad is a tunable second-order gm-C low-pass filter, a hard IP block on SKY130 for an optical-link transceiver. It band-limits the received-power and diagnostics path ahead of a monitor ADC. A 4-bit code trims its Butterworth cutoff to 4 MHz within 5 % at every corner. It runs from one supply of 1.1 V to 1.3 V over 0 °C to 70 °C, and because it sits beside a SerDes digital core, supply rejection is its most important figure.

Four level-shifter-mirror OTAs and two MIM capacitors form a two-integrator-loop biquad. A binary pfet current-steering DAC on a fixed base current sets the OTA tail currents, so one code step moves the cutoff by about 7 %. Two unity-gain two-stage Miller buffers drive the 1 pF output load and the core's mid-rail reference.

## Block diagram

```
 vmid ─(10k, bench)─┬─ Cmid to vss
                    └─▶ ref buffer ─▶ vref ──────────────┐
                                                         ▼
 vin ──(1k, bench)──────────────────────▶ biquad core ─▶ vo ─▶ out buffer ─▶ vout ── 1 pF
                                           ▲ itune
 iref (10 uA), en, tune0..3 ─▶ tuning DAC and bias ─▶ ibref, ibout
```

| Cell | Ports | Contents |
|---|---|---|
| gasket_biquad | vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3 | top level, Cmid, estimated wire loads |
| biquad_core | vdd vss vin vref vo itune | four ota_ls, C1 (6 units) and C2 (16 units), the tail diode |
| ota_ls | vdd vss inp inn out ntail | level-shifter-mirror OTA, current out of `out` = gm (v(inp) − v(inn)) |
| tune_dac | vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout | tuning DAC, bias distribution, enable |
| miller_buffer | vdd vss inp inn out ibias en | two-stage Miller amplifier, unity gain wired at the top |

| Pin | Use |
|---|---|
| vdd, vss | supply 1.2 V (1.1 V to 1.3 V) and ground |
| vin | input, centred on 0.6 V, from a 1 kohm source |
| vout | output, centred on 0.6 V, into a 1 pF sampling load |
| vmid | 0.6 V mid-rail reference through 10 kohm |
| iref | 10 uA reference drawn out of the pin |
| en | enable, active high |
| tune0..tune3 | cutoff code, tune0 is the LSB |

The circuits are hand-written SPICE in cells/, the benches plain ngspice decks in benches/.

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads, no layout extracted) in the run `signoff run signoff/biquad.toml` of this revision. The worst value over the five corners is given with the corner where it occurs. Mismatch rows run 10 fixed-seed samples at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, rejection 400 kHz against 20 MHz | ≥ 20 dB | 32.1 dB | tt | met |
| function | ≥ 20 dB | 28.2 dB | ff_cold | met |
| cutoff at the best code | 3.8 to 4.2 MHz | 3.95 to 4.03 MHz | sf_cold, ss_hot | met |
| code_step | ≤ 8 % | 7.08 % | ff_cold | met |
| dc_gain | ±0.5 dB | −0.061 dB | ss_hot | met |
| peaking | ≤ 0.5 dB | 0.10 dB | ff_cold | met |
| psrr_100k | ≥ 30 dB | 32.1 dB | ss_hot | met |
| psrr_1m (stretch) | ≥ 30 dB | 27.6 dB | ss_hot | missed |
| thd, 100 mVpp at 100 kHz | ≤ −40 dBc | −39.7 dBc | ff_cold | unmet, pending |
| thd_200mvpp (stretch) | ≤ −40 dBc | −29.6 dBc | ff_cold | missed |
| noise, 10 kHz to 10 MHz | ≤ 250 uV | 138 uV | ff_cold | met |
| pm_ref_buffer | ≥ 55° | 56.7° | ff_cold | met |
| pm_out_buffer | ≥ 55° | 74.8° | ff_cold | met |
| startup | ≤ 20 us | 12.0 us | ss_hot | met |
| supply_current | ≤ 600 uA | 469 uA | tt | met |
| model_agreement | ≤ 3 % | no model yet | | not built, pending |
| cutoff_mismatch | 3.8 to 4.2 MHz | 3.92 to 4.07 MHz | tt | met |
| dc_gain_mismatch | ±0.5 dB | −0.30 dB | tt | met |
| peaking_mismatch | ≤ 0.5 dB | 0.26 dB | tt | met |
| psrr_100k_mismatch | ≥ 30 dB | 49.1 dB | tt | met |
| thd_mismatch | ≤ −40 dBc | −29.9 dBc, 6 of 10 over | tt | unmet, pending |
| code_step_mismatch (own row) | ≤ 8 % | 6.96 % | tt | met |
| ota_offset_mismatch (own row) | σ ≤ 0.45 mV | 2.24 mV | tt | unmet, pending |

The rows that the specification marks as extracted (cutoff, DC gain, peaking, PSRR at 100 kHz, noise) have run on the schematic only, because the core layout is not built yet.

The `ota` bench runs one OTA biased as in the core at code 8 and prints the plan's targets as stretch rows. Its gain is 45.8 to 50.5 dB against the plan's 52 dB, its phase lag at 4 MHz 8.7 to 10.1° against 8°, and its systematic output offset within ±39 nA.

![Cutoff against tuning code](doc/cutoff_vs_code.png)

The plot shows the cutoff against code at each corner, from the same run's tune benches (schematic). doc/plot_cutoff.py draws it from a run with `make plots`. At tt the search picks code 6 (3.98 MHz). ss_hot needs code 14 and ff_cold code 2, so one spare code is left at the slow end and two at the fast end.

## Use

`signoff` is a tool the project needs. It is installed on the design machine and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, then runs every bench once at tt and prints its figures |
| `make check` | runs pytest on the measurement code, then `signoff run signoff/biquad.toml` whole, then prints signoff/pending; it fails on a test failure and on SIGNOFF FAIL or ERROR |
| `make margins CORNER=ss_hot CODE=14` | lists VDS − VDSAT of every transistor of the whole circuit at one corner and code |
| `make plots` | redraws doc/cutoff_vs_code.png from the last signoff run |

The machine's ngspice 45 and the sky130A kit under `$PDK_ROOT` are used as installed. The Python packages are numpy, scipy, matplotlib and pytest. `make check` takes about six minutes on eight cores.

## Not built yet

These parts of the specification are not built yet. Each stands on signoff/pending:

- the Verilog-A OTA model compiled by OpenVAF, its model bench and the `model_agreement` row, and the long amplitude and code sweeps that the model runs,
- the klayout.db layout of biquad_core with Magic DRC, netgen LVS and the extracted core in every bench,
- the three planted faults (the Miller capacitor, an OTA slip seen by the model, a layout slip seen by LVS),
- the runs outside CI at the crossing corners,
- the datasheet, which also needs the layout's area.

doc/design_review.rst holds the review of the plan with the run that covers each case, and doc/design_notes.rst each design failure met so far with its cause and fix.
