Design review
=============

The plan was reviewed by reading before any circuit was drawn, from the
specification, the plan and the kit's device cards. A second reading of the
fixed plan added two cases (R2-1 and R2-2). Every case below was worked through
with numbers. The table gives the failing case, its severity, the fix taken
into the design and the run that covers it. A run marked *not built yet* does
not exist in the project, and its case stays open on ``signoff/pending``. Figures
quoted are from the schematic, in ``signoff run signoff/biquad.toml``.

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
     - ``dc_gain_mismatch`` (10 samples, -0.30 dB at worst); the ``ota``
       bench prints gm. The common-centroid layout is *not built yet*.
   * - DR-3
     - Matching-sized lvt mirrors put the mirror pole near 11 MHz and the
       filter peaks by 3 dB.
     - serious
     - Degenerated pfet mirrors, a small-gate nfet mirror (2.5/2 um), and
       C1:C2 at 6:16 units, so the OTA's 8.7 to 10.1° of lag lifts Q to
       near Butterworth. Peaking is 0.10 dB at most over the corners.
     - ``peaking``, ``peaking_mismatch``; the ``ota`` bench prints the phase of
       gm at 4 MHz.
   * - DR-4
     - A model without the OTA's phase lag reads the cutoff 7 to 11 % low.
     - serious
     - The model carries the phase of gm at 4 MHz as an equivalent pole, with
       output conductance and input and output capacitance.
     - ``model_agreement``: *not built yet*.
   * - DR-5
     - The symmetrical OTA's two unequal paths give a second-order term that
       adds in OTA1 and OTA2. At 40 dB of OTA gain THD is -37 dBc when cold.
     - serious
     - OTA gain of at least 52 dB at 0 °C. Not reached yet: the ``ota``
       bench gives 45.8 to 50.5 dB. THD is met at four corners and misses
       by 0.3 dB at ff_cold, where it is on ``signoff/pending``.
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
     - THD budgeted at -43 dBc at the worst corner. The 200 mVpp row is a
       stretch row and is expected to stay unmet.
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
     - GBW of at least 45 MHz at ss_hot. ``psrr_1m`` still misses at
       ss_hot (27.6 dB, stretch) and is listed.
     - ``psrr_1m`` (stretch), ``pm_out_buffer``.
   * - R2-1
     - A random offset into vx of σ = 2 mV gives about 0.8 % of HD2 per
       sample, so all ten ``thd_mismatch`` samples pass with odds near 9 %.
     - serious
     - Budgeted at σ ≤ 0.9 mV into vx, so 0.45 mV for each of the four OTAs.
       Not met yet: one OTA has 2.2 mV at tt, and 6 of 10 ``thd_mismatch``
       samples are above -40 dBc. Reaching the budget needs the core's
       current, C1, C2 and mirror area scaled together, and stays open.
     - ``ota_offset_mismatch`` (own row, 10 samples) and ``thd_mismatch``,
       both on ``signoff/pending``.
   * - R2-2
     - The 8 % code step was never checked with mismatch. A 1 um² LSB source
       has σ near 11 %, so parts would ship with steps above 8 %.
     - serious
     - The DAC's LSB unit is 2.8/8 um (22 um², σ about 1.8 % of its current)
       and the base is 13 such units, so r = 1/13 and the largest nominal
       step is 7.1 % at ff_cold.
     - ``code_step_mismatch`` (own row, 10 samples at tt), met with 6.96 %
       at most.
