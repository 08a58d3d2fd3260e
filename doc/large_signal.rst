Large-signal response near the cutoff
=====================================

Tones of 100 mVpp at the input of the whole filter (the extraction of every block
that signoff/biquad.toml gives a layout, the top cell's wiring from benches/wire_loads.inc),
at tt and the code that the search picks. The gain is the output's
fundamental against the input's. THD counts harmonics 2 to 5 that lie below
the record's Nyquist frequency.

Made by ``make large-signal`` on 2026-12-26 13:26 UTC, simulation exit status 0.

.. list-table::
   :header-rows: 1

   * - Tone
     - Gain
     - THD
   * - 1 MHz
     - 0.01 dB
     - -35.7 dBc
   * - 2 MHz
     - 0.62 dB
     - -22.3 dBc
   * - 4 MHz
     - -6.53 dB
     - -25.2 dBc
   * - 8 MHz
     - -17.24 dB
     - -31.9 dBc
