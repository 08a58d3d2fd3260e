# gasket-biquad

gasket-biquad is a tunable second-order gm-C low-pass filter, a hard IP block on SKY130 for an optical-link transceiver. It band-limits the received-power and diagnostics path ahead of a monitor ADC. A 4-bit code, picked at each corner, trims its Butterworth cutoff to 4 MHz within 5 % at every corner. It runs from one supply of 1.1 V to 1.3 V over 0 °C to 70 °C, and because it sits beside a SerDes digital core, supply rejection is its most important figure. It ships as one drawn macro of 0.175 mm² with its LEF abstract and a Verilog blackbox, for a chip team to place.

Four level-shifter-mirror OTAs and two MIM capacitors form a two-integrator-loop biquad. OTA1 and OTA2 sit in parallel on (vin, vo), so each sees only the error between input and output. A binary pfet current-steering DAC on a fixed base current sets the OTA tail currents, so one code step moves the cutoff by about 7 %. Two unity-gain two-stage Miller buffers drive the 1 pF output load and the core's mid-rail reference, each designed for its own load. The output buffer has a folded-cascode first stage and an nfet output device against a pfet load whose gate is held to vdd, so neither its second stage nor its compensation capacitor follows the supply, and at the five sign-off corners the filter keeps about 29 dB of supply rejection from 1 MHz to 1 GHz, less at 70 °C with fast transistors. The reference buffer keeps cascode compensation with a small second stage for its gate load.

## Block diagram

```
 vmid ─(10k, bench)─┬─ Cmid to vss
                    └─▶ ref_buffer ─▶ vref ──────────────┐
                                                         ▼
 vin ──(1k, bench)──────────────────────▶ biquad_core ─▶ vo ─▶ miller_buffer ─▶ vout ── 1 pF
                                           ▲ itune
 iref (10 uA), en, tune0..3 ─▶ tune_dac ─▶ ibref, ibout
```

| Cell | Ports | Contents |
|---|---|---|
| gasket_biquad | vdd vss vin vout vmid iref en tune0 tune1 tune2 tune3 | top level and Cmid, kit devices only; drawn as the whole macro with its rings and pins; the biquad benches add its own wiring from the whole extraction (benches/wire_loads.inc) |
| biquad_core | vdd vss vin vref vo itune | four ota_ls (OTA1 and OTA2 in parallel), C1 (6 units) and C2 (37 units), the tail diode; drawn |
| ota_ls | vdd vss inp inn out ntail | level-shifter-mirror OTA, current out of `out` = gm (v(inp) − v(inn)) |
| tail_diode | itune vss | the diode that the sixteen OTA tail units copy |
| tune_dac | vdd vss iref en tune0 tune1 tune2 tune3 itune ibref ibout | tuning DAC, bias distribution, enable; drawn |
| miller_buffer | vdd vss inp inn out ibias en | output buffer, folded-cascode first stage and nfet output stage with Miller compensation, unity gain wired at the top; drawn |
| ref_buffer | vdd vss inp inn out ibias en | reference buffer, miller_buffer's topology with its second stage sized for the two vref gates; drawn |

| Pin | Use |
|---|---|
| vdd, vss | supply 1.2 V (1.1 V to 1.3 V) and ground |
| vin | input, centred on 0.6 V, from a 1 kohm source |
| vout | output, centred on 0.6 V, into a 1 pF sampling load; floats when en is low |
| vmid | 0.6 V mid-rail reference through 10 kohm; Cmid (6.6 pF) puts its corner near 2.4 MHz |
| iref | 10 uA reference drawn out of the pin |
| en | enable, active high; low stops every bias current (below 1 uA besides iref) |
| tune0..tune3 | cutoff code, tune0 is the LSB |

The circuits are hand-written SPICE in cells/, the benches plain ngspice decks in benches/. Each drawn block has one klayout.db script in layout/ (biquad_core.py, tune_dac.py, and buffers.py for both buffers), all on the device primitives of layout/primitives.py, and each script takes every device size from the block's cell file. layout/gasket_biquad.py draws the top cell around the blocks' GDS: Cmid from the top level's cell file, the supply rings, the routes and the pins. The macro's views are the SPICE netlists in cells/, the GDS and the LEF abstract that make builds, the Verilog blackbox cells/gasket_biquad.v, the extracted netlist and the Verilog-A model of the OTA (doc/datasheet.md, Views).

The datasheet for integrators is doc/datasheet.md: pins, operating conditions, the disabled state, the results table below, and the main curves.

## Results

The table below is written by doc/results.py from the table.md that each signoff run leaves, and the datasheet holds the same table; the line above it names the run. "Extracted" means that every block the bench holds is the Magic extraction of its layout (capacitance only): the core, the tuning DAC and both buffers are drawn, and the top level is a schematic with Cmid and the top cell's own wiring from the whole extraction (benches/wire_loads.inc). "Whole extraction" means the flat extraction of the whole drawn macro, which the top configuration simulates. A row that names blocks says which are extracted and which are schematics, and "model against extracted" is the model filter against the transistor filter. The worst value over the corners that a row is judged at is given with the corner where it occurs. Mismatch rows run 10 fixed-seed samples at tt unless they name another corner.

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

The rows that the specification marks as extracted (cutoff, DC gain, peaking, supply rejection at 100 kHz, noise) run on the extracted blocks, as every bench that holds a drawn block does. ota_offset_mismatch reads 1.33 mV with the fixed seeds of this run and 2.06 mV over 100 samples, so σ is near 2 mV. The `ota` bench also prints the plan's own stretch targets for one OTA at code 8, of which the gain, the phase lag at 4 MHz, gm at code 15 and the gm ratio are missed (signoff/pending).

The search picks code 6 at tt, 11 at ss_hot, 3 at ff_cold, 5 at sf_cold and 6 at fs_cold, so four codes are spare at the slow end and three at the fast end. The supply current at tt is 397 uA at the best code (366 uA before the output buffer was redesigned for supply rejection) and 472 uA at code 15. The supply rejection from vdd to vout stays at least 29.2 dB from 1 MHz to 1 GHz at the five sign-off corners (least at fs_cold), least near 5 MHz, where vo takes vref's ripple through the core's band-pass. At 70 °C with fast transistors, a crossing that those corners leave out, it is lower near 5 MHz. The output buffer alone keeps 30.6 dB over the band and was at 2.3 dB before. The output noise is 70 to 79 uV (145 uV before), and the stopband keeps at least 45.0 dB from 50 MHz to 1 GHz (ff_cold). The top configuration judges the same rows on the whole extraction, rings and routes included, and finds 29.2 dB and 45.0 dB. The tune, noise and thd benches also run there at the five corners (`make whole-extraction`, doc/whole_extraction.rst): the cutoff, noise and THD agree with the biquad configuration's, whose top level carries the extracted wire loads, to within 0.6 kHz, 0.01 uV and 0.01 dB.

![Cutoff against tuning code](doc/cutoff_vs_code.png)

The plot shows the cutoff against code at each corner, from the same run's tune benches (extracted blocks). `make plots` redraws it.

The whole IP is one drawn macro, gasket_biquad, of 610.4 × 286.2 um (174,714 um² against the 200,000 um² row top_area). The core lies at the west with its capacitor array on the analog edge, and the tuning DAC, the reference buffer and the output buffer stand in a column to the east, the DAC on top with its code gates facing the digital edge. vin enters at the west end of the analog edge and runs to the core under the array's vss plate between vss lines, vout leaves at the east end, and vmid and iref lie between them. en and tune0..tune3 enter on the opposite edge. A vdd ring on met4 over an n-well tap ring and a vss ring on met4 over a p+ tap ring enclose it. The top configuration judges the macro on its flat extraction: DRC, LVS against the cells, the LEF abstract, top_psrr_100k, the stopband and the supply rejection to 1 GHz at five corners, the area, and a planted pin swap that LVS must catch. Its extraction gives 9.1 fF from vdd and its ring to vout and none from vin to vout (doc/datasheet.md, Layout).

Every block is also drawn by its own script and signed off alone on its extraction, each clean in Magic DRC and KLayout's DRC deck and matching its schematic in netgen LVS. The areas are the `CELL.area_um2` figures of the run of the results table.

| Block | Area | Configuration | Picture |
|---|---|---|---|
| gasket_biquad | 174,714 um² (610 × 286 um) | signoff/top.toml | doc/gasket_biquad_layout.png |
| biquad_core | 115,915 um² (436 × 266 um) | signoff/core.toml | doc/biquad_core_layout.png |
| tune_dac | 14,792 um² | signoff/dac.toml | doc/tune_dac_layout.png |
| miller_buffer | 9,635 um² | signoff/buffer.toml | doc/miller_buffer_layout.png |
| ref_buffer | 10,456 um² | signoff/refbuf.toml | doc/ref_buffer_layout.png |

![Whole layout](doc/gasket_biquad_layout.png)

The four OTAs of the core form a 2 × 2 quad with common-centroid input pairs and interdigitated mirrors, each in its own guard ring with its bypass and tail capacitors beside it. The sixteen tail units and their diode form one strip, common-centroid about the diode between the two rows of OTAs, and C1 and C2 share one array of 16.8 um units in a ring of dummies. The DAC's 28 unit sources sit in one common-centroid array, the output buffer's input pair, folding sources and nfet mirror are interleaved about a common centroid, and the reference buffer has a common-centroid pair and an interdigitated mirror load.

![Core layout](doc/biquad_core_layout.png)

Near the cutoff the filter compresses: a 100 mVpp tone at tt is passed with −6.5 dB at 4 MHz instead of −3 dB, with −25.2 dBc of THD, and with −22.3 dBc of THD at 2 MHz (doc/large_signal.rst, `make large-signal`, extracted blocks). OTA4 keeps one tail, for the reasons in the design notes. The crossings of the supply, temperature and passive ranges are recorded in doc/crossings.rst (`make crossings`, extracted blocks), with the stopband among the benches. Every row holds there but pair_vgs (0.41 to 0.50 V), which is open on signoff/pending, and the plan's own OTA stretch targets, among them the OTA's systematic output current (52 nA against 50 nA at ff, 70 °C). The reference buffer's phase margin at fs, 70 °C and 1.3 V was found there and mended (design notes). The output buffer's phase margin is least at ss with the passives low and at ff, 70 °C and 1.1 V with the passives low, so those three crossings are also rows of their own in CI (signoff/crossings.toml).

## Model

model/ota_ls.va is a Verilog-A model of ota_ls, compiled by OpenVAF. The `model` bench (benches/model.py) fits it at each corner: the large-signal and common-mode terms, output conductance, capacitances and noise from ota_ls alone, and gm with its dynamics (a mirror doublet and one pole) from the OTAs in place in the extracted core. It then runs the model filter, in which the four OTAs are the model and the DAC, the tail diode and both buffers stay on transistors, against the transistor filter at codes 0, 8 and 15 (row model_agreement). The model runs the sweeps that are too long for CI (`make model-sweeps`, doc/model_sweeps.rst). The record there was made before the OTA's tail capacitors and the drawn buffers and has not been made again: it found the model's THD at 100 kHz, at 100 and 200 mVpp, within 2.1 dB of the transistors' at every corner, and up to 6.5 dB optimistic near the passband edge.

## Use

`signoff` is a tool the project needs. It is installed on the design machine and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws every block, compiles the model, then runs every bench of signoff/biquad.toml once at tt on the drawn blocks' extractions and prints its figures (build/results.txt); it fails when a bench prints no figures, and a missed row is printed as such without stopping it |
| `make check` | runs pytest on the measurement code, draws every block, runs `signoff run` whole on every configuration (biquad, core, dac, buffer, refbuf, top, crossings), then prints signoff/pending; it fails on a test failure and on SIGNOFF FAIL or ERROR |
| `make layout` | draws biquad_core, tune_dac, miller_buffer and ref_buffer, then the top cell gasket_biquad, into build/layout/; `make layout-png` redraws their pictures in doc/ |
| `make lef` | writes the LEF abstract of the macro with Magic into build/lef/gasket_biquad.lef |
| `make parasitics` | extracts the whole IP and the leaves and prints the top cell's own wiring on each net that benches/wire_loads.inc loads, and the couplings that the datasheet lists |
| `make whole-extraction` | runs the tune, noise and thd benches on the whole extracted IP at the five corners into doc/whole_extraction.rst |
| `make margins CORNER=ss_hot CODE=14` | lists VDS − VDSAT of every transistor of the whole circuit at one corner and code |
| `make plots` | redraws doc/cutoff_vs_code.png from the tune runs of the last `signoff run signoff/biquad.toml` |
| `make large-signal` | records gain and THD of 100 mVpp tones at 1, 2, 4 and 8 MHz at tt in doc/large_signal.rst |
| `make model` | compiles model/ota_ls.va with OpenVAF into build/model/ota_ls.osdi, which the model bench loads |
| `make model-sweeps` | runs the long sweeps on the fitted model at the five corners (THD against amplitude, tones to 10 MHz, cutoff against code beside the transistors) into doc/model_sweeps.rst; about 15 minutes |
| `make curves` | redraws the magnitude, supply-rejection, noise and stopband plots of doc/ from the last `signoff run signoff/biquad.toml` |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (benches/crossings.toml) and records them in doc/crossings.rst |

The machine's ngspice 45, OpenVAF, Magic, netgen and the sky130A kit under `$PDK_ROOT` are used as installed. The layout scripts run in `$PYTHON_EXE`, which has the klayout module; .ci/run installs the klayout package from PyPI where it is missing. The other Python packages are numpy, scipy, matplotlib and pytest.

## Open items

signoff/pending lists every row that is still unmet, with its best figure and reason, and `make pending` prints it.

doc/design_review.rst holds the review of the plan, of the first cut, of the built filter and of the drawn blocks with the run that covers each case, and doc/design_notes.rst each design failure met so far with its cause and fix.
