# gasket-biquad datasheet

gasket-biquad is a tunable second-order gm-C low-pass filter, a hard IP block on SKY130. It band-limits the received-power and diagnostics path of an optical-link transceiver ahead of a monitor ADC. A 4-bit code, picked at each corner, trims its Butterworth cutoff to 4 MHz within 5 % at every corner, and its supply rejection is held high because it sits beside a SerDes digital core.

## Block diagram

```
 vmid ─(10k)─┬─ Cmid 6.6 pF to vss
             └─▶ reference buffer ─▶ vref ───────────┐
                                                     ▼
 vin ──(1k)──────────────────────────▶ biquad core ─▶ vo ─▶ output buffer ─▶ vout ── 1 pF
                                        ▲ itune
 iref 10 uA, en, tune0..3 ─▶ tuning DAC and bias ─▶ ibref, ibout
```

The core is a two-integrator-loop biquad of four level-shifter-mirror OTAs (ota_ls) and two MIM capacitors (C1, 6 units, and C2, 37 units, of 16.8 um). OTA1 and OTA2 sit in parallel on vin and vo and charge C1 at node vx, OTA4 damps vx, and OTA3 integrates vx onto C2 at vo. The sixteen tail units of the OTAs copy one diode, which the tuning DAC feeds with a fixed base current plus a binary-weighted part, so every OTA's gm follows the code. Two unity-gain two-stage Miller buffers drive the 1 pF load and the core's mid-rail reference. The output buffer folds its input pair into an nfet mirror that drives an nfet output device against a pfet load whose gate is held to vdd, so the supply reaches vout only through the load's drain capacitance. The reference buffer keeps cascode compensation with a small second stage sized for the two vref gates.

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

With en low the tuning DAC stops every bias current: the OTA tails are held at vss, both buffers are off and vout is not driven. The supply current is then below 1 uA besides the 10 uA of iref, up to 0.95 uA at fs, 70 °C and 1.3 V (rows powerdown, powerdown_hot and powerdown_fs_hot). After en rises with the supply, vout settles within 1 % in 20 us (row startup).

## Tuning

The integrator gm and so the cutoff rise by about 7 % a code. The OTA input pairs run in weak inversion on a fixed tail current, so the cutoff falls as the temperature rises and moves with the supply, and the code whose cutoff lies nearest 4 MHz moves with them. The code must therefore be picked at the operating temperature and supply, and picked again when they move: a code held from one trim does not keep the cutoff within 5 % over the temperature range. At tt, for example, code 6 gives 4.01 MHz at 27 °C and 1.2 V, but 3.61 MHz at 70 °C and 1.1 V and 4.26 MHz at 0 °C and 1.3 V, where codes 8 and 5 lie nearest 4 MHz (extracted blocks, `signoff sim signoff/biquad.toml tune --corner tt` on a945d93, with `--at temp=0,70 --at vdd=1.1,1.3` for the other conditions). In the run below the search chose code 6 at tt, 11 at ss_hot, 3 at ff_cold, 5 at sf_cold and 6 at fs_cold.

![Cutoff against tuning code at five corners, extracted](cutoff_vs_code.png)

![Magnitude at the best code at tt against an ideal 4 MHz Butterworth, extracted](magnitude_tt.png)

## Results

Every row of the specification and every row of the project's own is listed with its limit, its worst figure over the corners it is judged at, that corner, and what simulated it. "Extracted" means the Magic extraction (capacitance only) of every block the bench holds: the core, the tuning DAC and both buffers, with the top level as a schematic with Cmid and the top cell's own wiring taken from the whole extraction. "Whole extraction" means the flat extraction of the whole drawn macro, rings and routes included, which the top configuration simulates. A row that names blocks says which are extracted and which are schematics. "Model against extracted" is the Verilog-A model filter against the extracted transistors. Mismatch rows run 10 fixed-seed samples. Stretch rows gate nothing. A row still unmet is shown as missed with its reason from signoff/pending.

<!-- results begin: written by doc/results.py -->
Run: signoff run on every configuration in signoff/ (biquad, core, dac, buffer, refbuf, top, crossings) of commit 6ab9616, made by .ci/run on a clean clone with an empty HOME on 2026-12-26 (21 minutes on eight cores and 127 CPU-minutes in all, of which the seven configurations took 119). Every block that a bench holds is extracted unless the row says otherwise, and the top configuration's rows are judged on the whole extraction. That run ended SIGNOFF OPEN biquad, with only the rows on signoff/pending unmet and both planted faults caught, and SIGNOFF PASS core, dac, buffer, refbuf, top and crossings

| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| function_typical: Whole filter passes 400 kHz and rejects 20 MHz, typical corner | at least 20 dB | 39.479 dB | tt | extracted | met |
| function: Whole filter passes 400 kHz and rejects 20 MHz | at least 20 dB | 34.908 dB | ff_cold | extracted | met |
| cutoff: Cutoff at the best code, extracted | at least 3.8, at most 4.2 MHz | 4.1117 MHz | ff_cold | extracted | met |
| code_step: Largest cutoff step between adjacent codes | at most 8 % | 7.5009 % | ff_cold | extracted | met |
| dc_gain: DC gain at the best code, extracted | at least -0.5, at most 0.5 dB | -0.018132 dB | ss_hot | extracted | met |
| peaking: Passband peaking at the best code, extracted | at most 0.5 dB | 0.05219 dB | ff_cold | extracted | met |
| psrr_100k: Supply to output rejection at 100 kHz, extracted | at least 30 dB | 53.884 dB | fs_cold | extracted | met |
| psrr_1m: Supply to output rejection at 1 MHz | at least 30 dB | 44.902 dB | fs_cold | extracted | met (stretch) |
| thd: THD, 100 mVpp at 100 kHz | at most -40 dBc | -58.595 dBc | fs_cold | extracted | met |
| thd_200mvpp: THD, 200 mVpp at 100 kHz | at most -40 dBc | -47.994 dBc | fs_cold vpp=0.2 | extracted | met (stretch) |
| noise: Integrated output noise, 10 kHz to 10 MHz, from .noise, extracted | at most 250 uV | 79.457 uV | ss_hot | extracted | met |
| pm_ref_buffer: Phase margin of the reference buffer with its real load | at least 55 deg | 104.16 deg | fs_cold | extracted | met |
| pm_out_buffer: Phase margin of the output buffer with its real load | at least 55 deg | 65.353 deg | ff_cold | extracted | met |
| startup: Output within 1% of its final DC value after a 10 us supply ramp with enable | at most 20 us | 12.899 us | ss_hot | extracted | met |
| supply_current: Supply current at the best code | at most 600 uA | 396.77 uA | tt | extracted | met |
| model_agreement: Model cutoff against the transistors, worst of codes 0, 8 and 15 | at most 3 % | 2.04 % | fs_cold | model against extracted | met |
| cutoff_mismatch: Cutoff at the best code, with mismatch | at least 3.8, at most 4.2 MHz | 3.9068 MHz | tt sample 7 | extracted | met |
| dc_gain_mismatch: DC gain at the best code, with mismatch | at least -0.5, at most 0.5 dB | -0.057699 dB | tt sample 4 | extracted | met |
| peaking_mismatch: Passband peaking at the best code, with mismatch | at most 0.5 dB | 0.072973 dB | tt sample 10 | extracted | met |
| psrr_100k_mismatch: Supply rejection at 100 kHz, with mismatch | at least 30 dB | 49.583 dB | tt sample 8 | extracted | met |
| thd_mismatch: THD, 100 mVpp at 100 kHz, with mismatch | at most -40 dBc | -59.633 dBc | tt sample 8 | extracted | met |
| stopband: Least attenuation from 50 MHz to 1 GHz at the best code | at least 40 dB | 45.015 dB | ff_cold | extracted | met |
| code_step_mismatch: Largest cutoff step between adjacent codes, with mismatch | at most 8 % | 7.7238 % | tt sample 5 | extracted | met |
| q_window: Q at the best code | at least 0.7, at most 0.78 | 0.75655 | ff_cold | extracted | met |
| peaking_mismatch_ff_cold: Passband peaking at the best code, with mismatch, ff_cold | at most 0.5 dB | 0.14029 dB | ff_cold sample 10 | extracted | met |
| thd_mismatch_fs_cold: THD, 100 mVpp at 100 kHz, with mismatch, fs_cold | at most -40 dBc | -47.356 dBc | fs_cold sample 8 | extracted | met |
| pair_vgs: Input pair VGS at the 0.6 V common mode, code 8, fs_cold | at most 0.4 V | 0.50557 V | fs_cold | extracted tune_dac, schematic ota_ls, tail_diode | missed; pending: 0.506 V at fs_cold against 0.40 V; a shorter pair gains nothing, a doubled pair 25 mV and a fifth less tail current 10 mV (three attempts in the design notes); THD at fs_cold with mismatch is met |
| psrr_100k_goal: Supply rejection at 100 kHz, with margin over the specification's 30 dB | at least 40 dB | 53.884 dB | fs_cold | extracted | met (stretch) |
| psrr_wide: Least supply rejection from vdd to vout, 1 MHz to 1 GHz, at the best code | at least 20 dB | 29.232 dB | fs_cold | extracted | met |
| psrr_wide_vo: Least supply rejection from vdd to vo, 1 MHz to 1 GHz, the core's share of the output's budget | at least 30 dB | 30.121 dB | fs_cold | extracted | met (stretch) |
| noise_budget: Integrated output noise, 10 kHz to 10 MHz, within the filter's own budget | at most 100 uV | 79.457 uV | ss_hot | extracted | met |
| output_offset: Output offset vout - vin at DC, 3 sigma about the mean, with mismatch | at most 10 mV | 10.63 mV | tt, 3sigma of 10 samples | extracted | missed (stretch); pending: output_offset 10.6 mV at 3 sigma over ten samples at tt (stretch, at most 10; between 7.96 and 13.1 mV as each redrawn layout met the fixed seeds in a new device order: 11.4 mV before the output buffer's Miller capacitor was enlarged, 10.5 mV before the blocks were packed, 10.9 mV before the output buffer's redesign, 13.1 mV before the tail capacitors); five attempts in the design notes (attempts on the output offset) reach 6.83 mV only with the OTA mirrors at four times their area, which needs a new capacitor ratio and leaves a code step of 8.03 % at fs_cold |
| powerdown: Supply current with enable low, less the bench's 10 uA reference | at most 1 uA | 0.01708 uA | fs_cold | extracted | met |
| powerdown_fs_hot: Supply current with enable low, less the bench's reference, fs at 70 C and 1.3 V | at most 1 uA | 0.94756 uA | fs_cold temp=70 vdd=1.3 | extracted | met |
| powerdown_hot: Supply current with enable low, less the bench's reference, ff at 70 C | at most 1 uA | 0.27115 uA | ff_cold temp=70 | extracted | met |
| supply_code15: Supply current at code 15, the highest | at most 600 uA | 472.24 uA | tt | extracted | met (stretch) |
| buffer_psrr_100k: Supply rejection of one buffer in unity gain at 100 kHz | at least 46 dB | 55.071 dB | fs_cold | extracted | met |
| ota_supply: OTA input-referred supply sensitivity at 100 kHz, code 8 | at most 2.5 mV/V | 0.29448 mV/V | ff_cold | extracted tune_dac, schematic ota_ls, tail_diode | met |
| ota_gain: OTA DC gain, gm times output resistance, code 8 | at least 52 dB | 47.35 dB | ss_hot | extracted tune_dac, schematic ota_ls, tail_diode | missed (stretch); pending: the ota bench misses the plan's own stretch targets: ota_gain 47.4 dB at ss_hot (52), ota_phase_lag 9.92 deg at ss_hot (8), ota_gm_code15 211 uS at ss_hot (303, set for the first cut's capacitors) and ota_gm_ratio 1.85 at sf_cold (2.0); the attempts in the design notes (attempts on the OTA targets at code 8) reach 53.7 dB with longer cascodes at the cost of lag, supply rejection and code step, 8.25 deg with a smaller nfet shifter, and a ratio of 1.875 |
| ota_phase_lag: Phase lag of the OTA transconductance at 4 MHz, code 8 | at most 8 deg | 9.9236 deg | ss_hot | extracted tune_dac, schematic ota_ls, tail_diode | missed (stretch); pending: the ota bench misses the plan's own stretch targets: ota_gain 47.4 dB at ss_hot (52), ota_phase_lag 9.92 deg at ss_hot (8), ota_gm_code15 211 uS at ss_hot (303, set for the first cut's capacitors) and ota_gm_ratio 1.85 at sf_cold (2.0); the attempts in the design notes (attempts on the OTA targets at code 8) reach 53.7 dB with longer cascodes at the cost of lag, supply rejection and code step, 8.25 deg with a smaller nfet shifter, and a ratio of 1.875 |
| ota_gm_code0: OTA gm at code 0, low enough to reach the lowest cutoff | at most 164 uS | 128.96 uS | ff_cold | extracted tune_dac, schematic ota_ls, tail_diode | met (stretch) |
| ota_gm_code15: OTA gm at code 15, high enough to reach the highest cutoff | at least 303 uS | 210.57 uS | ss_hot | extracted tune_dac, schematic ota_ls, tail_diode | missed (stretch); pending: the ota bench misses the plan's own stretch targets: ota_gain 47.4 dB at ss_hot (52), ota_phase_lag 9.92 deg at ss_hot (8), ota_gm_code15 211 uS at ss_hot (303, set for the first cut's capacitors) and ota_gm_ratio 1.85 at sf_cold (2.0); the attempts in the design notes (attempts on the OTA targets at code 8) reach 53.7 dB with longer cascodes at the cost of lag, supply rejection and code step, 8.25 deg with a smaller nfet shifter, and a ratio of 1.875 |
| ota_gm_ratio: OTA gm at code 15 over code 0, the tuning range | at least 2 | 1.8491 | sf_cold | extracted tune_dac, schematic ota_ls, tail_diode | missed (stretch); pending: the ota bench misses the plan's own stretch targets: ota_gain 47.4 dB at ss_hot (52), ota_phase_lag 9.92 deg at ss_hot (8), ota_gm_code15 211 uS at ss_hot (303, set for the first cut's capacitors) and ota_gm_ratio 1.85 at sf_cold (2.0); the attempts in the design notes (attempts on the OTA targets at code 8) reach 53.7 dB with longer cascodes at the cost of lag, supply rejection and code step, 8.25 deg with a smaller nfet shifter, and a ratio of 1.875 |
| ota_offset: OTA output offset current with no mismatch, code 8 | at least -50, at most 50 nA | 48.802 nA | ff_cold | extracted tune_dac, schematic ota_ls, tail_diode | met (stretch) |
| ota_offset_mismatch: Sigma of one OTA's input-referred offset, with mismatch, code 8 | at most 0.45 mV | 1.3277 mV | tt, sigma of 10 samples | extracted tune_dac, schematic ota_ls, tail_diode | missed; pending: 1.33 mV sigma of one OTA's input offset at tt with the fixed seeds (0.90 mV before the tail capacitors moved the device order; 2.06 mV over 100 samples) against 0.45 mV; five attempts in the design notes (attempts on the OTA's random offset) reach 0.51 mV at best, with every device at four times its area and 19.5 to 22 degrees of lag at 4 MHz; the pfet mirrors carry 62 % of the variance and their poles set the lag |
| ota_alone_vs_core: gm of ota_ls alone against the OTAs in the drawn core, code 8 | at most 2 % | 0.629 % | fs_cold | schematic against extracted | met |
| core_peaking: Passband peaking of the extracted core alone, at the tail current of code 8 | at most 0.5 dB | 0.11223 dB | ff_cold | extracted | met |
| dac_step: Largest step of itune between adjacent codes, extracted DAC into the tail diode | at most 8 % | 7.7741 % | sf_cold | extracted | met |
| buffer_pm: Phase margin of the extracted output buffer with 1 pF and its vout wiring | at least 55 deg | 64.941 deg | ff_cold | extracted | met |
| buffer_psrr_wide: Least supply rejection of the buffer in unity gain, 1 MHz to 1 GHz, with 1 pF, its vout wiring and the DAC's bias copy | at least 26 dB | 30.574 dB | ss_hot | extracted | met |
| buffer_gain_margin: Gain margin of the buffer's loop with 1 pF, its vout wiring and the DAC's bias copy | at least 10 dB | 13.833 dB | ff_cold | extracted | met |
| buffer_noise: Output noise of the buffer in unity gain, 10 kHz to 10 MHz, with the DAC's bias copy | at most 60 uV | 48.153 uV | ss_hot | extracted | met (stretch) |
| refbuf_pm: Phase margin of the extracted reference buffer with the vref gates of OTA3 and OTA4 and its vref wiring | at least 55 deg | 104.01 deg | fs_cold | extracted | met |
| refbuf_peaking: Closed-loop peaking from the buffer's input to vref, 1 MHz to 1 GHz, with the vref gates of OTA3 and OTA4 and its vref wiring | at most 1 dB | -0.26167 dB | ff_cold | extracted | met |
| refbuf_gain_margin: Gain margin of the reference buffer's loop with the vref gates of OTA3 and OTA4 and its vref wiring | at least 10 dB | 15.164 dB | sf_cold | extracted | met |
| top_psrr_100k: Supply to output rejection at 100 kHz at the best code, whole IP extracted | at least 30 dB | 53.874 dB | fs_cold | whole extraction | met |
| top_stopband: Least attenuation from 50 MHz to 1 GHz at the best code, whole IP extracted | at least 40 dB | 45.003 dB | ff_cold | whole extraction | met |
| top_psrr_wide: Least supply rejection from vdd to vout, 1 MHz to 1 GHz, at the best code, whole IP extracted | at least 20 dB | 29.24 dB | fs_cold | whole extraction | met |
| top_area: Area of the whole IP, rings included | at most 200000 um2 | 1.7471e+05 um2 | the bounding box of gasket_biquad | drawn layout | met |
| pm_out_buffer_ss_hot_rc_low: Phase margin of the output buffer with its real load, ss at 70 C and 1.1 V, passives low | at least 55 deg | 59.917 deg | ss_hot_rc_low | extracted | met |
| pm_out_buffer_ss_cold_rc_low: Phase margin of the output buffer with its real load, ss at 0 C and 1.1 V, passives low | at least 55 deg | 60.185 deg | ss_cold_rc_low | extracted | met |
| pm_out_buffer_ff_hot_low: Phase margin of the output buffer with its real load, ff at 70 C and 1.1 V, passives low | at least 55 deg | 62.551 deg | ff_hot_low | extracted | met |
<!-- results end -->

![Supply rejection against frequency at five corners, extracted](psrr_vs_frequency.png)

Ripple on vdd from a neighbouring digital core is rejected by at least 29.2 dB from 1 MHz to 1 GHz at the five sign-off corners (row psrr_wide, and top_psrr_wide on the whole extraction), and by 53 dB or more at 100 kHz. The least rejection lies near 5 MHz, where the core passes vref's ripple to vo. At 70 °C with fast transistors, which those corners do not pair, the rejection near 5 MHz is lower. The output buffer alone keeps at least 30.6 dB over the same band with its bias fed as the DAC feeds it (row buffer_psrr_wide).

![Output noise density at five corners, extracted](noise_density.png)

Above the cutoff the response keeps at least 40 dB of attenuation up to 1 GHz (row stopband, and top_stopband on the whole extraction), so the monitor ADC that samples vout sees little to alias. The least attenuation lies at 50 MHz at every corner. The tune, noise and thd benches, run again on the whole extraction at the five corners, give the same cutoff, noise and THD to within 0.6 kHz, 0.01 uV and 0.01 dB (whole_extraction.rst, `make whole-extraction`).

![Stopband at the best code at five corners, extracted](stopband_vs_frequency.png)

## Linearity

THD at 100 kHz grows with amplitude, and near the cutoff the filter compresses, because vx swings by about twice the input there. The model's sweeps over amplitude and tone frequency at five corners are recorded in model_sweeps.rst, with the transistors' own points at tt beside them. The tones of 100 mVpp at 1, 2, 4 and 8 MHz on the transistors are in large_signal.rst.

![THD against amplitude at 100 kHz, model at five corners and transistor points at tt](thd_vs_amplitude.png)

## Model

model/ota_ls.va is a Verilog-A model of ota_ls for OpenVAF (`make model` builds build/model/ota_ls.osdi). Its card is fitted at each corner by the model bench (benches/model.py, `signoff sim signoff/biquad.toml model --corner tt`), which writes it as model_params.spice in its run folder. The model holds the OTA's output current against its differential input (a tanh with the fitted third-order term and a second-order term), against its input common mode, gm against the tail current, the gm dynamics as a mirror doublet and one pole taken from the OTAs in the drawn core, output conductance and compliance, input and output capacitance, and input-referred white and 1/f noise. The buffers, the DAC and the tail diode stay on transistors in the model filter. The model's cutoff agrees with the extracted transistors at codes 0, 8 and 15 within the model_agreement row in the table above.

## Layout

The whole IP is one macro of 610.4 × 286.2 um (174,714 um², the drawn layout's bounding box in the run of the results table), drawn by layout/gasket_biquad.py around the four drawn blocks. The core lies at the west with its capacitor array along the analog edge. The tuning DAC, the reference buffer and the output buffer stand in a column to the east, the DAC on top with its code gates facing the digital edge. Cmid's four units sit in the corner west of the array. A vdd ring on met4 over an n-well tap ring and a vss ring on met4 over a p+ tap ring enclose everything, 6.5 um deep. vin runs to the core under the array's vss plate, with a vss line on each side, and no code line crosses the signal path.

![Whole layout](gasket_biquad_layout.png)

The pins are labelled on metal in the top cell and are all at the cell's edge. The analog edge faces away from the digital core, with vin and vout at its two ends, and the code pins are on the opposite edge.

| Pin | Edge | Position (um from the west edge) | Layer |
|---|---|---|---|
| vin | south | 9.0 | met2 |
| vmid | south | 44.5 | met2 |
| iref | south | 451.7 | met3 |
| vout | south | 600.9 | met2 |
| en | north | 489.2 | met2 |
| tune0, tune1, tune2, tune3 | north | 504.0, 527.6, 551.2, 574.8 | met2 |
| vdd | ring, outermost | 0.4 to 2.6 um inside the edge | met4 |
| vss | ring, inside vdd's | 3.2 to 5.8 um inside the edge | met4 |

The extracted couplings of the whole IP (`make parasitics`, capacitance only, on the layouts of the results table's run) are below. The output's supply-rejection budget allows at most 15 fF from vdd to vout.

| From | To | Coupling |
|---|---|---|
| vin | vout | 0.00 fF |
| vin | vref | 0.07 fF |
| vin | vo | 10.2 fF |
| vdd and its ring | vout | 9.1 fF |

The top cell's own wiring, which is the whole extraction less what the blocks' extractions hold, loads vref with 78 fF, vo with 67 fF, vout with 21 fF, itune with 37 fF, ibref with 15 fF and ibout with 24 fF. The biquad configuration's benches add these to the blocks' extractions under the schematic top level (benches/wire_loads.inc), and the top configuration simulates the whole extraction itself.

Every block is also drawn and signed off alone, each clean in Magic DRC and KLayout's DRC deck and matching its schematic in netgen LVS.

| Block | Area | Configuration | Drawn as |
|---|---|---|---|
| gasket_biquad | 174,714 um² | signoff/top.toml | the blocks, Cmid as 2 × 2 units, the supply rings, hand-placed routes, pins on two edges |
| biquad_core | 115,915 um² | signoff/core.toml | four OTAs in a 2 × 2 quad with common-centroid input pairs and interdigitated mirrors, each in its own guard ring; the sixteen tail units and their diode in one common-centroid strip; C1 and C2 in one array of unit capacitors with a ring of dummies |
| tune_dac | 14,792 um² | signoff/dac.toml | the 28 unit sources in one common-centroid array with a dummy at each row end; the reference diode and the two bias copies interdigitated finger by finger; the code and enable gates on the edge that faces the digital pins |
| miller_buffer | 9,635 um² | signoff/buffer.toml | interleaved input pair, folding sources and nfet mirror, the bias copies centred on their diode, the filter and nulling resistors as serpentines, its capacitors in columns over the rows |
| ref_buffer | 10,456 um² | signoff/refbuf.toml | drawn by the same script as miller_buffer from its own cell file, its pfet well beside the nfet row |

## Views

| View | File | Built by |
|---|---|---|
| SPICE netlist (LVS schematic) | cells/gasket_biquad.spice and the block cells in cells/ | hand-written |
| GDS | build/layout/gasket_biquad.gds | `make layout` |
| LEF abstract | build/lef/gasket_biquad.lef | `make lef` (Magic) |
| Verilog blackbox | cells/gasket_biquad.v, power pins under `USE_POWER_PINS` | hand-written |
| Extracted netlist, flat, capacitance only | build/extracted/gasket_biquad.spice | `make parasitics` (`signoff extract`) |
| Verilog-A model of the OTA | model/ota_ls.va, build/model/ota_ls.osdi | `make model` (OpenVAF) |

GDS, LEF and the extracted netlist are built, never shipped from the repository.

![Core layout](biquad_core_layout.png)

![Tuning DAC layout](tune_dac_layout.png)

![Output buffer layout](miller_buffer_layout.png)

![Reference buffer layout](ref_buffer_layout.png)
