Model sweeps
============

The sweeps on this page are too long for CI, so they run on the model filter: the
whole filter with the four OTAs of the core replaced by ``ota_ls_model``
(model/ota_ls.va, model/biquad_core_model.spice). At each corner the model card is
fitted first, the same way as in the model bench (benches/model.py), to ota_ls alone
and to the OTAs in place in the extracted core, and C1 and C2 are the extracted
core's own. The reference buffer, the output buffer, the tuning DAC and the tail
diode stay on transistors. The transistor filter used for comparison has the
extracted core and the other blocks on their schematics.

Every sweep runs at the best code, the code whose cutoff lies nearest 4 MHz
in an AC search over the 16 codes. The model filter is set by its own search, and
the transistor filter by the same AC deck run on transistors. The input is a
tone on the 0.6 V common mode through the bench's 1 kohm source, the output is
vout with the 1 pF sampling load (benches/fixture.inc). The gain is the output's
fundamental against the source amplitude. THD counts harmonics 2 to 10 at 100 kHz
as the thd bench does, and harmonics 2 to 5 in the tone sweep as
doc/large_signal.rst does. Below 1 MHz the records span four whole periods after
20 us with steps of 5 ns at most, as in the thd bench. From 1 MHz up they span
4 us after 10 us with steps of 0.5 ns, as in the large-signal bench.

Made by ``make model-sweeps`` on 2026-12-25 17:45 UTC. Each corner runs
``signoff sim benches/model_sweeps.toml model_sweeps --corner CORNER --samples 0``
without mismatch, and its results are in build/sweeps/CORNER/spec/model_sweeps/CORNER.

.. list-table::
   :header-rows: 1

   * - Corner
     - Exit status
     - Result
     - Model code
     - Transistor code
   * - tt
     - 0
     - complete
     - 6
     - 6
   * - ss_hot
     - 0
     - complete
     - 12
     - 11
   * - ff_cold
     - 0
     - complete
     - 3
     - 2
   * - sf_cold
     - 0
     - complete
     - 6
     - 6
   * - fs_cold
     - 0
     - complete
     - 6
     - 5

Model against transistors
-------------------------

Before the sweeps are read, the model's THD at 100 kHz is held against the
transistors' at the transistors' best code, with both filters at that code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Transistors
     - Model
     - Model - transistors
   * - tt
     - 100 mVpp
     - -66.4 dBc
     - -65.9 dBc
     - +0.5 dB
   * -
     - 200 mVpp
     - -56.7 dBc
     - -56.0 dBc
     - +0.7 dB
   * - ss_hot
     - 100 mVpp
     - -64.4 dBc
     - -66.0 dBc
     - -1.6 dB
   * -
     - 200 mVpp
     - -55.1 dBc
     - -56.4 dBc
     - -1.3 dB
   * - ff_cold
     - 100 mVpp
     - -67.9 dBc
     - -66.8 dBc
     - +1.1 dB
   * -
     - 200 mVpp
     - -58.7 dBc
     - -56.7 dBc
     - +2.1 dB
   * - sf_cold
     - 100 mVpp
     - -72.7 dBc
     - -73.2 dBc
     - -0.5 dB
   * -
     - 200 mVpp
     - -61.8 dBc
     - -60.0 dBc
     - +1.8 dB
   * - fs_cold
     - 100 mVpp
     - -57.0 dBc
     - -55.4 dBc
     - +1.6 dB
   * -
     - 200 mVpp
     - -47.8 dBc
     - -47.3 dBc
     - +0.5 dB

Model minus transistors lies between -1.6 dB and +2.1 dB over the
corners that ran.

Near the passband edge the same comparison is made with 100 mVpp tones, gain in dB
and THD in dBc.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone
     - Transistor gain
     - Model gain
     - Transistor THD
     - Model THD
   * - tt
     - 1 MHz
     - 0.01
     - 0.05
     - -36.7
     - -43.1
   * -
     - 2 MHz
     - 0.68
     - 0.40
     - -22.3
     - -24.9
   * - ss_hot
     - 1 MHz
     - -0.02
     - 0.01
     - -38.4
     - -45.0
   * -
     - 2 MHz
     - 0.13
     - 0.10
     - -25.5
     - -27.2
   * - ff_cold
     - 1 MHz
     - 0.05
     - 0.07
     - -35.2
     - -40.2
   * -
     - 2 MHz
     - 0.46
     - 0.62
     - -20.3
     - -22.5
   * - sf_cold
     - 1 MHz
     - 0.00
     - 0.03
     - -38.5
     - -43.7
   * -
     - 2 MHz
     - 0.68
     - 0.45
     - -21.5
     - -23.6
   * - fs_cold
     - 1 MHz
     - 0.02
     - 0.06
     - -32.3
     - -36.9
   * -
     - 2 MHz
     - 0.35
     - 0.48
     - -19.2
     - -23.0

There model minus transistors lies between -0.29 dB and +0.16 dB in gain
and between -6.5 dB and -1.7 dB in THD. The tone sweep below is
only as close to the transistors as this comparison shows.

Where the two searches pick different codes, the sweeps below follow the model's own search.

THD against amplitude
---------------------

THD in dBc of a 100 kHz tone on the model filter, against the input amplitude.
The open markers in the plot are the transistor filter from the table above.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 20 mVpp
     - -81.6
     - -81.7
     - -82.8
     - -93.6
     - -70.5
   * - 50 mVpp
     - -73.2
     - -73.4
     - -74.5
     - -83.4
     - -62.3
   * - 100 mVpp
     - -65.9
     - -66.1
     - -67.1
     - -73.2
     - -55.7
   * - 150 mVpp
     - -60.5
     - -61.0
     - -61.7
     - -65.9
     - -51.3
   * - 200 mVpp
     - -56.0
     - -56.6
     - -57.0
     - -60.0
     - -47.6
   * - 300 mVpp
     - -48.0
     - -49.0
     - -48.8
     - -48.0
     - -40.6
   * - 400 mVpp
     - -39.6
     - -41.2
     - -40.4
     - -38.4
     - -31.0

The passband gain in dB at 400 mVpp shows how far the output has compressed.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 400 mVpp
     - 0.02
     - 0.01
     - 0.02
     - 0.11
     - 0.00

.. image:: thd_vs_amplitude.png

Tones to 10 MHz
---------------

Gain in dB of 100 mVpp tones on the model filter.

.. list-table::
   :header-rows: 1

   * - Tone
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 0.1 MHz
     - 0.00
     - -0.01
     - 0.00
     - -0.01
     - 0.01
   * - 0.2 MHz
     - 0.00
     - -0.01
     - 0.00
     - -0.01
     - 0.01
   * - 0.5 MHz
     - 0.01
     - -0.01
     - 0.01
     - 0.00
     - 0.02
   * - 1 MHz
     - 0.05
     - 0.01
     - 0.07
     - 0.03
     - 0.06
   * - 2 MHz
     - 0.40
     - 0.11
     - 0.71
     - 0.45
     - 0.45
   * - 4 MHz
     - -6.05
     - -5.34
     - -6.04
     - -6.26
     - -5.96
   * - 6 MHz
     - -11.68
     - -10.99
     - -11.58
     - -11.71
     - -11.53
   * - 8 MHz
     - -16.53
     - -15.86
     - -16.37
     - -16.40
     - -16.35
   * - 10 MHz
     - -20.97
     - -20.31
     - -20.75
     - -20.66
     - -20.78

THD in dBc of the same tones.

.. list-table::
   :header-rows: 1

   * - Tone
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 0.1 MHz
     - -65.9
     - -66.1
     - -67.1
     - -73.2
     - -55.7
   * - 0.2 MHz
     - -61.4
     - -61.7
     - -62.6
     - -67.8
     - -50.5
   * - 0.5 MHz
     - -54.0
     - -54.7
     - -54.0
     - -60.7
     - -43.0
   * - 1 MHz
     - -43.1
     - -45.8
     - -41.8
     - -43.7
     - -37.4
   * - 2 MHz
     - -24.9
     - -27.9
     - -23.5
     - -23.6
     - -24.2
   * - 4 MHz
     - -26.0
     - -26.7
     - -25.2
     - -25.3
     - -24.9
   * - 6 MHz
     - -31.0
     - -31.9
     - -30.0
     - -30.1
     - -28.8
   * - 8 MHz
     - -35.9
     - -37.0
     - -34.6
     - -34.9
     - -32.2
   * - 10 MHz
     - -40.5
     - -41.7
     - -38.9
     - -39.6
     - -35.1

Cutoff against code
-------------------

Cutoff in MHz of the model filter and of the transistor filter, as model / transistors,
from the same AC deck (benches/model/filter_codes.sp). The last row is the largest
disagreement over the 16 codes.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_cold
   * - 0
     - 2.778 / 2.811
     - 2.260 / 2.287
     - 3.360 / 3.400
     - 2.843 / 2.870
     - 2.807 / 2.861
   * - 1
     - 2.986 / 3.018
     - 2.426 / 2.450
     - 3.618 / 3.656
     - 3.050 / 3.073
     - 3.021 / 3.076
   * - 2
     - 3.190 / 3.221
     - 2.588 / 2.611
     - 3.872 / 3.910
     - 3.251 / 3.272
     - 3.230 / 3.288
   * - 3
     - 3.391 / 3.423
     - 2.747 / 2.770
     - 4.122 / 4.163
     - 3.449 / 3.469
     - 3.435 / 3.498
   * - 4
     - 3.587 / 3.622
     - 2.901 / 2.926
     - 4.370 / 4.413
     - 3.639 / 3.661
     - 3.636 / 3.705
   * - 5
     - 3.781 / 3.819
     - 3.053 / 3.081
     - 4.613 / 4.661
     - 3.828 / 3.852
     - 3.833 / 3.909
   * - 6
     - 3.971 / 4.013
     - 3.201 / 3.233
     - 4.855 / 4.907
     - 4.012 / 4.039
     - 4.027 / 4.109
   * - 7
     - 4.158 / 4.205
     - 3.346 / 3.381
     - 5.093 / 5.150
     - 4.193 / 4.223
     - 4.217 / 4.307
   * - 8
     - 4.340 / 4.392
     - 3.485 / 3.524
     - 5.327 / 5.389
     - 4.363 / 4.397
     - 4.402 / 4.499
   * - 9
     - 4.521 / 4.578
     - 3.625 / 3.667
     - 5.559 / 5.627
     - 4.536 / 4.574
     - 4.586 / 4.690
   * - 10
     - 4.700 / 4.761
     - 3.760 / 3.807
     - 5.790 / 5.862
     - 4.705 / 4.746
     - 4.767 / 4.876
   * - 11
     - 4.876 / 4.940
     - 3.894 / 3.943
     - 6.018 / 6.094
     - 4.871 / 4.914
     - 4.944 / 5.059
   * - 12
     - 5.048 / 5.116
     - 4.024 / 4.075
     - 6.242 / 6.322
     - 5.032 / 5.076
     - 5.119 / 5.239
   * - 13
     - 5.219 / 5.288
     - 4.152 / 4.204
     - 6.465 / 6.547
     - 5.191 / 5.235
     - 5.290 / 5.414
   * - 14
     - 5.387 / 5.457
     - 4.277 / 4.329
     - 6.685 / 6.770
     - 5.348 / 5.389
     - 5.459 / 5.586
   * - 15
     - 5.553 / 5.624
     - 4.400 / 4.451
     - 6.903 / 6.988
     - 5.502 / 5.537
     - 5.626 / 5.755
   * - worst
     - 1.32 %
     - 1.27 %
     - 1.28 %
     - 0.94 %
     - 2.29 %

.. image:: cutoff_model_vs_code.png
