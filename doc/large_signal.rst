Large-signal response near the cutoff
=====================================

Tones of 100 mVpp at the input of the whole filter (schematic of every block,
estimated wire loads, or the extracted core where signoff/biquad.toml gives its
layout), at tt and the code that the search picks. The gain is the output's
fundamental against the input's. THD counts harmonics 2 to 5 that lie below
the record's Nyquist frequency.

Made by ``make large-signal`` on 2026-12-25 14:42 UTC, simulation exit status 0.

.. list-table::
   :header-rows: 1

   * - Tone
     - Gain
     - THD
   * - 1 MHz
     - 0.01 dB
     - -36.6 dBc
   * - 2 MHz
     - 0.68 dB
     - -22.2 dBc
   * - 4 MHz
     - -6.47 dB
     - -25.1 dBc
   * - 8 MHz
     - -17.17 dB
     - -35.6 dBc
