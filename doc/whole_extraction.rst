Whole extraction
================

The tune, noise and thd benches of the filter run once at each of the five corners on
the flat extraction of the whole drawn IP (gasket_biquad with its rings and routes),
with the bench surroundings and no estimated wire loads. Mismatch samples are left
out. The lines below are signoff's own, unedited.

Made by ``make whole-extraction`` on 2026-12-26 06:14 UTC from revision
78f1698.

tt
--

::

   tune tt: search_g0=-0.014252..-0.01099, search_fc=2.8003e+06..5.6715e+06, g1k=-0.012078, gmax=0.0014065, g_half=-0.12208, g_fc=-3.0122, fc_mhz=4.0179, step_pct=7.4349, gain_db=-0.012078, peaking_db=0.013484, q=0.74098, offset_mv=0.77498
   noise tt: search_g0=-0.014252..-0.01099, search_fc=2.8003e+06..5.6715e+06, noise_uv=76.854
   thd tt: search_g0=-0.014252..-0.01099, search_fc=2.8003e+06..5.6715e+06, thd_db=-67.586

ss_hot
------

::

   tune ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2937e+06..4.5403e+06, g1k=-0.018132, gmax=-0.018132, g_half=-0.18555, g_fc=-3.0184, fc_mhz=4.0098, step_pct=7.328, gain_db=-0.018132, peaking_db=0, q=0.72847, offset_mv=0.36599
   noise ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2937e+06..4.5403e+06, noise_uv=79.744
   thd ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2937e+06..4.5403e+06, thd_db=-65.727

ff_cold
-------

::

   tune ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3615e+06..6.9534e+06, g1k=-0.012136, gmax=0.040972, g_half=-0.048055, g_fc=-3.0125, fc_mhz=4.1154, step_pct=7.5142, gain_db=-0.012136, peaking_db=0.053108, q=0.75676, offset_mv=1.1481
   noise ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3615e+06..6.9534e+06, noise_uv=76.62
   thd ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3615e+06..6.9534e+06, thd_db=-69.168

sf_cold
-------

::

   tune sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8959e+06..5.7052e+06, g1k=-0.016898, gmax=-0.016898, g_half=-0.19008, g_fc=-3.0162, fc_mhz=3.9275, step_pct=7.331, gain_db=-0.016898, peaking_db=0, q=0.72718, offset_mv=0.87571
   noise sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8959e+06..5.7052e+06, noise_uv=70.591
   thd sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8959e+06..5.7052e+06, thd_db=-70.569

fs_cold
-------

::

   tune fs_cold: search_g0=-0.012468..-0.0051182, search_fc=2.8205e+06..5.6911e+06, g1k=-0.0081984, gmax=0.0055764, g_half=-0.10473, g_fc=-3.0075, fc_mhz=4.0456, step_pct=7.4406, gain_db=-0.0081984, peaking_db=0.013775, q=0.74387, offset_mv=0.90106
   noise fs_cold: search_g0=-0.012468..-0.0051182, search_fc=2.8205e+06..5.6911e+06, noise_uv=73.957
   thd fs_cold: search_g0=-0.012468..-0.0051182, search_fc=2.8205e+06..5.6911e+06, thd_db=-58.676

