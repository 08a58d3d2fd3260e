Large-signal response near the cutoff
=====================================

Tones of 100 mVpp at the input of the whole filter (the extraction of every block
that signoff/biquad.toml gives a layout, the top level's estimated wire loads),
at tt and the code that the search picks. The gain is the output's
fundamental against the input's. THD counts harmonics 2 to 5 that lie below
the record's Nyquist frequency.

Made by ``make large-signal`` on 2026-12-26 03:55 UTC, simulation exit status 0.

.. list-table::
   :header-rows: 1

   * - Tone
     - Gain
     - THD
   * - 1 MHz
     - 0.01 dB
     - -35.7 dBc
   * - 2 MHz
     - 0.55 dB
     - -22.5 dBc
   * - 4 MHz
     - -6.54 dB
     - -25.2 dBc
   * - 8 MHz
     - -17.22 dB
     - -31.7 dBc
