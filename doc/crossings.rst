Corner crossings
================

Each block's shortest bench run once at the crossings of the specification's
ranges that the five sign-off corners leave out (benches/crossings.toml), with
every drawn block extracted. ota is the OTA, tune the core with the tuning DAC,
stability the two buffers, power the enable and the highest code, function and
stopband the whole filter. Mismatch samples are left out.
Every row is run at every crossing, including rows that the sign-off runs hold
at one corner only. The lines below are signoff's own, unedited.

Made by ``make crossings`` on 2026-12-26 03:48 UTC.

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
   tune ss_cold: search_g0=-0.014344..-0.011568, search_fc=2.5656e+06..4.9543e+06, g1k=-0.011563, gmax=-0.011563, g_half=-0.2371, g_fc=-3.0109, fc_mhz=3.9425, step_pct=7.1998, gain_db=-0.011563, peaking_db=0, q=0.71545, offset_mv=0.52965
   row cutoff, met: 3.94249 MHz (at least 3.8, at most 4.2) at ss_cold
   row code_step, met: 7.19985 % (at most 8) at ss_cold
   row dc_gain, met: -0.0115632 dB (at least -0.5, at most 0.5) at ss_cold
   row peaking, met: 0 dB (at most 0.5) at ss_cold
   row q_window, met: 0.715452 (at least 0.7, at most 0.78) at ss_cold
   stability ss_cold: ref_unity=4.5653e+06, ref_phase=-68.629, pm_ref_deg=111.37, out_unity=3.2174e+07, out_phase=-110.34, pm_out_deg=69.659
   row pm_ref_buffer, met: 111.371 deg (at least 55) at ss_cold
   row pm_out_buffer, met: 69.6592 deg (at least 55) at ss_cold
   power ss_cold: supply_on=-0.00044597, supply_off=-1.0001e-05, idd_code15_ua=445.97, idd_off_ua=0.00051
   row powerdown, met: 0.00051 uA (at most 1) at ss_cold
   row powerdown_fs_hot, met: 0.00619 uA (at most 1) at ss_cold temp=70 vdd=1.3
   row powerdown_hot, met: 0.00593 uA (at most 1) at ss_cold temp=70
   row supply_code15, met: 445.968 uA (at most 600) at ss_cold
   function ss_cold: pass_max=0.65037, pass_min=0.5507, stop_max=0.60318, stop_min=0.60238, rejection_db=41.902
   row function_typical, met: 41.9022 dB (at least 20) at ss_cold
   row function, met: 41.9022 dB (at least 20) at ss_cold
   stopband ss_cold: search_g0=-0.014344..-0.011568, search_fc=2.5656e+06..4.9543e+06, attenuation_db=49.389, attenuation_mhz=50, vo_attenuation_db=46.514, vo_attenuation_mhz=50, vref_attenuation_db=54.494, vref_attenuation_mhz=50
   row stopband, met: 49.389 dB (at least 40) at ss_cold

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
   tune ff_hot_low: search_g0=-0.025432..-0.022068, search_fc=2.7371e+06..5.7109e+06, g1k=-0.0221, gmax=0.040813, g_half=-0.038552, g_fc=-3.0212, fc_mhz=3.9729, step_pct=7.597, gain_db=-0.0221, peaking_db=0.062913, q=0.76082, offset_mv=1.2349
   row cutoff, met: 3.97293 MHz (at least 3.8, at most 4.2) at ff_hot_low
   row code_step, met: 7.59704 % (at most 8) at ff_hot_low
   row dc_gain, met: -0.0220996 dB (at least -0.5, at most 0.5) at ff_hot_low
   row peaking, met: 0.0629129 dB (at most 0.5) at ff_hot_low
   row q_window, met: 0.760823 (at least 0.7, at most 0.78) at ff_hot_low
   stability ff_hot_low: ref_unity=4.4897e+06, ref_phase=-87.636, pm_ref_deg=92.364, out_unity=3.6659e+07, out_phase=-121.17, pm_out_deg=58.83
   row pm_ref_buffer, met: 92.3637 deg (at least 55) at ff_hot_low
   row pm_out_buffer, met: 58.8302 deg (at least 55) at ff_hot_low
   power ff_hot_low: supply_on=-0.00046941, supply_off=-1.026e-05, idd_code15_ua=469.4, idd_off_ua=0.25959
   row powerdown, met: 0.25959 uA (at most 1) at ff_hot_low
   row powerdown_fs_hot, met: 0.27115 uA (at most 1) at ff_hot_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.25959 uA (at most 1) at ff_hot_low temp=70
   row supply_code15, met: 469.405 uA (at most 600) at ff_hot_low
   function ff_hot_low: pass_max=0.65091, pass_min=0.55117, stop_max=0.60314, stop_min=0.60199, rejection_db=38.761
   row function_typical, met: 38.7608 dB (at least 20) at ff_hot_low
   row function, met: 38.7608 dB (at least 20) at ff_hot_low
   stopband ff_hot_low: search_g0=-0.025432..-0.022068, search_fc=2.7371e+06..5.7109e+06, attenuation_db=42.451, attenuation_mhz=50, vo_attenuation_db=42.109, vo_attenuation_mhz=50, vref_attenuation_db=50.134, vref_attenuation_mhz=50
   row stopband, met: 42.451 dB (at least 40) at ff_hot_low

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
   tune ff_hot_high: search_g0=-0.015691..-0.011182, search_fc=2.859e+06..6.0315e+06, g1k=-0.013507, gmax=0.058757, g_half=-0.016544, g_fc=-3.0127, fc_mhz=3.9441, step_pct=7.6177, gain_db=-0.013507, peaking_db=0.072264, q=0.76362, offset_mv=1.2083
   row cutoff, met: 3.94414 MHz (at least 3.8, at most 4.2) at ff_hot_high
   row code_step, met: 7.61773 % (at most 8) at ff_hot_high
   row dc_gain, met: -0.0135068 dB (at least -0.5, at most 0.5) at ff_hot_high
   row peaking, met: 0.0722643 dB (at most 0.5) at ff_hot_high
   row q_window, met: 0.763625 (at least 0.7, at most 0.78) at ff_hot_high
   stability ff_hot_high: ref_unity=4.415e+06, ref_phase=-93.122, pm_ref_deg=86.878, out_unity=3.8323e+07, out_phase=-119.87, pm_out_deg=60.127
   row pm_ref_buffer, met: 86.8782 deg (at least 55) at ff_hot_high
   row pm_out_buffer, met: 60.1266 deg (at least 55) at ff_hot_high
   power ff_hot_high: supply_on=-0.00048377, supply_off=-1.0271e-05, idd_code15_ua=483.77, idd_off_ua=0.27115
   row powerdown, met: 0.27115 uA (at most 1) at ff_hot_high
   row powerdown_fs_hot, met: 0.27115 uA (at most 1) at ff_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.27115 uA (at most 1) at ff_hot_high temp=70
   row supply_code15, met: 483.767 uA (at most 600) at ff_hot_high
   function ff_hot_high: pass_max=0.65089, pass_min=0.55102, stop_max=0.60309, stop_min=0.60189, rejection_db=38.396
   row function_typical, met: 38.3956 dB (at least 20) at ff_hot_high
   row function, met: 38.3956 dB (at least 20) at ff_hot_high
   stopband ff_hot_high: search_g0=-0.015691..-0.011182, search_fc=2.859e+06..6.0315e+06, attenuation_db=42.625, attenuation_mhz=50, vo_attenuation_db=42.287, vo_attenuation_mhz=50, vref_attenuation_db=50.87, vref_attenuation_mhz=50
   row stopband, met: 42.625 dB (at least 40) at ff_hot_high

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
   tune sf_hot_high: search_g0=-0.0137..-0.01149, search_fc=2.6407e+06..5.3678e+06, g1k=-0.01197, gmax=0.0042465, g_half=-0.12616, g_fc=-3.0111, fc_mhz=3.9758, step_pct=7.397, gain_db=-0.01197, peaking_db=0.016216, q=0.74006, offset_mv=0.76065
   row cutoff, met: 3.97578 MHz (at least 3.8, at most 4.2) at sf_hot_high
   row code_step, met: 7.39699 % (at most 8) at sf_hot_high
   row dc_gain, met: -0.0119699 dB (at least -0.5, at most 0.5) at sf_hot_high
   row peaking, met: 0.0162164 dB (at most 0.5) at sf_hot_high
   row q_window, met: 0.740061 (at least 0.7, at most 0.78) at sf_hot_high
   stability sf_hot_high: ref_unity=4.6693e+06, ref_phase=-69.714, pm_ref_deg=110.29, out_unity=3.3875e+07, out_phase=-115.67, pm_out_deg=64.33
   row pm_ref_buffer, met: 110.286 deg (at least 55) at sf_hot_high
   row pm_out_buffer, met: 64.3299 deg (at least 55) at sf_hot_high
   power sf_hot_high: supply_on=-0.00048049, supply_off=-1.0004e-05, idd_code15_ua=480.49, idd_off_ua=0.00432
   row powerdown, met: 0.00432 uA (at most 1) at sf_hot_high
   row powerdown_fs_hot, met: 0.00432 uA (at most 1) at sf_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.00432 uA (at most 1) at sf_hot_high temp=70
   row supply_code15, met: 480.485 uA (at most 600) at sf_hot_high
   function sf_hot_high: pass_max=0.65059, pass_min=0.55076, stop_max=0.60271, stop_min=0.60159, rejection_db=39.002
   row function_typical, met: 39.0016 dB (at least 20) at sf_hot_high
   row function, met: 39.0016 dB (at least 20) at sf_hot_high
   stopband sf_hot_high: search_g0=-0.0137..-0.01149, search_fc=2.6407e+06..5.3678e+06, attenuation_db=44.882, attenuation_mhz=50, vo_attenuation_db=43.053, vo_attenuation_mhz=50, vref_attenuation_db=46.287, vref_attenuation_mhz=50
   row stopband, met: 44.882 dB (at least 40) at sf_hot_high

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
   tune fs_hot_high: search_g0=-0.012271..-0.0049811, search_fc=2.4727e+06..5.2247e+06, g1k=-0.007982, gmax=0.028922, g_half=-0.06899, g_fc=-3.007, fc_mhz=3.98, step_pct=7.668, gain_db=-0.007982, peaking_db=0.036904, q=0.75144, offset_mv=0.56686
   row cutoff, met: 3.97996 MHz (at least 3.8, at most 4.2) at fs_hot_high
   row code_step, met: 7.66801 % (at most 8) at fs_hot_high
   row dc_gain, met: -0.00798196 dB (at least -0.5, at most 0.5) at fs_hot_high
   row peaking, met: 0.0369041 dB (at most 0.5) at fs_hot_high
   row q_window, met: 0.751439 (at least 0.7, at most 0.78) at fs_hot_high
   stability fs_hot_high: ref_unity=3.3474e+06, ref_phase=-114.09, pm_ref_deg=65.913, out_unity=3.2926e+07, out_phase=-114.55, pm_out_deg=65.449
   row pm_ref_buffer, met: 65.9126 deg (at least 55) at fs_hot_high
   row pm_out_buffer, met: 65.4491 deg (at least 55) at fs_hot_high
   power fs_hot_high: supply_on=-0.00046693, supply_off=-1.0948e-05, idd_code15_ua=466.93, idd_off_ua=0.94756
   row powerdown, met: 0.94756 uA (at most 1) at fs_hot_high
   row powerdown_fs_hot, met: 0.94756 uA (at most 1) at fs_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.94756 uA (at most 1) at fs_hot_high temp=70
   row supply_code15, met: 466.931 uA (at most 600) at fs_hot_high
   function fs_hot_high: pass_max=0.65048, pass_min=0.55067, stop_max=0.60323, stop_min=0.60257, rejection_db=43.682
   row function_typical, met: 43.6816 dB (at least 20) at fs_hot_high
   row function, met: 43.6816 dB (at least 20) at fs_hot_high
   stopband fs_hot_high: search_g0=-0.012271..-0.0049811, search_fc=2.4727e+06..5.2247e+06, attenuation_db=47.163, attenuation_mhz=50, vo_attenuation_db=45.083, vo_attenuation_mhz=50, vref_attenuation_db=57.612, vref_attenuation_mhz=50
   row stopband, met: 47.163 dB (at least 40) at fs_hot_high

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
   tune ss_hot_rc_low: search_g0=-0.016496..-0.014891, search_fc=3.0398e+06..6.3231e+06, g1k=-0.015372, gmax=0.040126, g_half=-0.038883, g_fc=-3.0145, fc_mhz=3.9569, step_pct=7.6113, gain_db=-0.015372, peaking_db=0.055497, q=0.75935, offset_mv=1.1898
   row cutoff, met: 3.95685 MHz (at least 3.8, at most 4.2) at ss_hot_rc_low
   row code_step, met: 7.61133 % (at most 8) at ss_hot_rc_low
   row dc_gain, met: -0.015372 dB (at least -0.5, at most 0.5) at ss_hot_rc_low
   row peaking, met: 0.0554975 dB (at most 0.5) at ss_hot_rc_low
   row q_window, met: 0.759345 (at least 0.7, at most 0.78) at ss_hot_rc_low
   stability ss_hot_rc_low: ref_unity=5.0446e+06, ref_phase=-71.621, pm_ref_deg=108.38, out_unity=3.4882e+07, out_phase=-124.04, pm_out_deg=55.959
   row pm_ref_buffer, met: 108.379 deg (at least 55) at ss_hot_rc_low
   row pm_out_buffer, met: 55.9588 deg (at least 55) at ss_hot_rc_low
   power ss_hot_rc_low: supply_on=-0.00046905, supply_off=-1.0006e-05, idd_code15_ua=469.05, idd_off_ua=0.00593
   row powerdown, met: 0.00593 uA (at most 1) at ss_hot_rc_low
   row powerdown_fs_hot, met: 0.00619 uA (at most 1) at ss_hot_rc_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.00593 uA (at most 1) at ss_hot_rc_low temp=70
   row supply_code15, met: 469.047 uA (at most 600) at ss_hot_rc_low
   function ss_hot_rc_low: pass_max=0.65073, pass_min=0.55098, stop_max=0.60359, stop_min=0.60226, rejection_db=37.499
   row function_typical, met: 37.4988 dB (at least 20) at ss_hot_rc_low
   row function, met: 37.4988 dB (at least 20) at ss_hot_rc_low
   stopband ss_hot_rc_low: search_g0=-0.016496..-0.014891, search_fc=3.0398e+06..6.3231e+06, attenuation_db=44.206, attenuation_mhz=50, vo_attenuation_db=44.034, vo_attenuation_mhz=50, vref_attenuation_db=51.363, vref_attenuation_mhz=50
   row stopband, met: 44.206 dB (at least 40) at ss_hot_rc_low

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
   tune ff_cold_rc_high: search_g0=-0.013897..-0.011909, search_fc=2.5029e+06..4.8601e+06, g1k=-0.01193, gmax=-0.01193, g_half=-0.19905, g_fc=-3.0122, fc_mhz=4.0093, step_pct=7.111, gain_db=-0.01193, peaking_db=-1e-08, q=0.7241, offset_mv=0.4473
   row cutoff, met: 4.00927 MHz (at least 3.8, at most 4.2) at ff_cold_rc_high
   row code_step, met: 7.11101 % (at most 8) at ff_cold_rc_high
   row dc_gain, met: -0.0119304 dB (at least -0.5, at most 0.5) at ff_cold_rc_high
   row peaking, met: -1e-08 dB (at most 0.5) at ff_cold_rc_high
   row q_window, met: 0.724104 (at least 0.7, at most 0.78) at ff_cold_rc_high
   stability ff_cold_rc_high: ref_unity=4.6907e+06, ref_phase=-71.395, pm_ref_deg=108.61, out_unity=3.7492e+07, out_phase=-104.39, pm_out_deg=75.605
   row pm_ref_buffer, met: 108.605 deg (at least 55) at ff_cold_rc_high
   row pm_out_buffer, met: 75.6052 deg (at least 55) at ff_cold_rc_high
   power ff_cold_rc_high: supply_on=-0.00047744, supply_off=-1.0004e-05, idd_code15_ua=477.44, idd_off_ua=0.00352
   row powerdown, met: 0.00352 uA (at most 1) at ff_cold_rc_high
   row powerdown_fs_hot, met: 0.27081 uA (at most 1) at ff_cold_rc_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.27081 uA (at most 1) at ff_cold_rc_high temp=70
   row supply_code15, met: 477.44 uA (at most 600) at ff_cold_rc_high
   function ff_cold_rc_high: pass_max=0.65042, pass_min=0.55066, stop_max=0.60248, stop_min=0.60161, rejection_db=41.212
   row function_typical, met: 41.2116 dB (at least 20) at ff_cold_rc_high
   row function, met: 41.2116 dB (at least 20) at ff_cold_rc_high
   stopband ff_cold_rc_high: search_g0=-0.013897..-0.011909, search_fc=2.5029e+06..4.8601e+06, attenuation_db=46.764, attenuation_mhz=50, vo_attenuation_db=44.02, vo_attenuation_mhz=50, vref_attenuation_db=48.263, vref_attenuation_mhz=50
   row stopband, met: 46.764 dB (at least 40) at ff_cold_rc_high

