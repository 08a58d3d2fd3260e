Whole extraction
================

The tune, noise and thd benches of the filter run once at each of the five corners on
the flat extraction of the whole drawn IP (gasket_biquad with its rings and routes),
with the bench surroundings and without benches/wire_loads.inc. Mismatch samples are left
out. The lines below are signoff's own, unedited.

Made by ``make whole-extraction`` on 2026-12-26 13:18 UTC from revision
a945d93.

tt
--

::

   tune tt: search_g0=-0.014252..-0.01099, search_fc=2.7979e+06..5.6497e+06, g1k=-0.012078, gmax=0.00030604, g_half=-0.12354, g_fc=-3.0124, fc_mhz=4.0103, step_pct=7.4198, gain_db=-0.012078, peaking_db=0.012384, q=0.74067, offset_mv=0.77498
   noise tt: search_g0=-0.014252..-0.01099, search_fc=2.7979e+06..5.6497e+06, noise_uv=76.715
   thd tt: search_g0=-0.014252..-0.01099, search_fc=2.7979e+06..5.6497e+06, thd_db=-67.497

ss_hot
------

::

   tune ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2912e+06..4.5192e+06, g1k=-0.018132, gmax=-0.018132, g_half=-0.18906, g_fc=-3.0183, fc_mhz=3.995, step_pct=7.3042, gain_db=-0.018132, peaking_db=0, q=0.72769, offset_mv=0.36599
   noise ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2912e+06..4.5192e+06, noise_uv=79.458
   thd ss_hot: search_g0=-0.021135..-0.016276, search_fc=2.2912e+06..4.5192e+06, thd_db=-65.666

ff_cold
-------

::

   tune ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3594e+06..6.9321e+06, g1k=-0.012136, gmax=0.040302, g_half=-0.0485, g_fc=-3.0123, fc_mhz=4.1111, step_pct=7.5007, gain_db=-0.012136, peaking_db=0.052438, q=0.75666, offset_mv=1.1481
   noise ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3594e+06..6.9321e+06, noise_uv=76.553
   thd ff_cold: search_g0=-0.013622..-0.0084791, search_fc=3.3594e+06..6.9321e+06, thd_db=-69.087

sf_cold
-------

::

   tune sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8934e+06..5.6833e+06, g1k=-0.016898, gmax=-0.016898, g_half=-0.19105, g_fc=-3.0162, fc_mhz=3.9205, step_pct=7.3101, gain_db=-0.016898, peaking_db=0, q=0.72696, offset_mv=0.87571
   noise sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8934e+06..5.6833e+06, noise_uv=70.491
   thd sf_cold: search_g0=-0.018807..-0.016854, search_fc=2.8934e+06..5.6833e+06, thd_db=-70.512

fs_cold
-------

::

   tune fs_cold: search_g0=-0.012468..-0.0051183, search_fc=2.8184e+06..5.6698e+06, g1k=-0.0081984, gmax=0.0047114, g_half=-0.10563, g_fc=-3.0077, fc_mhz=4.0381, step_pct=7.4249, gain_db=-0.0081984, peaking_db=0.01291, q=0.74368, offset_mv=0.90106
   noise fs_cold: search_g0=-0.012468..-0.0051183, search_fc=2.8184e+06..5.6698e+06, noise_uv=73.822
   thd fs_cold: search_g0=-0.012468..-0.0051183, search_fc=2.8184e+06..5.6698e+06, thd_db=-58.598

