Design review
=============

The plan was reviewed by reading before any circuit was drawn, from the
specification, the plan and the kit's device cards. A second reading of the
fixed plan added two cases (R2-1 and R2-2), and a review of the first cut, with
its whole ``signoff run`` repeated and the supply ripple probed on every inner
node, added R1 to R13. A review of the built filter, with the whole filter
swept to 1 GHz, added R3-1 to R3-10. A review of the drawn blocks, with the supply
rejection swept to 1 GHz and the output buffer probed, added R5-1 to R5-10. A
double-injection measurement of both buffer loops on the whole extraction added R6-1. Every case below was worked through with numbers. The table gives the failing case, its severity, the fix taken
into the design and the run that covers it. A run marked *not built yet* does
not exist in the project, and its case stays open on ``signoff/pending``. Figures
quoted are from ``signoff run`` on the configuration named, and say whether
they come from the schematic or the extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - pfet_01v8 has a long-channel threshold near -1.05 V (1.09 V at ss, 0 °C).
       A mirror at 0.25 V overdrive needs 1.3 V of VSG, above a 1.1 V supply.
     - serious
     - Every pfet that carries current is pfet_01v8_lvt, matching budgeted
       with its 10.9 mV·um.
     - ``function`` at sf_cold; ``make margins CORNER=sf_cold`` and
       ``CORNER=fs_cold`` list VDS - VDSAT of every transistor.
   * - DR-2
     - Each OTA's own diode-to-tail copy and the standard pfet's mismatch were
       left out of the DC-gain budget, so σ(gm1/gm2) came to 2.2 to 4.5 %.
     - serious
     - One nfet_01v8 diode in the core feeds all four tails from one
       common-centroid array of at least 300 um² a device. pfet mirrors are
       degenerated with res_high_po.
     - ``dc_gain_mismatch`` (10 samples); the ``ota`` bench prints gm. The
       common-centroid tail array is in the core layout (``signoff run
       signoff/core.toml``).
   * - DR-3
     - Matching-sized lvt mirrors put the mirror pole near 11 MHz and the
       filter peaks by 3 dB.
     - serious
     - Degenerated pfet mirrors, a small-gate nfet mirror (2.5/2 um), and
       C1:C2 below Butterworth (6:33 units), so the OTA's lag lifts Q into
       0.70 to 0.78.
     - ``peaking``, ``peaking_mismatch``, ``q_window`` (own row); the ``ota``
       bench prints the phase of gm at 4 MHz.
   * - DR-4
     - A model without the OTA's phase lag reads the cutoff 7 to 11 % low.
     - serious
     - The model carries the phase of gm at 4 MHz as an equivalent pole, with
       output conductance and input and output capacitance.
     - ``model_agreement`` (met, the model bench at five corners).
   * - DR-5
     - The symmetrical OTA's two unequal paths give a second-order term that
       adds in OTA1 and OTA2. At 40 dB of OTA gain THD is -37 dBc when cold.
     - serious
     - OTA gain of at least 52 dB at 0 °C, not reached (``ota_gain`` is a
       stretch row). R1 removed the mechanism: OTA1 and OTA2 now see the
       error vin - vo in parallel, and THD is met at every corner.
     - ``thd`` at sf_cold, fs_cold and ff_cold; the ``ota`` bench prints its
       DC gain.
   * - DR-6
     - The nfet mirror's level-shifter bias reached each OTA output, an 8 mV
       equivalent offset into vx and -29 dBc of THD.
     - serious
     - Each level-shifter bias current returns to its source. Mirror and pair
       areas are set with the random offset in view.
     - ``thd``, ``thd_mismatch``; the ``ota`` bench prints its output offset.
   * - DR-7
     - The C1 current leaves a third harmonic of -45 to -48 dBc even with
       perfect matching, and -25 to -30 dBc at 200 mVpp.
     - moderate
     - THD budgeted at -43 dBc at the worst corner. With OTA1 and OTA2 in
       parallel (R1) the 200 mVpp stretch row is met as well.
     - ``thd``, ``thd_200mvpp``.
   * - DR-8
     - The supply-current budget used code-7 currents while stating code 15.
     - moderate
     - One tail diode fed by a quarter of one tail current.
     - ``supply_current`` at the code the search picks at tt.
   * - DR-9
     - The trim range sat off centre and ss_hot fell to about 3.95 MHz.
     - moderate
     - tt lands near code 6 with a range I(15)/I(0) of at least 2.0.
     - ``cutoff`` at ss_hot and ff_cold; the search prints the chosen code.
   * - DR-10
     - ss is not the headroom corner. sf slows pfet_01v8_lvt by 149 mV and fs
       slows the nfets by 27 mV.
     - moderate
     - CI corners include sf_cold and fs_cold at 1.1 V. Buffer loads run near
       0.15 V of overdrive.
     - Every row at sf_cold and fs_cold; ``make margins``.
   * - DR-11
     - With 30 MHz of GBW the output buffer's supply rejection at 1 MHz is
       27 to 29.5 dB.
     - moderate
     - Indirect compensation of both buffers, through a cascode node on the
       load side of the first stage (R2, R13).
     - ``psrr_1m`` (stretch), ``pm_out_buffer``.
   * - R2-1
     - A random offset into vx of σ = 2 mV gives about 0.8 % of HD2 per
       sample, so all ten ``thd_mismatch`` samples pass with odds near 9 %.
     - serious
     - First budgeted at 0.45 mV for each OTA and missed (2.2 mV). R1 removes
       the mechanism: the offset now only moves the output's DC level.
       ``ota_offset_mismatch`` stays as it was and stays open on
       ``signoff/pending``.
     - ``thd_mismatch`` (met), ``ota_offset_mismatch`` (own row, open).
   * - R2-2
     - The 8 % code step was never checked with mismatch. A 1 um² LSB source
       has σ near 11 %, so parts would ship with steps above 8 %.
     - serious
     - The DAC's LSB unit is 2.8/8 um (22 um², σ about 1.8 % of its current)
       and the base is 13 such units, so r = 1/13. The largest nominal step
       is 7.4 % at ff_cold.
     - ``code_step_mismatch`` (own row, 10 samples at tt), met with 6.96 %
       at most.
   * - R1
     - OTA1 (vin, vref) and OTA2 (vref, vo) each carried the whole input, so
       the OTA's even term and its random offset added: -39.7 dBc at ff_cold
       and 6 of 10 mismatch samples over -40 dBc.
     - serious
     - OTA1 and OTA2 in parallel on (vin, vo) into vx, C2 resized for Q.
     - ``thd``, ``thd_mismatch``, ``thd_200mvpp`` (stretch).
   * - R2
     - Supply rejection had 2.1 dB of margin at ss_hot (32.1 dB), set by the
       core's OTAs, and 27.6 dB at 1 MHz from the output buffer.
     - serious
     - The nfet cascode gate's source sat in triode at ss_hot and carried the
       supply into the nfet mirror. The cascode and its gate diode are now
       lvt. Both buffers use indirect compensation.
     - ``psrr``, ``psrr_100k_mismatch``, ``psrr_100k_goal`` (own stretch row,
       40 dB), ``psrr_1m`` (stretch), ``ota_supply`` (own row).
   * - R3
     - Cmid was said to give a 3 kHz corner with the 10 kohm; three 28 um
       squares give about 3.4 MHz.
     - moderate
     - Cmid is four 28 um squares, sized for the 10 kohm's kT/C noise
       (near 25 uV rms). Its corner is about 2.4 MHz, stated in the top level.
     - ``noise``.
   * - R4
     - The stability bench rebuilds the top level by hand, so a change to
       gasket_biquad is not seen by the phase-margin rows.
     - moderate
     - A test compares the bench's block instances with the top level's,
       apart from the two opened loops.
     - pytest, ``tests/test_stability_wiring.py``.
   * - R5
     - The OTA offset now sets the output's DC error, which nothing reported.
     - moderate
     - ``ota_offset_mismatch`` unchanged. The output offset is printed.
     - ``output_offset`` (own stretch row, 3σ of 10 samples, at most 10 mV).
   * - R6
     - The power-down current and vout's disabled state were unchecked.
     - moderate
     - Supply current with en low taken from a transient, less the bench's
       reference current. vout floats when disabled (README pin table).
     - ``powerdown`` (own row, at most 1 uA at every corner).
   * - R7
     - A supply term common to the four OTAs reaches vo twice over, so the
       PSRR budget counted half of the core's ripple.
     - moderate
     - 2.5 mV/V for each OTA, input-referred.
     - ``ota_supply`` (own row, every corner).
   * - R8
     - At ω0 vx swings by twice the input, so OTA3 and OTA4 compress near
       the cutoff.
     - moderate
     - Recorded with 100 mVpp tones at 1, 2, 4 and 8 MHz. OTA4 keeps one tail,
       for the reasons in the design notes.
     - ``make large-signal`` (doc/large_signal.rst).
   * - R9
     - Peaking under mismatch near 0.32 dB in a trial, and two Q windows in the
       plan. Extraction adds capacitance to C1.
     - moderate
     - One window, 0.70 ≤ Q ≤ 0.78, on the extracted core.
     - ``q_window`` (own row), ``peaking_mismatch_ff_cold`` (own row, 10
       samples).
   * - R10
     - A differential model with a cubic term cannot show the mechanisms that
       now set THD.
     - moderate
     - The model takes the OTA's gm and current against input common mode
       from ota_ls at each corner. The buffers stay on transistors in the
       model filter, so their nonlinearity is the transistors' own; the
       bench prints the output buffer's HD2 and HD3 at 200 mVpp from its
       DC transfer at each corner.
     - ``model`` bench (``model_agreement``, ``ota_alone_vs_core``), and the
       THD comparison at tt at 100 and 200 mVpp in doc/model_sweeps.rst
       (``make model-sweeps``).
   * - R11
     - Both inputs of OTA1 and OTA2 follow vin, so the tail loses 50 mV at
       the trough of 100 mVpp. At fs_cold a pair VGS of 0.45 V left the
       tail 0.10 V.
     - moderate
     - Pair VGS at most 0.40 V at fs_cold. Not reached: 0.506 V after three
       attempts, on ``signoff/pending``.
     - ``pair_vgs`` (own row, open), ``thd_mismatch_fs_cold`` (own row, 10
       samples).
   * - R12
     - The supply-current budget was overdrawn, and code 15 was not reported.
     - moderate
     - DAC currents at 0.8 of the reference. The current at code 15 is printed.
     - ``supply_current``, ``supply_code15`` (own stretch row at tt).
   * - R13
     - The reference buffer now drives two vref inputs, and an nfet cascode
       over the buffer's pair does not fit at sf_cold.
     - note
     - Stability rerun with the lighter load. The compensation node sits on
       the load side.
     - ``pm_ref_buffer``, ``pm_out_buffer``.
   * - R3-1
     - On a fresh clone the README's main command, ``make``, stopped at once,
       because the results target did not build the layouts and the model
       that its benches simulate, and CI ran only ``make check``.
     - moderate
     - ``make`` builds every layout and the model before it runs the benches,
       and .ci/run runs ``make`` and then ``make check``.
     - .ci/run on a clean clone with an empty HOME.
   * - R3-2
     - The review table still said the model agreement was not built.
     - moderate
     - Every row states its present state and the run that covers it.
     - This table.
   * - R3-3
     - Above the cutoff the response stopped falling: vo near -40 dB from 24 to
       60 MHz, vref ringing near 120 MHz, and a bump in vout near 100 MHz.
     - serious
     - Probing found three paths (design notes). The input pair's
       gate-to-source capacitance coupled vin to vo through the tail node of
       OTA1 and OTA2, now held by 1 pF on each OTA's tail. The output buffer
       peaked by 5 dB at 100 MHz with 6 dB of gain margin, and is now
       degenerated between split tails. The reference buffer is sized for
       its own load (R3-9).
     - ``stopband`` (own row, at least 40 dB from 50 MHz to 1 GHz, every
       corner, ``signoff run signoff/biquad.toml``).
   * - R3-4
     - The reference buffer was the output buffer's cell and sank 100 uA in its
       second stage to drive two gates.
     - moderate
     - ref_buffer keeps the topology and the first stage, and its second
       stage sinks 22.5 uA in place of 100 uA, with a 4.6 pF capacitor on
       vref. The filter's supply current at tt fell from 432 to 366 uA.
     - ``supply_current``, ``psrr``, ``noise``; the refbuf configuration.
   * - R3-5
     - Only the core was drawn, so the IP could not be placed as a macro.
     - serious
     - Every block is drawn by a short script on one module of primitives,
       each with its own configuration, and layout/gasket_biquad.py draws the
       whole IP as one macro around them, with its rings and pins. make lef
       writes its LEF abstract with Magic, and cells/gasket_biquad.v is its
       Verilog blackbox with the power pins under USE_POWER_PINS.
     - ``signoff run signoff/top.toml`` (DRC, LVS, LEF, extraction, its rows
       on the whole extraction and the pin-swap fault) in the clean-clone
       run of 6ab9616; ``tests/test_views.py`` holds the blackbox and the
       layout's pins to the top level's ports.
   * - R3-6
     - A stopband row from 40 MHz has no margin even on an ideal response.
     - serious
     - The row runs from 50 MHz, where a 4.2 MHz response with Q 0.70 gives
       43.0 dB.
     - pytest, ``tests/test_stopband.py`` (a 4.0 MHz Butterworth reads
       43.9 dB at 50 MHz, a floor at -38 dB fails, short or garbled records
       fail); ``stopband`` at five corners; ``make crossings`` at the
       passive crossings.
   * - R3-7
     - The top level held six ideal wire-load capacitors, and it is the top
       configuration's LVS schematic.
     - serious
     - cells/gasket_biquad.spice holds kit devices only. The loads are one
       instance of benches/wire_loads.inc in each biquad bench, valued from
       the top cell's own wiring: the whole extraction less the leaves'
       extractions on each net (meas/parasitics.py, ``make parasitics``),
       which counts nothing twice. The decks on the whole extraction take the
       bench surroundings without them (benches/surroundings.inc).
     - The top configuration's LVS passes on a clean tree, and its planted
       pin swap (vmid and iref labels exchanged) fails it, in the clean-clone
       run of 6ab9616; pytest ``tests/test_parasitics.py``.
   * - R3-8
     - The Miller-capacitor fault patched the cell file with no build step, so
       once the buffer was drawn it could no longer be caught.
     - serious
     - The fault rebuilds every layout from the cell files (``make layout``),
       and the buffer configuration has a twin aimed at ``buffer_pm``. The
       patch says that it hits the output buffer only.
     - Faults of ``signoff run`` on the biquad and buffer configurations.
   * - R3-9
     - A phase-margin row cannot see the vref ring.
     - serious
     - Own rows on the refbuf configuration, closed-loop peaking from the
       buffer's input to vref of at most 1 dB from 1 MHz to 1 GHz and a gain
       margin of at least 10 dB, with the real gate load. A small second
       stage at 22.5 uA with XCC at 4.6 pF and 4.6 pF on vref meets both at
       the corners and at the crossings, and vref no longer rings near
       120 MHz (design notes).
     - ``refbuf_peaking``, ``refbuf_gain_margin`` and ``refbuf_pm`` at five
       corners (``signoff run signoff/refbuf.toml``), ``stopband``.
   * - R3-10
     - The top configuration's one row cannot be moved by its wiring, while
       coupling between routes of different blocks can move the stopband.
     - serious
     - The stopband and the supply rejection to 1 GHz also run on the whole
       extraction (own rows top_stopband and top_psrr_wide). vin and vout
       stand at the two ends of the analog edge, 592 um apart, with vmid and
       iref between, and vin runs under the capacitor array's vss plate
       between vss lines. The extraction gives 0.00 fF from vin to vout,
       0.07 fF to vref and 10.2 fF to vo (datasheet, Layout).
     - ``top_stopband`` (45.0 dB at ff_cold) and ``top_psrr_wide`` (29.2 dB
       at fs_cold) at five corners in the clean-clone run of 6ab9616;
       ``make parasitics`` for the coupling list.
   * - R5-1
     - Swept to 1 GHz, the drawn filter rejected the supply by 17 to 21 dB from
       1 to 10 MHz and only 3.4 to 7.1 dB from 10 MHz to 1 GHz. The output
       buffer's pfet output device had its source on vdd, and above the loop's
       crossover its gate no longer followed it.
     - serious
     - The psrr bench sweeps to 1 GHz and prints the least rejection from
       1 MHz of vout, vo and vref, with an own row of at least 20 dB on vout
       (``psrr_wide``). The output buffer was redesigned after probing its
       supply paths (design notes): a folded-cascode first stage, an nfet
       output device against a pfet load whose gate is held to vdd, and
       Miller compensation between two nodes that do not follow the supply.
       In the clean-clone run of 36d1a27 the filter keeps 29.7 to 30.4 dB from 1 MHz to 1 GHz and 54 to 63 dB at 100 kHz (extracted), and the buffer alone 29.8 dB at worst.
     - ``psrr_wide`` and ``psrr_wide_vo`` at five corners, ``buffer_psrr_wide``
       on the buffer configuration.
   * - R5-2
     - The output buffer's degeneration raised the filter's noise from 95 to
       145 uV at ss_hot.
     - moderate
     - The redesigned buffer has no resistor in series with its pair, which runs
       at about 18 uA a side, its folding sources run at about 0.3 V of
       overdrive and its nfet mirror at about 6 uA. The filter gives 70 to 80 uV (extracted, run of 36d1a27), the buffer alone 48 uV at ss_hot, most of it the pair and the nfet mirror.
     - ``noise_budget`` (own, at most 100 uV) at five corners; the buffer
       configuration's ``noise`` bench prints its largest contributors at
       ss_hot.
   * - R5-3
     - The benches cost 131 CPU-minutes for five configurations.
     - moderate
     - The code search sets the code on the pin drivers' gains, starts every
       operating point from guesses at the high-impedance nets and reads each
       crossing from one short sweep, and every transient is cut to the tone
       it measures, each change checked at tt, ss_hot and fs_cold (design
       notes, bench cost). The runs of 36d1a27 and e5336ee (same circuit) took 17 and 18 minutes, 83 and 94 CPU-minutes, the five configurations 77.5 and 88.2.
     - .ci/run prints its wall and CPU time, and ``make signoff`` each
       configuration's.
   * - R5-4
     - The drawn leaves take 188,000 um² against the 200,000 um² row of the
       whole IP.
     - moderate
     - The leaves were packed first: the core from 147,306 to 115,915 um²
       (its resistor bank moved into the empty end of the nfet row), the
       buffers from 16,461 and 10,437 to 10,456 and 9,435 um² (capacitors in
       columns over the rows). The core's array sits flush with its east
       edge so that Cmid fits in the corner beside it. The whole IP is
       174,714 um² with its rings.
     - The own row top_area and each leaf's DRC, LVS and rows, in the
       clean-clone run of 78f1698.
   * - R5-5
     - The results tables named a run of an older commit that ended SIGNOFF
       FAIL.
     - note
     - The tables of the README and the datasheet come from the clean-clone
       run of the commit that carries this change, named above each table.
     - README, datasheet.
   * - R5-6
     - The ripples add at vout, so a buffer at exactly 20 dB would leave the
       filter short of it.
     - serious
     - Budgeted by parts: the buffer alone at least 26 dB (own row), vo at
       least 30 dB (own stretch row, printed), and at most 15 fF from vdd into
       vout, which the whole extraction gives as 9.1 fF (``make
       parasitics``). The filter keeps 29.2 dB from 1 MHz to 1 GHz on the
       drawn leaves and on the whole extraction alike.
     - ``buffer_psrr_wide``, ``psrr_wide_vo``, ``psrr_wide`` and
       ``top_psrr_wide`` in the clean-clone run of 6ab9616; the coupling list
       of the datasheet.
   * - R5-7
     - The buffer's benches fed ibias from an ideal source, hiding the DAC
       device's drain capacitance.
     - serious
     - Every bench of the buffer configuration and the ``buffer`` bench bias
       it through a copy of the DAC's reference diode, output device and
       switch (benches/dac_bias.inc). In the buffer every copy of the bias
       takes its gate from vbn, filtered to vss above about 2 MHz.
     - pytest ``tests/test_buffer_bias.py`` holds the copy to tune_dac's
       lines; the buffer configuration's rows.
   * - R5-8
     - Noise and gain margin pulled against each other in the old buffer's
       first stage.
     - serious
     - With plain Miller compensation the gain margin no longer rests on the
       cascode's gm, so the pair's current serves the noise alone. Measured with its input gate on vout, the buffer has a gain margin of 13.8 dB and a phase margin of 64.9 degrees at worst (clean-clone run of 6ab9616), and the supply current at tt is 397 uA against 366 uA before.
     - ``buffer_gain_margin`` (own, at least 10 dB), ``buffer_pm``,
       ``noise_budget``, ``supply_current``.
   * - R5-9
     - In the differential variant a differential supply row cannot fail
       without mismatch.
     - serious
     - Planned for the variant: each output held to the single-ended row.
     - Not built yet (``signoff/pending``, biquad_fd).
   * - R5-10
     - The top cell and the variant would take CI past 30 minutes.
     - moderate
     - The top configuration added 3.8 CPU-minutes. make signoff runs the
       small configurations beside the biquad one, and the planted tail fault
       reruns the OTA fit alone (bench ``fit``) rather than the model filters,
       which took the biquad configuration's two faults from 321 s (a local
       make signoff of 927e44c) to 119 s. The crossings configuration adds
       about 1 CPU-minute. The seven configurations took 119 CPU-minutes and
       the whole of CI 21 minutes on eight cores and 127 CPU-minutes, against
       15 minutes and 85 CPU-minutes for the six of 78f1698, though one tune
       and two thd runs at tt alone take 60 CPU-seconds on this design and 76
       on f28a010's. That leaves the variant about 9 minutes and 73
       CPU-minutes within the aim.
     - .ci/run's printed times in the clean-clone run of 6ab9616.
   * - R6-1
     - The buffer benches cut each loop off its output, so XM1's 0.6 pF gate
       went unseen: 51.7 degrees at ss, 70 °C, 1.1 V, low passives.
     - moderate
     - Double-injection probes; XCC 1.57 pF, from 1.25.
     - signoff/crossings.toml rows, clean-clone run of 6ab9616.
