Corner crossings
================

Each block's shortest bench run once at the crossings of the specification's
ranges that the five sign-off corners leave out (benches/crossings.toml), with
every drawn block extracted. ota is the OTA, tune the core with the tuning DAC,
stability the two buffers, power the enable and the highest code, function and
stopband the whole filter. Mismatch samples are left out.
Every row is run at every crossing, including rows that the sign-off runs hold
at one corner only. The lines below are signoff's own, unedited.

Made by ``make crossings`` on 2026-12-26 13:29 UTC from revision
0afc12c.

ss_cold
-------

::

   ota ss_cold: gm0_us=126.94, gm8_us=187.53, gm15_us=230.08, gm_ratio=1.8126, phase_lag_4m_deg=9.0184, gain_db=48.569, offset_na=14.695, offset_mv=0.078362, supply_mv_per_v=0.16849, pair_vgs=0.49906
   row pair_vgs, missed on the schematic: 0.499055 V (at most 0.4) at ss_cold
   row ota_supply, met on the schematic: 0.168486 mV/V (at most 2.5) at ss_cold
   row ota_gain, missed on the schematic: 48.5688 dB (at least 52) at ss_cold
   row ota_phase_lag, missed on the schematic: 9.01837 deg (at most 8) at ss_cold
   row ota_gm_code0, met on the schematic: 126.938 uS (at most 164) at ss_cold
   row ota_gm_code15, missed on the schematic: 230.084 uS (at least 303) at ss_cold
   row ota_gm_ratio, missed on the schematic: 1.81257 (at least 2) at ss_cold
   row ota_offset, met on the schematic: 14.695 nA (at least -50, at most 50) at ss_cold
   ota: signoff sim exited with status 1
   tune ss_cold: search_g0=-0.014344..-0.011568, search_fc=2.5782e+06..4.973e+06, g1k=-0.011563, gmax=-0.011563, g_half=-0.23273, g_fc=-3.0108, fc_mhz=3.9605, step_pct=7.1885, gain_db=-0.011563, peaking_db=0, q=0.71644, offset_mv=0.52965
   row cutoff, met: 3.96048 MHz (at least 3.8, at most 4.2) at ss_cold
   row code_step, met: 7.18849 % (at most 8) at ss_cold
   row dc_gain, met: -0.0115632 dB (at least -0.5, at most 0.5) at ss_cold
   row peaking, met: 0 dB (at most 0.5) at ss_cold
   row q_window, met: 0.716441 (at least 0.7, at most 0.78) at ss_cold
   stability ss_cold: unity_ref_mhz=4.566, pm_ref_deg=110.87, gain_margin_ref_db=14.526, unity_out_mhz=25.794, pm_out_deg=72.998, gain_margin_out_db=15.601
   row pm_ref_buffer, met: 110.8736 deg (at least 55) at ss_cold
   row pm_out_buffer, met: 72.9984 deg (at least 55) at ss_cold
   power ss_cold: supply_on=-0.00044597, supply_off=-1.0001e-05, idd_code15_ua=445.97, idd_off_ua=0.00051
   row powerdown, met: 0.00051 uA (at most 1) at ss_cold
   row powerdown_fs_hot, met: 0.00619 uA (at most 1) at ss_cold temp=70 vdd=1.3
   row powerdown_hot, met: 0.00593 uA (at most 1) at ss_cold temp=70
   row supply_code15, met: 445.968 uA (at most 600) at ss_cold
   function ss_cold: pass_max=0.65037, pass_min=0.55071, stop_max=0.60321, stop_min=0.60246, rejection_db=42.426
   row function_typical, met: 42.4261 dB (at least 20) at ss_cold
   row function, met: 42.4261 dB (at least 20) at ss_cold
   stopband ss_cold: search_g0=-0.014344..-0.011568, search_fc=2.5782e+06..4.973e+06, attenuation_db=52.149, attenuation_mhz=50, vo_attenuation_db=46.932, vo_attenuation_mhz=50, vref_attenuation_db=54.989, vref_attenuation_mhz=50
   row stopband, met: 52.149 dB (at least 40) at ss_cold

ff_hot_low
----------

::

   ota ff_hot_low: gm0_us=106.9, gm8_us=164.03, gm15_us=208.53, gm_ratio=1.9507, phase_lag_4m_deg=9.9512, gain_db=45.676, offset_na=52.431, offset_mv=0.31965, supply_mv_per_v=0.69311, pair_vgs=0.42118
   row pair_vgs, missed on the schematic: 0.421185 V (at most 0.4) at ff_hot_low
   row ota_supply, met on the schematic: 0.693106 mV/V (at most 2.5) at ff_hot_low
   row ota_gain, missed on the schematic: 45.6756 dB (at least 52) at ff_hot_low
   row ota_phase_lag, missed on the schematic: 9.95117 deg (at most 8) at ff_hot_low
   row ota_gm_code0, met on the schematic: 106.901 uS (at most 164) at ff_hot_low
   row ota_gm_code15, missed on the schematic: 208.528 uS (at least 303) at ff_hot_low
   row ota_gm_ratio, missed on the schematic: 1.95066 (at least 2) at ff_hot_low
   row ota_offset, missed on the schematic: 52.4314 nA (at least -50, at most 50) at ff_hot_low
   ota: signoff sim exited with status 1
   tune ff_hot_low: search_g0=-0.025432..-0.022068, search_fc=2.7526e+06..5.7428e+06, g1k=-0.0221, gmax=0.046175, g_half=-0.030091, g_fc=-3.0224, fc_mhz=3.9965, step_pct=7.5979, gain_db=-0.0221, peaking_db=0.068275, q=0.76261, offset_mv=1.2349
   row cutoff, met: 3.99648 MHz (at least 3.8, at most 4.2) at ff_hot_low
   row code_step, met: 7.59785 % (at most 8) at ff_hot_low
   row dc_gain, met: -0.0220996 dB (at least -0.5, at most 0.5) at ff_hot_low
   row peaking, met: 0.0682749 dB (at most 0.5) at ff_hot_low
   row q_window, met: 0.762609 (at least 0.7, at most 0.78) at ff_hot_low
   stability ff_hot_low: unity_ref_mhz=4.476, pm_ref_deg=91.5, gain_margin_ref_db=35.968, unity_out_mhz=29.3, pm_out_deg=62.551, gain_margin_out_db=13.707
   row pm_ref_buffer, met: 91.4998 deg (at least 55) at ff_hot_low
   row pm_out_buffer, met: 62.5512 deg (at least 55) at ff_hot_low
   power ff_hot_low: supply_on=-0.00046941, supply_off=-1.026e-05, idd_code15_ua=469.4, idd_off_ua=0.25958
   row powerdown, met: 0.25958 uA (at most 1) at ff_hot_low
   row powerdown_fs_hot, met: 0.27115 uA (at most 1) at ff_hot_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.25958 uA (at most 1) at ff_hot_low temp=70
   row supply_code15, met: 469.405 uA (at most 600) at ff_hot_low
   function ff_hot_low: pass_max=0.65091, pass_min=0.55117, stop_max=0.60316, stop_min=0.60203, rejection_db=38.969
   row function_typical, met: 38.9686 dB (at least 20) at ff_hot_low
   row function, met: 38.9686 dB (at least 20) at ff_hot_low
   stopband ff_hot_low: search_g0=-0.025432..-0.022068, search_fc=2.7526e+06..5.7428e+06, attenuation_db=45.53, attenuation_mhz=50, vo_attenuation_db=42.476, vo_attenuation_mhz=50, vref_attenuation_db=50.708, vref_attenuation_mhz=50
   row stopband, met: 45.53 dB (at least 40) at ff_hot_low

ff_hot_high
-----------

::

   ota ff_hot_high: gm0_us=110.77, gm8_us=170, gm15_us=216.64, gm_ratio=1.9557, phase_lag_4m_deg=9.7973, gain_db=49.906, offset_na=51.701, offset_mv=0.30412, supply_mv_per_v=0.34563, pair_vgs=0.41979
   row pair_vgs, missed on the schematic: 0.419795 V (at most 0.4) at ff_hot_high
   row ota_supply, met on the schematic: 0.345634 mV/V (at most 2.5) at ff_hot_high
   row ota_gain, missed on the schematic: 49.906 dB (at least 52) at ff_hot_high
   row ota_phase_lag, missed on the schematic: 9.79726 deg (at most 8) at ff_hot_high
   row ota_gm_code0, met on the schematic: 110.773 uS (at most 164) at ff_hot_high
   row ota_gm_code15, missed on the schematic: 216.638 uS (at least 303) at ff_hot_high
   row ota_gm_ratio, missed on the schematic: 1.95569 (at least 2) at ff_hot_high
   row ota_offset, missed on the schematic: 51.7014 nA (at least -50, at most 50) at ff_hot_high
   ota: signoff sim exited with status 1
   tune ff_hot_high: search_g0=-0.015691..-0.011182, search_fc=2.8758e+06..6.0651e+06, g1k=-0.013507, gmax=0.064394, g_half=-0.0079702, g_fc=-3.0126, fc_mhz=3.9678, step_pct=7.616, gain_db=-0.013507, peaking_db=0.077901, q=0.76541, offset_mv=1.2083
   row cutoff, met: 3.96783 MHz (at least 3.8, at most 4.2) at ff_hot_high
   row code_step, met: 7.61602 % (at most 8) at ff_hot_high
   row dc_gain, met: -0.0135068 dB (at least -0.5, at most 0.5) at ff_hot_high
   row peaking, met: 0.0779011 dB (at most 0.5) at ff_hot_high
   row q_window, met: 0.765409 (at least 0.7, at most 0.78) at ff_hot_high
   stability ff_hot_high: unity_ref_mhz=4.3985, pm_ref_deg=85.997, gain_margin_ref_db=62.408, unity_out_mhz=30.608, pm_out_deg=63.828, gain_margin_out_db=13.893
   row pm_ref_buffer, met: 85.9967 deg (at least 55) at ff_hot_high
   row pm_out_buffer, met: 63.8278 deg (at least 55) at ff_hot_high
   power ff_hot_high: supply_on=-0.00048377, supply_off=-1.0271e-05, idd_code15_ua=483.77, idd_off_ua=0.27115
   row powerdown, met: 0.27115 uA (at most 1) at ff_hot_high
   row powerdown_fs_hot, met: 0.27115 uA (at most 1) at ff_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.27115 uA (at most 1) at ff_hot_high temp=70
   row supply_code15, met: 483.767 uA (at most 600) at ff_hot_high
   function ff_hot_high: pass_max=0.65089, pass_min=0.55102, stop_max=0.6031, stop_min=0.60192, rejection_db=38.559
   row function_typical, met: 38.5585 dB (at least 20) at ff_hot_high
   row function, met: 38.5585 dB (at least 20) at ff_hot_high
   stopband ff_hot_high: search_g0=-0.015691..-0.011182, search_fc=2.8758e+06..6.0651e+06, attenuation_db=45.518, attenuation_mhz=50, vo_attenuation_db=42.668, vo_attenuation_mhz=50, vref_attenuation_db=51.432, vref_attenuation_mhz=50
   row stopband, met: 45.518 dB (at least 40) at ff_hot_high

sf_hot_high
-----------

::

   ota sf_hot_high: gm0_us=116.58, gm8_us=176.63, gm15_us=222.24, gm_ratio=1.9064, phase_lag_4m_deg=9.275, gain_db=50.887, offset_na=25.627, offset_mv=0.14509, supply_mv_per_v=0.39734, pair_vgs=0.41374
   row pair_vgs, missed on the schematic: 0.413745 V (at most 0.4) at sf_hot_high
   row ota_supply, met on the schematic: 0.397339 mV/V (at most 2.5) at sf_hot_high
   row ota_gain, missed on the schematic: 50.8872 dB (at least 52) at sf_hot_high
   row ota_phase_lag, missed on the schematic: 9.27503 deg (at most 8) at sf_hot_high
   row ota_gm_code0, met on the schematic: 116.575 uS (at most 164) at sf_hot_high
   row ota_gm_code15, missed on the schematic: 222.243 uS (at least 303) at sf_hot_high
   row ota_gm_ratio, missed on the schematic: 1.90644 (at least 2) at sf_hot_high
   row ota_offset, met on the schematic: 25.6274 nA (at least -50, at most 50) at sf_hot_high
   ota: signoff sim exited with status 1
   tune sf_hot_high: search_g0=-0.0137..-0.01149, search_fc=2.6546e+06..5.393e+06, g1k=-0.01197, gmax=0.0066637, g_half=-0.12041, g_fc=-3.0123, fc_mhz=3.9976, step_pct=7.4206, gain_db=-0.01197, peaking_db=0.018634, q=0.74133, offset_mv=0.76065
   row cutoff, met: 3.99758 MHz (at least 3.8, at most 4.2) at sf_hot_high
   row code_step, met: 7.42056 % (at most 8) at sf_hot_high
   row dc_gain, met: -0.0119699 dB (at least -0.5, at most 0.5) at sf_hot_high
   row peaking, met: 0.0186336 dB (at most 0.5) at sf_hot_high
   row q_window, met: 0.741326 (at least 0.7, at most 0.78) at sf_hot_high
   stability sf_hot_high: unity_ref_mhz=4.6684, pm_ref_deg=109.74, gain_margin_ref_db=15.868, unity_out_mhz=27.12, pm_out_deg=67.915, gain_margin_out_db=15.168
   row pm_ref_buffer, met: 109.7408 deg (at least 55) at sf_hot_high
   row pm_out_buffer, met: 67.9148 deg (at least 55) at sf_hot_high
   power sf_hot_high: supply_on=-0.00048049, supply_off=-1.0004e-05, idd_code15_ua=480.49, idd_off_ua=0.00432
   row powerdown, met: 0.00432 uA (at most 1) at sf_hot_high
   row powerdown_fs_hot, met: 0.00432 uA (at most 1) at sf_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.00432 uA (at most 1) at sf_hot_high temp=70
   row supply_code15, met: 480.485 uA (at most 600) at sf_hot_high
   function sf_hot_high: pass_max=0.65059, pass_min=0.55076, stop_max=0.60271, stop_min=0.60164, rejection_db=39.344
   row function_typical, met: 39.344 dB (at least 20) at sf_hot_high
   row function, met: 39.344 dB (at least 20) at sf_hot_high
   stopband sf_hot_high: search_g0=-0.0137..-0.01149, search_fc=2.6546e+06..5.393e+06, attenuation_db=47.834, attenuation_mhz=50, vo_attenuation_db=43.408, vo_attenuation_mhz=50, vref_attenuation_db=47.42, vref_attenuation_mhz=50
   row stopband, met: 47.834 dB (at least 40) at sf_hot_high

fs_hot_high
-----------

::

   ota fs_hot_high: gm0_us=107.46, gm8_us=163.83, gm15_us=207.27, gm_ratio=1.9288, phase_lag_4m_deg=10.424, gain_db=50.598, offset_na=25.372, offset_mv=0.15486, supply_mv_per_v=0.39673, pair_vgs=0.46233
   row pair_vgs, missed on the schematic: 0.462332 V (at most 0.4) at fs_hot_high
   row ota_supply, met on the schematic: 0.396726 mV/V (at most 2.5) at fs_hot_high
   row ota_gain, missed on the schematic: 50.598 dB (at least 52) at fs_hot_high
   row ota_phase_lag, missed on the schematic: 10.4236 deg (at most 8) at fs_hot_high
   row ota_gm_code0, met on the schematic: 107.457 uS (at most 164) at fs_hot_high
   row ota_gm_code15, missed on the schematic: 207.267 uS (at least 303) at fs_hot_high
   row ota_gm_ratio, missed on the schematic: 1.92884 (at least 2) at fs_hot_high
   row ota_offset, met on the schematic: 25.3716 nA (at least -50, at most 50) at fs_hot_high
   ota: signoff sim exited with status 1
   tune fs_hot_high: search_g0=-0.012271..-0.0049812, search_fc=2.4859e+06..5.248e+06, g1k=-0.007982, gmax=0.0342, g_half=-0.059908, g_fc=-3.0086, fc_mhz=4.001, step_pct=7.6562, gain_db=-0.007982, peaking_db=0.042182, q=0.75339, offset_mv=0.56686
   row cutoff, met: 4.00103 MHz (at least 3.8, at most 4.2) at fs_hot_high
   row code_step, met: 7.65623 % (at most 8) at fs_hot_high
   row dc_gain, met: -0.00798196 dB (at least -0.5, at most 0.5) at fs_hot_high
   row peaking, met: 0.0421823 dB (at most 0.5) at fs_hot_high
   row q_window, met: 0.753389 (at least 0.7, at most 0.78) at fs_hot_high
   stability fs_hot_high: unity_ref_mhz=3.327, pm_ref_deg=65.128, gain_margin_ref_db=29.671, unity_out_mhz=26.34, pm_out_deg=68.876, gain_margin_out_db=15.059
   row pm_ref_buffer, met: 65.128 deg (at least 55) at fs_hot_high
   row pm_out_buffer, met: 68.8755 deg (at least 55) at fs_hot_high
   power fs_hot_high: supply_on=-0.00046693, supply_off=-1.0948e-05, idd_code15_ua=466.93, idd_off_ua=0.94756
   row powerdown, met: 0.94756 uA (at most 1) at fs_hot_high
   row powerdown_fs_hot, met: 0.94756 uA (at most 1) at fs_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.94756 uA (at most 1) at fs_hot_high temp=70
   row supply_code15, met: 466.931 uA (at most 600) at fs_hot_high
   function fs_hot_high: pass_max=0.65048, pass_min=0.55067, stop_max=0.60326, stop_min=0.60263, rejection_db=43.997
   row function_typical, met: 43.997 dB (at least 20) at fs_hot_high
   row function, met: 43.997 dB (at least 20) at fs_hot_high
   stopband fs_hot_high: search_g0=-0.012271..-0.0049812, search_fc=2.4859e+06..5.248e+06, attenuation_db=50.149, attenuation_mhz=50, vo_attenuation_db=45.5, vo_attenuation_mhz=50, vref_attenuation_db=57.953, vref_attenuation_mhz=50
   row stopband, met: 50.149 dB (at least 40) at fs_hot_high

ss_hot_rc_low
-------------

::

   ota ss_hot_rc_low: gm0_us=116.08, gm8_us=177.05, gm15_us=224.25, gm_ratio=1.9318, phase_lag_4m_deg=9.8287, gain_db=47.985, offset_na=38.886, offset_mv=0.21963, supply_mv_per_v=0.059158, pair_vgs=0.4586
   row pair_vgs, missed on the schematic: 0.458598 V (at most 0.4) at ss_hot_rc_low
   row ota_supply, met on the schematic: 0.0591575 mV/V (at most 2.5) at ss_hot_rc_low
   row ota_gain, missed on the schematic: 47.9852 dB (at least 52) at ss_hot_rc_low
   row ota_phase_lag, missed on the schematic: 9.82866 deg (at most 8) at ss_hot_rc_low
   row ota_gm_code0, met on the schematic: 116.085 uS (at most 164) at ss_hot_rc_low
   row ota_gm_code15, missed on the schematic: 224.252 uS (at least 303) at ss_hot_rc_low
   row ota_gm_ratio, missed on the schematic: 1.93179 (at least 2) at ss_hot_rc_low
   row ota_offset, met on the schematic: 38.8861 nA (at least -50, at most 50) at ss_hot_rc_low
   ota: signoff sim exited with status 1
   tune ss_hot_rc_low: search_g0=-0.016495..-0.014891, search_fc=3.0592e+06..6.3627e+06, g1k=-0.015372, gmax=0.045151, g_half=-0.03066, g_fc=-3.0146, fc_mhz=3.9836, step_pct=7.6178, gain_db=-0.015372, peaking_db=0.060523, q=0.76107, offset_mv=1.1898
   row cutoff, met: 3.98358 MHz (at least 3.8, at most 4.2) at ss_hot_rc_low
   row code_step, met: 7.61775 % (at most 8) at ss_hot_rc_low
   row dc_gain, met: -0.015372 dB (at least -0.5, at most 0.5) at ss_hot_rc_low
   row peaking, met: 0.0605229 dB (at most 0.5) at ss_hot_rc_low
   row q_window, met: 0.761069 (at least 0.7, at most 0.78) at ss_hot_rc_low
   stability ss_hot_rc_low: unity_ref_mhz=5.0442, pm_ref_deg=107.71, gain_margin_ref_db=14.738, unity_out_mhz=27.967, pm_out_deg=59.917, gain_margin_out_db=13.066
   row pm_ref_buffer, met: 107.7072 deg (at least 55) at ss_hot_rc_low
   row pm_out_buffer, met: 59.917 deg (at least 55) at ss_hot_rc_low
   power ss_hot_rc_low: supply_on=-0.00046905, supply_off=-1.0006e-05, idd_code15_ua=469.05, idd_off_ua=0.00593
   row powerdown, met: 0.00593 uA (at most 1) at ss_hot_rc_low
   row powerdown_fs_hot, met: 0.00619 uA (at most 1) at ss_hot_rc_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.00593 uA (at most 1) at ss_hot_rc_low temp=70
   row supply_code15, met: 469.047 uA (at most 600) at ss_hot_rc_low
   function ss_hot_rc_low: pass_max=0.65073, pass_min=0.55097, stop_max=0.6036, stop_min=0.60231, rejection_db=37.775
   row function_typical, met: 37.7748 dB (at least 20) at ss_hot_rc_low
   row function, met: 37.7748 dB (at least 20) at ss_hot_rc_low
   stopband ss_hot_rc_low: search_g0=-0.016495..-0.014891, search_fc=3.0592e+06..6.3627e+06, attenuation_db=47.631, attenuation_mhz=50, vo_attenuation_db=44.444, vo_attenuation_mhz=50, vref_attenuation_db=52.448, vref_attenuation_mhz=50
   row stopband, met: 47.631 dB (at least 40) at ss_hot_rc_low

ss_cold_rc_low
--------------

::

   ota ss_cold_rc_low: gm0_us=130.13, gm8_us=196.37, gm15_us=246.53, gm_ratio=1.8945, phase_lag_4m_deg=8.847, gain_db=49.275, offset_na=36.38, offset_mv=0.18526, supply_mv_per_v=0.28135, pair_vgs=0.49886
   row pair_vgs, missed on the schematic: 0.498861 V (at most 0.4) at ss_cold_rc_low
   row ota_supply, met on the schematic: 0.281345 mV/V (at most 2.5) at ss_cold_rc_low
   row ota_gain, missed on the schematic: 49.275 dB (at least 52) at ss_cold_rc_low
   row ota_phase_lag, missed on the schematic: 8.84705 deg (at most 8) at ss_cold_rc_low
   row ota_gm_code0, met on the schematic: 130.13 uS (at most 164) at ss_cold_rc_low
   row ota_gm_code15, missed on the schematic: 246.529 uS (at least 303) at ss_cold_rc_low
   row ota_gm_ratio, missed on the schematic: 1.89448 (at least 2) at ss_cold_rc_low
   row ota_offset, met on the schematic: 36.38 nA (at least -50, at most 50) at ss_cold_rc_low
   ota: signoff sim exited with status 1
   tune ss_cold_rc_low: search_g0=-0.012876..-0.0054699, search_fc=3.4557e+06..7.0721e+06, g1k=-0.011578, gmax=0.010894, g_half=-0.093038, g_fc=-3.0107, fc_mhz=3.9744, step_pct=7.5386, gain_db=-0.011578, peaking_db=0.022472, q=0.74709, offset_mv=1.1162
   row cutoff, met: 3.97442 MHz (at least 3.8, at most 4.2) at ss_cold_rc_low
   row code_step, met: 7.5386 % (at most 8) at ss_cold_rc_low
   row dc_gain, met: -0.0115781 dB (at least -0.5, at most 0.5) at ss_cold_rc_low
   row peaking, met: 0.0224719 dB (at most 0.5) at ss_cold_rc_low
   row q_window, met: 0.747089 (at least 0.7, at most 0.78) at ss_cold_rc_low
   stability ss_cold_rc_low: unity_ref_mhz=5.7365, pm_ref_deg=109.5, gain_margin_ref_db=13.4, unity_out_mhz=30.998, pm_out_deg=60.185, gain_margin_out_db=13.233
   row pm_ref_buffer, met: 109.4971 deg (at least 55) at ss_cold_rc_low
   row pm_out_buffer, met: 60.1847 deg (at least 55) at ss_cold_rc_low
   power ss_cold_rc_low: supply_on=-0.00044939, supply_off=-1.0001e-05, idd_code15_ua=449.39, idd_off_ua=0.00051
   row powerdown, met: 0.00051 uA (at most 1) at ss_cold_rc_low
   row powerdown_fs_hot, met: 0.00619 uA (at most 1) at ss_cold_rc_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.00593 uA (at most 1) at ss_cold_rc_low temp=70
   row supply_code15, met: 449.393 uA (at most 600) at ss_cold_rc_low
   function ss_cold_rc_low: pass_max=0.65063, pass_min=0.55084, stop_max=0.60403, stop_min=0.60222, rejection_db=34.863
   row function_typical, met: 34.8627 dB (at least 20) at ss_cold_rc_low
   row function, met: 34.8627 dB (at least 20) at ss_cold_rc_low
   stopband ss_cold_rc_low: search_g0=-0.012876..-0.0054699, search_fc=3.4557e+06..7.0721e+06, attenuation_db=47.475, attenuation_mhz=50, vo_attenuation_db=45.215, vo_attenuation_mhz=50, vref_attenuation_db=53.556, vref_attenuation_mhz=50
   row stopband, met: 47.475 dB (at least 40) at ss_cold_rc_low

ff_cold_rc_high
---------------

::

   ota ff_cold_rc_high: gm0_us=125.46, gm8_us=186.36, gm15_us=229.6, gm_ratio=1.8301, phase_lag_4m_deg=8.84, gain_db=49.664, offset_na=20.528, offset_mv=0.11015, supply_mv_per_v=0.21471, pair_vgs=0.46194
   row pair_vgs, missed on the schematic: 0.461939 V (at most 0.4) at ff_cold_rc_high
   row ota_supply, met on the schematic: 0.214706 mV/V (at most 2.5) at ff_cold_rc_high
   row ota_gain, missed on the schematic: 49.6636 dB (at least 52) at ff_cold_rc_high
   row ota_phase_lag, missed on the schematic: 8.84002 deg (at most 8) at ff_cold_rc_high
   row ota_gm_code0, met on the schematic: 125.46 uS (at most 164) at ff_cold_rc_high
   row ota_gm_code15, missed on the schematic: 229.6 uS (at least 303) at ff_cold_rc_high
   row ota_gm_ratio, missed on the schematic: 1.83007 (at least 2) at ff_cold_rc_high
   row ota_offset, met on the schematic: 20.528 nA (at least -50, at most 50) at ff_cold_rc_high
   ota: signoff sim exited with status 1
   tune ff_cold_rc_high: search_g0=-0.013897..-0.011909, search_fc=2.5138e+06..4.8778e+06, g1k=-0.01193, gmax=-0.01193, g_half=-0.19406, g_fc=-3.0118, fc_mhz=4.0256, step_pct=7.1235, gain_db=-0.01193, peaking_db=0, q=0.7252, offset_mv=0.4473
   row cutoff, met: 4.02564 MHz (at least 3.8, at most 4.2) at ff_cold_rc_high
   row code_step, met: 7.12348 % (at most 8) at ff_cold_rc_high
   row dc_gain, met: -0.0119304 dB (at least -0.5, at most 0.5) at ff_cold_rc_high
   row peaking, met: 0 dB (at most 0.5) at ff_cold_rc_high
   row q_window, met: 0.725204 (at least 0.7, at most 0.78) at ff_cold_rc_high
   stability ff_cold_rc_high: unity_ref_mhz=4.6885, pm_ref_deg=108.03, gain_margin_ref_db=19.7, unity_out_mhz=29.948, pm_out_deg=78.672, gain_margin_out_db=14.178
   row pm_ref_buffer, met: 108.0325 deg (at least 55) at ff_cold_rc_high
   row pm_out_buffer, met: 78.6723 deg (at least 55) at ff_cold_rc_high
   power ff_cold_rc_high: supply_on=-0.00047744, supply_off=-1.0004e-05, idd_code15_ua=477.44, idd_off_ua=0.00352
   row powerdown, met: 0.00352 uA (at most 1) at ff_cold_rc_high
   row powerdown_fs_hot, met: 0.27081 uA (at most 1) at ff_cold_rc_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.27081 uA (at most 1) at ff_cold_rc_high temp=70
   row supply_code15, met: 477.44 uA (at most 600) at ff_cold_rc_high
   function ff_cold_rc_high: pass_max=0.65042, pass_min=0.55066, stop_max=0.6025, stop_min=0.60167, rejection_db=41.575
   row function_typical, met: 41.5745 dB (at least 20) at ff_cold_rc_high
   row function, met: 41.5745 dB (at least 20) at ff_cold_rc_high
   stopband ff_cold_rc_high: search_g0=-0.013897..-0.011909, search_fc=2.5138e+06..4.8778e+06, attenuation_db=49.002, attenuation_mhz=50, vo_attenuation_db=44.372, vo_attenuation_mhz=50, vref_attenuation_db=49.033, vref_attenuation_mhz=50
   row stopband, met: 49.002 dB (at least 40) at ff_cold_rc_high

