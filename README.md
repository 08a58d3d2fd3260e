# gasket-biquad

gasket-biquad is a tunable second-order gm-C low-pass filter, a hard IP block on SKY130 for an optical-link transceiver. It band-limits the received-power and diagnostics path ahead of a monitor ADC. A 4-bit code trims its Butterworth cutoff to 4 MHz within 5 % at every corner. It runs from one supply of 1.1 V to 1.3 V over 0 °C to 70 °C, and because it sits beside a SerDes digital core, supply rejection is its most important figure.

Four level-shifter-mirror OTAs and two MIM capacitors form a two-integrator-loop biquad. OTA1 and OTA2 sit in parallel on (vin, vo), so each sees only the error between input and output. A binary pfet current-steering DAC on a fixed base current sets the OTA tail currents, so one code step moves the cutoff by about 7 %. Two unity-gain two-stage buffers with cascode compensation drive the 1 pF output load and the core's mid-rail reference.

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
| biquad_core | vdd vss vin vref vo itune | four ota_ls (OTA1 and OTA2 in parallel), C1 (6 units) and C2 (37 units), the tail diode; drawn in layout/ |
| ota_ls | vdd vss inp inn out ntail | level-shifter-mirror OTA, current out of `out` = gm (v(inp) − v(inn)) |
| tail_diode | itune vss | the diode that the sixteen OTA tail units copy |
| tune_dac | vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout | tuning DAC, bias distribution, enable |
| miller_buffer | vdd vss inp inn out ibias en | two-stage amplifier with cascode compensation, unity gain wired at the top |

| Pin | Use |
|---|---|
| vdd, vss | supply 1.2 V (1.1 V to 1.3 V) and ground |
| vin | input, centred on 0.6 V, from a 1 kohm source |
| vout | output, centred on 0.6 V, into a 1 pF sampling load; floats when en is low |
| vmid | 0.6 V mid-rail reference through 10 kohm; Cmid (6.6 pF) puts its corner near 2.4 MHz |
| iref | 10 uA reference drawn out of the pin |
| en | enable, active high; low stops every bias current (below 1 uA besides iref) |
| tune0..tune3 | cutoff code, tune0 is the LSB |

The circuits are hand-written SPICE in cells/, the benches plain ngspice decks in benches/. layout/biquad_core.py draws the core with klayout.db and takes every device size from cells/.

The datasheet for integrators is doc/datasheet.md: pins, operating conditions, the disabled state, the results table below, and the main curves.

## Results

Every figure below comes from the run `signoff run signoff/biquad.toml` and `signoff run signoff/core.toml` of this revision, made by .ci/run on a clean clone (9.5 minutes on eight cores). "Extracted" means that the core is the Magic extraction of its layout (capacitance only) while the tuning DAC, the buffers and the top level are schematics with junction areas and estimated wire loads. "Schematic" rows simulate no part of the layout. The worst value over the five corners is given with the corner where it occurs. Mismatch rows run 10 fixed-seed samples at tt unless they name another corner.

<!-- results begin: written by doc/results.py -->
<!-- results end -->

The rows that the specification marks as extracted (cutoff, DC gain, peaking, supply rejection at 100 kHz, noise) run on the extracted core, as every bench that holds the core does. ota_offset_mismatch reads 0.90 mV with the fixed seeds of this run, and 2.6 and 2.0 mV with `--seed 2` and `--seed 3`, so σ is near 2 mV. The `ota` bench also prints the plan's own stretch targets for one OTA at code 8: gain 47.4 to 50.4 dB against 52 dB, phase lag at 4 MHz 8.6 to 10.0° against 8°, and a systematic output current of 44 to 71 nA against 50 nA.

The search picks code 6 at tt, 11 at ss_hot, 2 at ff_cold, 6 at sf_cold and 5 at fs_cold, so four codes are spare at the slow end and two at the fast end. The supply current at code 15 at tt is 508 uA.

![Cutoff against tuning code](doc/cutoff_vs_code.png)

The plot shows the cutoff against code at each corner, from the same run's tune benches (extracted core). `make plots` redraws it.

The core layout measures 478 × 266 um, 127,096 um² (`biquad_core.area_um2` of `signoff run signoff/core.toml`). The array of 43 capacitor units of 16.8 um with its ring of dummies takes 29 % of it and the four OTAs 41 %. It is clean in Magic DRC and KLayout's DRC deck and matches its schematic in netgen LVS. The four OTAs form a 2 × 2 quad with common-centroid input pairs and interdigitated mirrors, each in its own guard ring. The sixteen tail units and their diode form one strip, common-centroid about the diode between the two rows of OTAs.

![Core layout](doc/biquad_core_layout.png)

Near the cutoff the filter compresses: a 100 mVpp tone at tt is passed with −6.5 dB at 4 MHz instead of −3 dB, with −25 dBc of THD, and with −22 dBc of THD at 2 MHz (doc/large_signal.rst, `make large-signal`, extracted core). OTA4 keeps one tail, for the reasons in the design notes. The crossings of the supply, temperature and passive ranges are recorded in doc/crossings.rst (`make crossings`, extracted core). Every row holds there but pair_vgs (0.41 to 0.50 V), which is open on signoff/pending, and the plan's own OTA stretch targets.

## Model

model/ota_ls.va is a Verilog-A model of ota_ls, compiled by OpenVAF. The `model` bench (benches/model.py) fits it at each corner: the large-signal and common-mode terms, output conductance, capacitances and noise from ota_ls alone, and gm with its dynamics (a mirror doublet and one pole) from the OTAs in place in the extracted core. It then runs the model filter, in which the four OTAs are the model and the DAC, the tail diode and both buffers stay on transistors, against the transistor filter at codes 0, 8 and 15 (row model_agreement). The model runs the sweeps that are too long for CI (`make model-sweeps`, doc/model_sweeps.rst). Its THD at 100 kHz, at 100 and 200 mVpp, lies within 2.1 dB of the transistors' at every corner; near the passband edge it reads up to 6.5 dB optimistic, as that document records.

## Use

`signoff` is a tool the project needs. It is installed on the design machine and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, then runs every bench once at tt and prints its figures |
| `make check` | runs pytest on the measurement code, builds the core layout, runs `signoff run signoff/biquad.toml` and `signoff run signoff/core.toml` whole, then prints signoff/pending; it fails on a test failure and on SIGNOFF FAIL or ERROR |
| `make layout` | draws the core into build/layout/biquad_core.gds; `make layout-png` redraws doc/biquad_core_layout.png from it |
| `make margins CORNER=ss_hot CODE=14` | lists VDS − VDSAT of every transistor of the whole circuit at one corner and code |
| `make plots` | redraws doc/cutoff_vs_code.png from the tune runs of the last `signoff run signoff/biquad.toml` |
| `make large-signal` | records gain and THD of 100 mVpp tones at 1, 2, 4 and 8 MHz at tt in doc/large_signal.rst |
| `make model` | compiles model/ota_ls.va with OpenVAF into build/model/ota_ls.osdi, which the model bench loads |
| `make model-sweeps` | runs the long sweeps on the fitted model at the five corners (THD against amplitude, tones to 10 MHz, cutoff against code beside the transistors) into doc/model_sweeps.rst; about 15 minutes |
| `make curves` | redraws the magnitude, supply-rejection and noise plots of doc/ from the last `signoff run signoff/biquad.toml` |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (benches/crossings.toml) and records them in doc/crossings.rst |

The machine's ngspice 45, OpenVAF, Magic, netgen and the sky130A kit under `$PDK_ROOT` are used as installed. The layout script runs in `$PYTHON_EXE`, which has the klayout module; .ci/run installs the klayout package from PyPI where it is missing. The other Python packages are numpy, scipy, matplotlib and pytest.

## Open items

signoff/pending lists every row that is still unmet, with its best figure and reason, and `make pending` prints it.

doc/design_review.rst holds the review of the plan and of the first cut with the run that covers each case, and doc/design_notes.rst each design failure met so far with its cause and fix.
