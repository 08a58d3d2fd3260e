# gasket-biquad datasheet

gasket-biquad is a tunable second-order gm-C low-pass filter, a hard IP block on SKY130. It band-limits the received-power and diagnostics path of an optical-link transceiver ahead of a monitor ADC. A 4-bit code trims its Butterworth cutoff to 4 MHz within 5 % at every corner, and its supply rejection is held high because it sits beside a SerDes digital core.

## Block diagram

```
 vmid ─(10k)─┬─ Cmid 6.6 pF to vss
             └─▶ reference buffer ─▶ vref ───────────┐
                                                     ▼
 vin ──(1k)──────────────────────────▶ biquad core ─▶ vo ─▶ output buffer ─▶ vout ── 1 pF
                                        ▲ itune
 iref 10 uA, en, tune0..3 ─▶ tuning DAC and bias ─▶ ibref, ibout
```

The core is a two-integrator-loop biquad of four level-shifter-mirror OTAs (ota_ls) and two MIM capacitors (C1, 6 units, and C2, 37 units, of 16.8 um). OTA1 and OTA2 sit in parallel on vin and vo and charge C1 at node vx, OTA4 damps vx, and OTA3 integrates vx onto C2 at vo. The sixteen tail units of the OTAs copy one diode, which the tuning DAC feeds with a fixed base current plus a binary-weighted part, so every OTA's gm follows the code. Two unity-gain two-stage buffers with cascode compensation drive the 1 pF load and the core's mid-rail reference.

## Pins

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 1.1 V to 1.3 V, 1.2 V nominal | analog supply |
| vss | supply | 0 V | ground and substrate |
| vin | input | 0.6 V common mode, 100 mVpp in specification, up to 400 mVpp recorded | signal input, from a 1 kohm source |
| vout | output | 0.6 V common mode | filtered output into a 1 pF sampling load |
| vmid | input | 0.6 V through 10 kohm | mid-rail reference; Cmid puts its corner near 2.4 MHz |
| iref | input | 10 uA drawn out of the pin | bias reference |
| en | input | CMOS level to vdd | enable, active high |
| tune0..tune3 | input | CMOS level to vdd | cutoff code, tune0 is the LSB |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.1 V to 1.3 V |
| Temperature | 0 °C to 70 °C |
| Input source impedance | 1 kohm |
| Output load | 1 pF |
| Reference current | 10 uA |
| Corners signed off | tt (1.2 V, 27 °C), ss_hot (1.1 V, 70 °C), ff_cold (1.3 V, 0 °C), sf_cold and fs_cold (1.1 V, 0 °C) |

## Disabled state

With en low the tuning DAC stops every bias current: the OTA tails are held at vss, both buffers are off and vout is not driven. The supply current is then below 1 uA besides the 10 uA of iref, up to 0.90 uA at fs, 70 °C and 1.3 V (rows powerdown, powerdown_hot and powerdown_fs_hot). After en rises with the supply, vout settles within 1 % in 20 us (row startup).

## Tuning

The integrator gm and so the cutoff rise by about 7 % a code. An integrator picks the code whose cutoff lies nearest 4 MHz at its own corner, for example by a one-time trim against a test tone. In the run below the search chose code 6 at tt, 11 at ss_hot, 2 at ff_cold, 6 at sf_cold and 5 at fs_cold.

![Cutoff against tuning code at five corners, extracted core](cutoff_vs_code.png)

![Magnitude at the best code at tt against an ideal 4 MHz Butterworth, extracted core](magnitude_tt.png)

## Results

Every row of the specification and every row of the project's own is listed with its limit, its worst figure over the corners it is judged at, that corner, and what simulated it. "Extracted" means the core's Magic extraction (capacitance only) with the DAC, the buffers and the top level as schematics with junction areas and estimated wire loads. "Schematic" rows hold no part of the layout. "Model against extracted" is the Verilog-A model filter against the extracted transistors. Mismatch rows run 10 fixed-seed samples. Stretch rows gate nothing. A row still unmet is shown as missed with its reason from signoff/pending.

<!-- results begin: written by doc/results.py -->
<!-- results end -->

![Supply rejection against frequency at five corners, extracted core](psrr_vs_frequency.png)

![Output noise density at five corners, extracted core](noise_density.png)

## Linearity

THD at 100 kHz grows with amplitude, and near the cutoff the filter compresses, because vx swings by about twice the input there. The model's sweeps over amplitude and tone frequency at five corners are recorded in model_sweeps.rst, with the transistors' own points at tt beside them. The tones of 100 mVpp at 1, 2, 4 and 8 MHz on the transistors are in large_signal.rst.

![THD against amplitude at 100 kHz, model at five corners and transistor points at tt](thd_vs_amplitude.png)

## Model

model/ota_ls.va is a Verilog-A model of ota_ls for OpenVAF (`make model` builds build/model/ota_ls.osdi). Its card is fitted at each corner by the model bench (benches/model.py, `signoff sim signoff/biquad.toml model --corner tt`), which writes it as model_params.spice in its run folder. The model holds the OTA's output current against its differential input (a tanh with the fitted third-order term and a second-order term), against its input common mode, gm against the tail current, the gm dynamics as a mirror doublet and one pole taken from the OTAs in the drawn core, output conductance and compliance, input and output capacitance, and input-referred white and 1/f noise. The buffers, the DAC and the tail diode stay on transistors in the model filter. The model's cutoff agrees with the extracted transistors at codes 0, 8 and 15 within the model_agreement row in the table above.

## Layout

The core measures 478 × 266 um, 127,096 um² (biquad_core.area_um2, `signoff run signoff/core.toml`). It is clean in Magic DRC and matches its schematic in netgen LVS. The four OTAs form a 2 × 2 quad with common-centroid input pairs and interdigitated mirrors, each in its own guard ring. The sixteen tail units and their diode form one common-centroid strip, and C1 and C2 share one array of unit capacitors with a ring of dummies.

![Core layout](biquad_core_layout.png)
