Corner crossings
================

Each block's shortest bench run once at the crossings of the specification's
ranges that the five sign-off corners leave out (benches/crossings.toml), with
the extracted core and the other blocks on their schematics. ota is the OTA,
tune the core with the tuning DAC, stability the two buffers, power the enable
and the highest code, function the whole filter. Mismatch samples are left out.
Every row is run at every crossing, including rows that the sign-off runs hold
at one corner only. The lines below are signoff's own, unedited.

Made by ``make crossings`` on 2026-12-25 14:42 UTC.

ss_cold
-------

::

   ota ss_cold: gm0_us=125.98, gm8_us=185.38, gm15_us=227.4, gm_ratio=1.8051, phase_lag_4m_deg=9.0488, gain_db=48.58, offset_na=39.327, offset_mv=0.21214, supply_mv_per_v=0.11792, pair_vgs=0.4986
   row pair_vgs, missed on the schematic: 0.4986 V (at most 0.4) at ss_cold
   row ota_supply, met on the schematic: 0.11792 mV/V (at most 2.5) at ss_cold
   row ota_gain, missed on the schematic: 48.5795 dB (at least 52) at ss_cold
   row ota_phase_lag, missed on the schematic: 9.04883 deg (at most 8) at ss_cold
   row ota_gm_code0, met on the schematic: 125.977 uS (at most 164) at ss_cold
   row ota_gm_code15, missed on the schematic: 227.398 uS (at least 303) at ss_cold
   row ota_gm_ratio, missed on the schematic: 1.80508 (at least 2) at ss_cold
   row ota_offset, met on the schematic: 39.3271 nA (at least -50, at most 50) at ss_cold
   ota: signoff sim exited with status 1
   tune ss_cold: search_g0=-0.0062745..-0.0041566, search_fc=2.5655e+06..4.8856e+06, g1k=-0.0041568, gmax=-0.0041568, g_half=-0.23123, g_fc=-3.0001, fc_mhz=4.0583, step_pct=6.9924, gain_db=-0.0041568, peaking_db=-1e-09, q=0.71502, offset_mv=0.42617
   row cutoff, met on the schematic: 4.05828 MHz (at least 3.8, at most 4.2) at ss_cold
   row code_step, met on the schematic: 6.99237 % (at most 8) at ss_cold
   row dc_gain, met on the schematic: -0.00415681 dB (at least -0.5, at most 0.5) at ss_cold
   row peaking, met on the schematic: -1e-09 dB (at most 0.5) at ss_cold
   row q_window, met on the schematic: 0.715018 (at least 0.7, at most 0.78) at ss_cold
   stability ss_cold: ref_unity=4.018e+07, ref_phase=-84.919, pm_ref_deg=95.081, out_unity=4.2069e+07, out_phase=-87.023, pm_out_deg=92.977
   row pm_ref_buffer, met on the schematic: 95.0808 deg (at least 55) at ss_cold
   row pm_out_buffer, met on the schematic: 92.9769 deg (at least 55) at ss_cold
   power ss_cold: supply_on=-0.00048748, supply_off=-1e-05, idd_code15_ua=487.48, idd_off_ua=0.00045
   row powerdown, met on the schematic: 0.00045 uA (at most 1) at ss_cold
   row powerdown_fs_hot, met on the schematic: 0.00594 uA (at most 1) at ss_cold temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.0057 uA (at most 1) at ss_cold temp=70
   row supply_code15, met on the schematic: 487.476 uA (at most 600) at ss_cold
   function ss_cold: pass_max=0.65037, pass_min=0.55055, stop_max=0.60228, stop_min=0.60134, rejection_db=40.492
   row function_typical, met on the schematic: 40.4923 dB (at least 20) at ss_cold
   row function, met on the schematic: 40.4923 dB (at least 20) at ss_cold

ff_hot_low
----------

::

   ota ff_hot_low: gm0_us=107.37, gm8_us=165.38, gm15_us=210.43, gm_ratio=1.9599, phase_lag_4m_deg=9.9123, gain_db=45.642, offset_na=73.094, offset_mv=0.44198, supply_mv_per_v=0.74419, pair_vgs=0.42161
   row pair_vgs, missed on the schematic: 0.42161 V (at most 0.4) at ff_hot_low
   row ota_supply, met on the schematic: 0.744188 mV/V (at most 2.5) at ff_hot_low
   row ota_gain, missed on the schematic: 45.6424 dB (at least 52) at ff_hot_low
   row ota_phase_lag, missed on the schematic: 9.91234 deg (at most 8) at ff_hot_low
   row ota_gm_code0, met on the schematic: 107.368 uS (at most 164) at ff_hot_low
   row ota_gm_code15, missed on the schematic: 210.429 uS (at least 303) at ff_hot_low
   row ota_gm_ratio, missed on the schematic: 1.95989 (at least 2) at ff_hot_low
   row ota_offset, missed on the schematic: 73.0939 nA (at least -50, at most 50) at ff_hot_low
   ota: signoff sim exited with status 1
   tune ff_hot_low: search_g0=-0.026911..-0.023357, search_fc=2.7752e+06..5.7442e+06, g1k=-0.023398, gmax=0.046451, g_half=-0.023971, g_fc=-3.0209, fc_mhz=4.024, step_pct=7.6725, gain_db=-0.023398, peaking_db=0.069849, q=0.76411, offset_mv=1.352
   row cutoff, met on the schematic: 4.02402 MHz (at least 3.8, at most 4.2) at ff_hot_low
   row code_step, met on the schematic: 7.67246 % (at most 8) at ff_hot_low
   row dc_gain, met on the schematic: -0.023398 dB (at least -0.5, at most 0.5) at ff_hot_low
   row peaking, met on the schematic: 0.0698487 dB (at most 0.5) at ff_hot_low
   row q_window, met on the schematic: 0.764114 (at least 0.7, at most 0.78) at ff_hot_low
   stability ff_hot_low: ref_unity=4.1319e+07, ref_phase=-98.093, pm_ref_deg=81.907, out_unity=4.3206e+07, out_phase=-103.91, pm_out_deg=76.092
   row pm_ref_buffer, met on the schematic: 81.9075 deg (at least 55) at ff_hot_low
   row pm_out_buffer, met on the schematic: 76.0923 deg (at least 55) at ff_hot_low
   power ff_hot_low: supply_on=-0.00050552, supply_off=-1.0245e-05, idd_code15_ua=505.52, idd_off_ua=0.24474
   row powerdown, met on the schematic: 0.24474 uA (at most 1) at ff_hot_low
   row powerdown_fs_hot, met on the schematic: 0.25611 uA (at most 1) at ff_hot_low temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.24474 uA (at most 1) at ff_hot_low temp=70
   row supply_code15, met on the schematic: 505.516 uA (at most 600) at ff_hot_low
   function ff_hot_low: pass_max=0.65103, pass_min=0.55129, stop_max=0.60266, stop_min=0.60103, rejection_db=35.751
   row function_typical, met on the schematic: 35.7514 dB (at least 20) at ff_hot_low
   row function, met on the schematic: 35.7514 dB (at least 20) at ff_hot_low

ff_hot_high
-----------

::

   ota ff_hot_high: gm0_us=111.27, gm8_us=171.42, gm15_us=218.66, gm_ratio=1.9653, phase_lag_4m_deg=9.7583, gain_db=49.919, offset_na=73.016, offset_mv=0.42595, supply_mv_per_v=0.3199, pair_vgs=0.42023
   row pair_vgs, missed on the schematic: 0.420226 V (at most 0.4) at ff_hot_high
   row ota_supply, met on the schematic: 0.319898 mV/V (at most 2.5) at ff_hot_high
   row ota_gain, missed on the schematic: 49.9185 dB (at least 52) at ff_hot_high
   row ota_phase_lag, missed on the schematic: 9.75832 deg (at most 8) at ff_hot_high
   row ota_gm_code0, met on the schematic: 111.265 uS (at most 164) at ff_hot_high
   row ota_gm_code15, missed on the schematic: 218.665 uS (at least 303) at ff_hot_high
   row ota_gm_ratio, missed on the schematic: 1.96526 (at least 2) at ff_hot_high
   row ota_offset, missed on the schematic: 73.0161 nA (at least -50, at most 50) at ff_hot_high
   ota: signoff sim exited with status 1
   tune ff_hot_high: search_g0=-0.016981..-0.0124, search_fc=2.8976e+06..6.0509e+06, g1k=-0.014768, gmax=0.067227, g_half=0.0024594, g_fc=-3.0141, fc_mhz=3.9933, step_pct=7.6449, gain_db=-0.014768, peaking_db=0.081995, q=0.76784, offset_mv=1.5015
   row cutoff, met on the schematic: 3.99329 MHz (at least 3.8, at most 4.2) at ff_hot_high
   row code_step, met on the schematic: 7.64495 % (at most 8) at ff_hot_high
   row dc_gain, met on the schematic: -0.014768 dB (at least -0.5, at most 0.5) at ff_hot_high
   row peaking, met on the schematic: 0.0819948 dB (at most 0.5) at ff_hot_high
   row q_window, met on the schematic: 0.767839 (at least 0.7, at most 0.78) at ff_hot_high
   stability ff_hot_high: ref_unity=4.1483e+07, ref_phase=-98.133, pm_ref_deg=81.867, out_unity=4.3205e+07, out_phase=-103.82, pm_out_deg=76.182
   row pm_ref_buffer, met on the schematic: 81.867 deg (at least 55) at ff_hot_high
   row pm_out_buffer, met on the schematic: 76.1821 deg (at least 55) at ff_hot_high
   power ff_hot_high: supply_on=-0.00051385, supply_off=-1.0256e-05, idd_code15_ua=513.85, idd_off_ua=0.25611
   row powerdown, met on the schematic: 0.25611 uA (at most 1) at ff_hot_high
   row powerdown_fs_hot, met on the schematic: 0.25611 uA (at most 1) at ff_hot_high temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.25611 uA (at most 1) at ff_hot_high temp=70
   row supply_code15, met on the schematic: 513.845 uA (at most 600) at ff_hot_high
   function ff_hot_high: pass_max=0.65118, pass_min=0.5513, stop_max=0.60279, stop_min=0.60106, rejection_db=35.215
   row function_typical, met on the schematic: 35.2151 dB (at least 20) at ff_hot_high
   row function, met on the schematic: 35.2151 dB (at least 20) at ff_hot_high

sf_hot_high
-----------

::

   ota sf_hot_high: gm0_us=115.29, gm8_us=173.49, gm15_us=217.99, gm_ratio=1.8908, phase_lag_4m_deg=9.3302, gain_db=50.87, offset_na=50.636, offset_mv=0.29187, supply_mv_per_v=0.36299, pair_vgs=0.41292
   row pair_vgs, missed on the schematic: 0.412924 V (at most 0.4) at sf_hot_high
   row ota_supply, met on the schematic: 0.362989 mV/V (at most 2.5) at sf_hot_high
   row ota_gain, missed on the schematic: 50.8697 dB (at least 52) at sf_hot_high
   row ota_phase_lag, missed on the schematic: 9.3302 deg (at most 8) at sf_hot_high
   row ota_gm_code0, met on the schematic: 115.287 uS (at most 164) at sf_hot_high
   row ota_gm_code15, missed on the schematic: 217.986 uS (at least 303) at sf_hot_high
   row ota_gm_ratio, missed on the schematic: 1.89081 (at least 2) at sf_hot_high
   row ota_offset, missed on the schematic: 50.6357 nA (at least -50, at most 50) at sf_hot_high
   ota: signoff sim exited with status 1
   tune sf_hot_high: search_g0=-0.014217..-0.011877, search_fc=2.6346e+06..5.2529e+06, g1k=-0.01247, gmax=0.0022772, g_half=-0.12841, g_fc=-3.009, fc_mhz=3.9211, step_pct=7.2065, gain_db=-0.01247, peaking_db=0.014747, q=0.73963, offset_mv=0.9386
   row cutoff, met on the schematic: 3.92112 MHz (at least 3.8, at most 4.2) at sf_hot_high
   row code_step, met on the schematic: 7.20649 % (at most 8) at sf_hot_high
   row dc_gain, met on the schematic: -0.0124697 dB (at least -0.5, at most 0.5) at sf_hot_high
   row peaking, met on the schematic: 0.0147469 dB (at most 0.5) at sf_hot_high
   row q_window, met on the schematic: 0.739632 (at least 0.7, at most 0.78) at sf_hot_high
   stability sf_hot_high: ref_unity=4.1234e+07, ref_phase=-86.822, pm_ref_deg=93.178, out_unity=4.4584e+07, out_phase=-90.918, pm_out_deg=89.082
   row pm_ref_buffer, met on the schematic: 93.1776 deg (at least 55) at sf_hot_high
   row pm_out_buffer, met on the schematic: 89.0817 deg (at least 55) at sf_hot_high
   power sf_hot_high: supply_on=-0.00051069, supply_off=-1.0005e-05, idd_code15_ua=510.69, idd_off_ua=0.00517
   row powerdown, met on the schematic: 0.00517 uA (at most 1) at sf_hot_high
   row powerdown_fs_hot, met on the schematic: 0.00517 uA (at most 1) at sf_hot_high temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.00517 uA (at most 1) at sf_hot_high temp=70
   row supply_code15, met on the schematic: 510.694 uA (at most 600) at sf_hot_high
   function sf_hot_high: pass_max=0.65079, pass_min=0.55094, stop_max=0.60215, stop_min=0.60071, rejection_db=36.863
   row function_typical, met on the schematic: 36.8634 dB (at least 20) at sf_hot_high
   row function, met on the schematic: 36.8634 dB (at least 20) at sf_hot_high

fs_hot_high
-----------

::

   ota fs_hot_high: gm0_us=108.27, gm8_us=166.1, gm15_us=210.43, gm_ratio=1.9435, phase_lag_4m_deg=10.365, gain_db=50.615, offset_na=46.541, offset_mv=0.2802, supply_mv_per_v=0.36943, pair_vgs=0.46302
   row pair_vgs, missed on the schematic: 0.463024 V (at most 0.4) at fs_hot_high
   row ota_supply, met on the schematic: 0.369434 mV/V (at most 2.5) at fs_hot_high
   row ota_gain, missed on the schematic: 50.615 dB (at least 52) at fs_hot_high
   row ota_phase_lag, missed on the schematic: 10.3654 deg (at most 8) at fs_hot_high
   row ota_gm_code0, met on the schematic: 108.274 uS (at most 164) at fs_hot_high
   row ota_gm_code15, missed on the schematic: 210.43 uS (at least 303) at fs_hot_high
   row ota_gm_ratio, missed on the schematic: 1.9435 (at least 2) at fs_hot_high
   row ota_offset, met on the schematic: 46.541 nA (at least -50, at most 50) at fs_hot_high
   ota: signoff sim exited with status 1
   tune fs_hot_high: search_g0=-0.011393..-0.0037848, search_fc=2.5081e+06..5.2155e+06, g1k=-0.0069585, gmax=0.03562, g_half=-0.042871, g_fc=-3.0055, fc_mhz=4.0065, step_pct=7.628, gain_db=-0.0069585, peaking_db=0.042578, q=0.75673, offset_mv=0.9173
   row cutoff, met on the schematic: 4.00648 MHz (at least 3.8, at most 4.2) at fs_hot_high
   row code_step, met on the schematic: 7.62796 % (at most 8) at fs_hot_high
   row dc_gain, met on the schematic: -0.00695847 dB (at least -0.5, at most 0.5) at fs_hot_high
   row peaking, met on the schematic: 0.0425782 dB (at most 0.5) at fs_hot_high
   row q_window, met on the schematic: 0.756732 (at least 0.7, at most 0.78) at fs_hot_high
   stability fs_hot_high: ref_unity=3.1576e+07, ref_phase=-101.03, pm_ref_deg=78.967, out_unity=3.1764e+07, out_phase=-104.51, pm_out_deg=75.491
   row pm_ref_buffer, met on the schematic: 78.9666 deg (at least 55) at fs_hot_high
   row pm_out_buffer, met on the schematic: 75.4907 deg (at least 55) at fs_hot_high
   power fs_hot_high: supply_on=-0.00050015, supply_off=-1.0896e-05, idd_code15_ua=500.15, idd_off_ua=0.89589
   row powerdown, met on the schematic: 0.89589 uA (at most 1) at fs_hot_high
   row powerdown_fs_hot, met on the schematic: 0.89589 uA (at most 1) at fs_hot_high temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.89589 uA (at most 1) at fs_hot_high temp=70
   row supply_code15, met on the schematic: 500.149 uA (at most 600) at fs_hot_high
   function fs_hot_high: pass_max=0.65084, pass_min=0.55096, stop_max=0.60268, stop_min=0.60158, rejection_db=39.163
   row function_typical, met on the schematic: 39.1634 dB (at least 20) at fs_hot_high
   row function, met on the schematic: 39.1634 dB (at least 20) at fs_hot_high

ss_hot_rc_low
-------------

::

   ota ss_hot_rc_low: gm0_us=115.28, gm8_us=175.11, gm15_us=221.58, gm_ratio=1.922, phase_lag_4m_deg=9.8619, gain_db=48.007, offset_na=63.898, offset_mv=0.36491, supply_mv_per_v=0.0087387, pair_vgs=0.45813
   row pair_vgs, missed on the schematic: 0.458133 V (at most 0.4) at ss_hot_rc_low
   row ota_supply, met on the schematic: 0.00873872 mV/V (at most 2.5) at ss_hot_rc_low
   row ota_gain, missed on the schematic: 48.0068 dB (at least 52) at ss_hot_rc_low
   row ota_phase_lag, missed on the schematic: 9.86185 deg (at most 8) at ss_hot_rc_low
   row ota_gm_code0, met on the schematic: 115.283 uS (at most 164) at ss_hot_rc_low
   row ota_gm_code15, missed on the schematic: 221.578 uS (at least 303) at ss_hot_rc_low
   row ota_gm_ratio, missed on the schematic: 1.92204 (at least 2) at ss_hot_rc_low
   row ota_offset, missed on the schematic: 63.8976 nA (at least -50, at most 50) at ss_hot_rc_low
   ota: signoff sim exited with status 1
   tune ss_hot_rc_low: search_g0=-0.014792..-0.013168, search_fc=3.0485e+06..6.2294e+06, g1k=-0.013674, gmax=0.042811, g_half=-0.034017, g_fc=-3.0114, fc_mhz=3.9453, step_pct=7.4229, gain_db=-0.013674, peaking_db=0.056485, q=0.75999, offset_mv=1.1281
   row cutoff, met on the schematic: 3.94532 MHz (at least 3.8, at most 4.2) at ss_hot_rc_low
   row code_step, met on the schematic: 7.42287 % (at most 8) at ss_hot_rc_low
   row dc_gain, met on the schematic: -0.0136743 dB (at least -0.5, at most 0.5) at ss_hot_rc_low
   row peaking, met on the schematic: 0.0564851 dB (at most 0.5) at ss_hot_rc_low
   row q_window, met on the schematic: 0.759987 (at least 0.7, at most 0.78) at ss_hot_rc_low
   stability ss_hot_rc_low: ref_unity=4.5977e+07, ref_phase=-96.159, pm_ref_deg=83.841, out_unity=4.9658e+07, out_phase=-102.37, pm_out_deg=77.631
   row pm_ref_buffer, met on the schematic: 83.8413 deg (at least 55) at ss_hot_rc_low
   row pm_out_buffer, met on the schematic: 77.6307 deg (at least 55) at ss_hot_rc_low
   power ss_hot_rc_low: supply_on=-0.00050701, supply_off=-1.0006e-05, idd_code15_ua=507.01, idd_off_ua=0.0057
   row powerdown, met on the schematic: 0.0057 uA (at most 1) at ss_hot_rc_low
   row powerdown_fs_hot, met on the schematic: 0.00594 uA (at most 1) at ss_hot_rc_low temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.0057 uA (at most 1) at ss_hot_rc_low temp=70
   row supply_code15, met on the schematic: 507.006 uA (at most 600) at ss_hot_rc_low
   function ss_hot_rc_low: pass_max=0.65069, pass_min=0.55088, stop_max=0.60269, stop_min=0.6012, rejection_db=36.572
   row function_typical, met on the schematic: 36.5718 dB (at least 20) at ss_hot_rc_low
   row function, met on the schematic: 36.5718 dB (at least 20) at ss_hot_rc_low

ff_cold_rc_high
---------------

::

   ota ff_cold_rc_high: gm0_us=126.09, gm8_us=187.97, gm15_us=231.62, gm_ratio=1.837, phase_lag_4m_deg=8.8053, gain_db=49.658, offset_na=40.995, offset_mv=0.2181, supply_mv_per_v=0.1882, pair_vgs=0.46237
   row pair_vgs, missed on the schematic: 0.462369 V (at most 0.4) at ff_cold_rc_high
   row ota_supply, met on the schematic: 0.1882 mV/V (at most 2.5) at ff_cold_rc_high
   row ota_gain, missed on the schematic: 49.6585 dB (at least 52) at ff_cold_rc_high
   row ota_phase_lag, missed on the schematic: 8.8053 deg (at most 8) at ff_cold_rc_high
   row ota_gm_code0, met on the schematic: 126.088 uS (at most 164) at ff_cold_rc_high
   row ota_gm_code15, missed on the schematic: 231.621 uS (at least 303) at ff_cold_rc_high
   row ota_gm_ratio, missed on the schematic: 1.83698 (at least 2) at ff_cold_rc_high
   row ota_offset, met on the schematic: 40.9951 nA (at least -50, at most 50) at ff_cold_rc_high
   ota: signoff sim exited with status 1
   tune ff_cold_rc_high: search_g0=-0.013114..-0.011014, search_fc=2.5373e+06..4.9102e+06, g1k=-0.011051, gmax=-0.011051, g_half=-0.19564, g_fc=-3.0067, fc_mhz=4.0629, step_pct=7.1726, gain_db=-0.011052, peaking_db=0, q=0.72456, offset_mv=0.68347
   row cutoff, met on the schematic: 4.06287 MHz (at least 3.8, at most 4.2) at ff_cold_rc_high
   row code_step, met on the schematic: 7.17264 % (at most 8) at ff_cold_rc_high
   row dc_gain, met on the schematic: -0.0110515 dB (at least -0.5, at most 0.5) at ff_cold_rc_high
   row peaking, met on the schematic: 0 dB (at most 0.5) at ff_cold_rc_high
   row q_window, met on the schematic: 0.724562 (at least 0.7, at most 0.78) at ff_cold_rc_high
   stability ff_cold_rc_high: ref_unity=4.1736e+07, ref_phase=-84.595, pm_ref_deg=95.405, out_unity=4.4315e+07, out_phase=-87.46, pm_out_deg=92.54
   row pm_ref_buffer, met on the schematic: 95.405 deg (at least 55) at ff_cold_rc_high
   row pm_out_buffer, met on the schematic: 92.5397 deg (at least 55) at ff_cold_rc_high
   power ff_cold_rc_high: supply_on=-0.00050916, supply_off=-1.0003e-05, idd_code15_ua=509.16, idd_off_ua=0.00323
   row powerdown, met on the schematic: 0.00323 uA (at most 1) at ff_cold_rc_high
   row powerdown_fs_hot, met on the schematic: 0.25576 uA (at most 1) at ff_cold_rc_high temp=70 vdd=1.3
   row powerdown_hot, met on the schematic: 0.25576 uA (at most 1) at ff_cold_rc_high temp=70
   row supply_code15, met on the schematic: 509.163 uA (at most 600) at ff_cold_rc_high
   function ff_cold_rc_high: pass_max=0.65067, pass_min=0.55087, stop_max=0.602, stop_min=0.60078, rejection_db=38.277
   row function_typical, met on the schematic: 38.2769 dB (at least 20) at ff_cold_rc_high
   row function, met on the schematic: 38.2769 dB (at least 20) at ff_cold_rc_high

