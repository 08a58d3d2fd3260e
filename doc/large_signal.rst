Large-signal response near the cutoff
=====================================

Tones of 100 mVpp at the input of the whole filter (schematic of every block,
estimated wire loads, or the extracted core where signoff/biquad.toml gives its
layout), at tt and the code that the search picks. The gain is the output's
fundamental against the input's. THD counts harmonics 2 to 5 that lie below
the record's Nyquist frequency.

Made by ``make large-signal`` on 2026-12-25 21:51 UTC, simulation exit status 1.

.. list-table::
   :header-rows: 1

   * - Tone
     - Gain
     - THD
   * - 1 MHz
     - 0.01 dB
     - -36.3 dBc
   * - 2 MHz
     - 0.54 dB
     - -22.9 dBc
   * - 4 MHz
     - -6.58 dB
     - -25.7 dBc
   * - 8 MHz
     - failed: build/large_signal/spec/large_signal/tt/large_signal_8m.txt: cannot read waveform (No such file or directory)
     - failed

The run did not finish cleanly. The last lines of its output:

::

   large_signal tt: ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/large_signal/spec/large_signal/tt/run.log
   Not a sign-off. Configured netlists; runs in build/large_signal/spec
