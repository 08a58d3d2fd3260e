Corner crossings
================

Each block's shortest bench run once at the crossings of the specification's
ranges that the five sign-off corners leave out (benches/crossings.toml), with
every drawn block extracted. ota is the OTA, tune the core with the tuning DAC,
stability the two buffers, power the enable and the highest code, function and
stopband the whole filter. Mismatch samples are left out.
Every row is run at every crossing, including rows that the sign-off runs hold
at one corner only. The lines below are signoff's own, unedited.

Made by ``make crossings`` on 2026-12-25 21:51 UTC.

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
   tune ss_cold: search_g0=-0.003232..-0.00062533, search_fc=2.5608e+06..4.8883e+06, g1k=-0.00067124, gmax=-0.00067124, g_half=-0.2402, g_fc=-2.9963, fc_mhz=4.0631, step_pct=7.0774, gain_db=-0.00067124, peaking_db=-9e-10, q=0.71217, offset_mv=0.23808
   row cutoff, met: 4.06313 MHz (at least 3.8, at most 4.2) at ss_cold
   row code_step, met: 7.07742 % (at most 8) at ss_cold
   row dc_gain, met: -0.000671244 dB (at least -0.5, at most 0.5) at ss_cold
   row peaking, met: -9e-10 dB (at most 0.5) at ss_cold
   row q_window, met: 0.712172 (at least 0.7, at most 0.78) at ss_cold
   stability ss_cold: ref_unity=4.5653e+06, ref_phase=-68.629, pm_ref_deg=111.37, out_unity=2.4496e+07, out_phase=-104.26, pm_out_deg=75.738
   row pm_ref_buffer, met: 111.371 deg (at least 55) at ss_cold
   row pm_out_buffer, met: 75.7376 deg (at least 55) at ss_cold
   power ss_cold: supply_on=-0.00042553, supply_off=-1.0001e-05, idd_code15_ua=425.53, idd_off_ua=0.00051
   row powerdown, met: 0.00051 uA (at most 1) at ss_cold
   row powerdown_fs_hot, met: 0.00598 uA (at most 1) at ss_cold temp=70 vdd=1.3
   row powerdown_hot, met: 0.00572 uA (at most 1) at ss_cold temp=70
   row supply_code15, met: 425.534 uA (at most 600) at ss_cold
   function ss_cold: pass_max=0.65019, pass_min=0.55033, stop_max=0.60294, stop_min=0.60227, rejection_db=43.392
   row function_typical, met: 43.3917 dB (at least 20) at ss_cold
   row function, met: 43.3917 dB (at least 20) at ss_cold
   stopband ss_cold: search_g0=-0.003232..-0.00062533, search_fc=2.5608e+06..4.8883e+06, attenuation_db=49.854, attenuation_mhz=50, vo_attenuation_db=46.328, vo_attenuation_mhz=50, vref_attenuation_db=53.635, vref_attenuation_mhz=50
   row stopband, met: 49.854 dB (at least 40) at ss_cold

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
   tune ff_hot_low: search_g0=-0.027107..-0.023794, search_fc=2.7419e+06..5.6902e+06, g1k=-0.02382, gmax=0.034968, g_half=-0.04516, g_fc=-3.0233, fc_mhz=3.9729, step_pct=7.5948, gain_db=-0.023821, peaking_db=0.058789, q=0.75981, offset_mv=1.2538
   row cutoff, met: 3.97295 MHz (at least 3.8, at most 4.2) at ff_hot_low
   row code_step, met: 7.59479 % (at most 8) at ff_hot_low
   row dc_gain, met: -0.0238205 dB (at least -0.5, at most 0.5) at ff_hot_low
   row peaking, met: 0.0587887 dB (at most 0.5) at ff_hot_low
   row q_window, met: 0.759806 (at least 0.7, at most 0.78) at ff_hot_low
   stability ff_hot_low: ref_unity=4.4901e+06, ref_phase=-87.635, pm_ref_deg=92.365, out_unity=3.1282e+07, out_phase=-119.44, pm_out_deg=60.562
   row pm_ref_buffer, met: 92.3655 deg (at least 55) at ff_hot_low
   row pm_out_buffer, met: 60.5625 deg (at least 55) at ff_hot_low
   power ff_hot_low: supply_on=-0.0004389, supply_off=-1.0245e-05, idd_code15_ua=438.9, idd_off_ua=0.24525
   row powerdown, met: 0.24525 uA (at most 1) at ff_hot_low
   row powerdown_fs_hot, met: 0.25663 uA (at most 1) at ff_hot_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.24525 uA (at most 1) at ff_hot_low temp=70
   row supply_code15, met: 438.901 uA (at most 600) at ff_hot_low
   function ff_hot_low: pass_max=0.65092, pass_min=0.55119, stop_max=0.60315, stop_min=0.60206, rejection_db=39.227
   row function_typical, met: 39.2267 dB (at least 20) at ff_hot_low
   row function, met: 39.2267 dB (at least 20) at ff_hot_low
   stopband ff_hot_low: search_g0=-0.027107..-0.023794, search_fc=2.7419e+06..5.6902e+06, attenuation_db=42.653, attenuation_mhz=50, vo_attenuation_db=41.954, vo_attenuation_mhz=50, vref_attenuation_db=50.147, vref_attenuation_mhz=50
   row stopband, met: 42.653 dB (at least 40) at ff_hot_low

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
   tune ff_hot_high: search_g0=-0.017229..-0.012654, search_fc=2.8645e+06..6.0106e+06, g1k=-0.015022, gmax=0.054235, g_half=-0.021293, g_fc=-3.0128, fc_mhz=3.9452, step_pct=7.5804, gain_db=-0.015022, peaking_db=0.069257, q=0.76293, offset_mv=1.4481
   row cutoff, met: 3.94522 MHz (at least 3.8, at most 4.2) at ff_hot_high
   row code_step, met: 7.58043 % (at most 8) at ff_hot_high
   row dc_gain, met: -0.0150224 dB (at least -0.5, at most 0.5) at ff_hot_high
   row peaking, met: 0.0692575 dB (at most 0.5) at ff_hot_high
   row q_window, met: 0.762929 (at least 0.7, at most 0.78) at ff_hot_high
   stability ff_hot_high: ref_unity=4.4155e+06, ref_phase=-93.118, pm_ref_deg=86.882, out_unity=3.1495e+07, out_phase=-119.05, pm_out_deg=60.947
   row pm_ref_buffer, met: 86.8822 deg (at least 55) at ff_hot_high
   row pm_out_buffer, met: 60.9466 deg (at least 55) at ff_hot_high
   power ff_hot_high: supply_on=-0.00044629, supply_off=-1.0257e-05, idd_code15_ua=446.29, idd_off_ua=0.25663
   row powerdown, met: 0.25663 uA (at most 1) at ff_hot_high
   row powerdown_fs_hot, met: 0.25663 uA (at most 1) at ff_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.25663 uA (at most 1) at ff_hot_high temp=70
   row supply_code15, met: 446.292 uA (at most 600) at ff_hot_high
   function ff_hot_high: pass_max=0.65112, pass_min=0.55125, stop_max=0.60333, stop_min=0.60218, rejection_db=38.826
   row function_typical, met: 38.8262 dB (at least 20) at ff_hot_high
   row function, met: 38.8262 dB (at least 20) at ff_hot_high
   stopband ff_hot_high: search_g0=-0.017229..-0.012654, search_fc=2.8645e+06..6.0106e+06, attenuation_db=42.982, attenuation_mhz=50, vo_attenuation_db=42.149, vo_attenuation_mhz=50, vref_attenuation_db=50.881, vref_attenuation_mhz=50
   row stopband, met: 42.982 dB (at least 40) at ff_hot_high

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
   tune sf_hot_high: search_g0=-0.013876..-0.011623, search_fc=2.6396e+06..5.3135e+06, g1k=-0.012124, gmax=-0.0022331, g_half=-0.13937, g_fc=-3.0107, fc_mhz=3.9563, step_pct=7.3519, gain_db=-0.012124, peaking_db=0.0098909, q=0.73722, offset_mv=0.76309
   row cutoff, met: 3.9563 MHz (at least 3.8, at most 4.2) at sf_hot_high
   row code_step, met: 7.3519 % (at most 8) at sf_hot_high
   row dc_gain, met: -0.012124 dB (at least -0.5, at most 0.5) at sf_hot_high
   row peaking, met: 0.00989093 dB (at most 0.5) at sf_hot_high
   row q_window, met: 0.737222 (at least 0.7, at most 0.78) at sf_hot_high
   stability sf_hot_high: ref_unity=4.6694e+06, ref_phase=-69.714, pm_ref_deg=110.29, out_unity=2.7297e+07, out_phase=-107.58, pm_out_deg=72.418
   row pm_ref_buffer, met: 110.286 deg (at least 55) at sf_hot_high
   row pm_out_buffer, met: 72.4185 deg (at least 55) at sf_hot_high
   power sf_hot_high: supply_on=-0.00045169, supply_off=-1.0005e-05, idd_code15_ua=451.69, idd_off_ua=0.00462
   row powerdown, met: 0.00462 uA (at most 1) at sf_hot_high
   row powerdown_fs_hot, met: 0.00462 uA (at most 1) at sf_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.00462 uA (at most 1) at sf_hot_high temp=70
   row supply_code15, met: 451.685 uA (at most 600) at sf_hot_high
   function sf_hot_high: pass_max=0.6506, pass_min=0.55076, stop_max=0.60267, stop_min=0.60169, rejection_db=40.1
   row function_typical, met: 40.1003 dB (at least 20) at sf_hot_high
   row function, met: 40.1003 dB (at least 20) at sf_hot_high
   stopband sf_hot_high: search_g0=-0.013876..-0.011623, search_fc=2.6396e+06..5.3135e+06, attenuation_db=45.862, attenuation_mhz=50, vo_attenuation_db=42.91, vo_attenuation_mhz=50, vref_attenuation_db=46.291, vref_attenuation_mhz=50
   row stopband, met: 45.862 dB (at least 40) at sf_hot_high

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
   tune fs_hot_high: search_g0=-0.0080513..-0.00038421, search_fc=2.4773e+06..5.2058e+06, g1k=-0.0035572, gmax=0.02645, g_half=-0.073388, g_fc=-3.0033, fc_mhz=3.977, step_pct=7.6644, gain_db=-0.0035572, peaking_db=0.030007, q=0.74958, offset_mv=1.0477
   row cutoff, met: 3.97702 MHz (at least 3.8, at most 4.2) at fs_hot_high
   row code_step, met: 7.66442 % (at most 8) at fs_hot_high
   row dc_gain, met: -0.00355722 dB (at least -0.5, at most 0.5) at fs_hot_high
   row peaking, met: 0.0300072 dB (at most 0.5) at fs_hot_high
   row q_window, met: 0.749578 (at least 0.7, at most 0.78) at fs_hot_high
   stability fs_hot_high: ref_unity=3.3478e+06, ref_phase=-114.08, pm_ref_deg=65.922, out_unity=2.4226e+07, out_phase=-115.55, pm_out_deg=64.452
   row pm_ref_buffer, met: 65.9219 deg (at least 55) at fs_hot_high
   row pm_out_buffer, met: 64.4516 deg (at least 55) at fs_hot_high
   power fs_hot_high: supply_on=-0.00043108, supply_off=-1.0899e-05, idd_code15_ua=431.08, idd_off_ua=0.8991
   row powerdown, met: 0.8991 uA (at most 1) at fs_hot_high
   row powerdown_fs_hot, met: 0.8991 uA (at most 1) at fs_hot_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.8991 uA (at most 1) at fs_hot_high temp=70
   row supply_code15, met: 431.083 uA (at most 600) at fs_hot_high
   function fs_hot_high: pass_max=0.65097, pass_min=0.55104, stop_max=0.60372, stop_min=0.60311, rejection_db=44.299
   row function_typical, met: 44.2992 dB (at least 20) at fs_hot_high
   row function, met: 44.2992 dB (at least 20) at fs_hot_high
   stopband fs_hot_high: search_g0=-0.0080513..-0.00038421, search_fc=2.4773e+06..5.2058e+06, attenuation_db=48.968, attenuation_mhz=50, vo_attenuation_db=44.95, vo_attenuation_mhz=50, vref_attenuation_db=57.624, vref_attenuation_mhz=50
   row stopband, met: 48.968 dB (at least 40) at fs_hot_high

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
   tune ss_hot_rc_low: search_g0=-0.013498..-0.01181, search_fc=3.0403e+06..6.2671e+06, g1k=-0.012338, gmax=0.035805, g_half=-0.046254, g_fc=-3.0102, fc_mhz=3.9485, step_pct=7.5305, gain_db=-0.012338, peaking_db=0.048142, q=0.75714, offset_mv=0.93317
   row cutoff, met: 3.94847 MHz (at least 3.8, at most 4.2) at ss_hot_rc_low
   row code_step, met: 7.53051 % (at most 8) at ss_hot_rc_low
   row dc_gain, met: -0.0123376 dB (at least -0.5, at most 0.5) at ss_hot_rc_low
   row peaking, met: 0.0481425 dB (at most 0.5) at ss_hot_rc_low
   row q_window, met: 0.757141 (at least 0.7, at most 0.78) at ss_hot_rc_low
   stability ss_hot_rc_low: ref_unity=5.0444e+06, ref_phase=-71.622, pm_ref_deg=108.38, out_unity=3.3432e+07, out_phase=-118.93, pm_out_deg=61.068
   row pm_ref_buffer, met: 108.378 deg (at least 55) at ss_hot_rc_low
   row pm_out_buffer, met: 61.0683 deg (at least 55) at ss_hot_rc_low
   power ss_hot_rc_low: supply_on=-0.00044451, supply_off=-1.0006e-05, idd_code15_ua=444.51, idd_off_ua=0.00572
   row powerdown, met: 0.00572 uA (at most 1) at ss_hot_rc_low
   row powerdown_fs_hot, met: 0.00598 uA (at most 1) at ss_hot_rc_low temp=70 vdd=1.3
   row powerdown_hot, met: 0.00572 uA (at most 1) at ss_hot_rc_low temp=70
   row supply_code15, met: 444.51 uA (at most 600) at ss_hot_rc_low
   function ss_hot_rc_low: pass_max=0.65049, pass_min=0.55067, stop_max=0.6033, stop_min=0.60212, rejection_db=38.509
   row function_typical, met: 38.5094 dB (at least 20) at ss_hot_rc_low
   row function, met: 38.5094 dB (at least 20) at ss_hot_rc_low
   stopband ss_hot_rc_low: search_g0=-0.013498..-0.01181, search_fc=3.0403e+06..6.2671e+06, attenuation_db=44.105, attenuation_mhz=50, vo_attenuation_db=43.851, vo_attenuation_mhz=50, vref_attenuation_db=51.374, vref_attenuation_mhz=50
   row stopband, met: 44.105 dB (at least 40) at ss_hot_rc_low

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
   tune ff_cold_rc_high: search_g0=-0.012113..-0.010051, search_fc=2.5001e+06..4.8049e+06, g1k=-0.010083, gmax=-0.010083, g_half=-0.21426, g_fc=-3.0101, fc_mhz=3.9812, step_pct=7.0709, gain_db=-0.010082, peaking_db=0, q=0.72029, offset_mv=0.58172
   row cutoff, met: 3.9812 MHz (at least 3.8, at most 4.2) at ff_cold_rc_high
   row code_step, met: 7.07095 % (at most 8) at ff_cold_rc_high
   row dc_gain, met: -0.0100825 dB (at least -0.5, at most 0.5) at ff_cold_rc_high
   row peaking, met: 0 dB (at most 0.5) at ff_cold_rc_high
   row q_window, met: 0.720286 (at least 0.7, at most 0.78) at ff_cold_rc_high
   stability ff_cold_rc_high: ref_unity=4.6907e+06, ref_phase=-71.396, pm_ref_deg=108.6, out_unity=2.3712e+07, out_phase=-102.61, pm_out_deg=77.394
   row pm_ref_buffer, met: 108.604 deg (at least 55) at ff_cold_rc_high
   row pm_out_buffer, met: 77.3945 deg (at least 55) at ff_cold_rc_high
   power ff_cold_rc_high: supply_on=-0.00044042, supply_off=-1.0003e-05, idd_code15_ua=440.42, idd_off_ua=0.00339
   row powerdown, met: 0.00339 uA (at most 1) at ff_cold_rc_high
   row powerdown_fs_hot, met: 0.2563 uA (at most 1) at ff_cold_rc_high temp=70 vdd=1.3
   row powerdown_hot, met: 0.2563 uA (at most 1) at ff_cold_rc_high temp=70
   row supply_code15, met: 440.417 uA (at most 600) at ff_cold_rc_high
   function ff_cold_rc_high: pass_max=0.65056, pass_min=0.55076, stop_max=0.60259, stop_min=0.60183, rejection_db=42.449
   row function_typical, met: 42.4494 dB (at least 20) at ff_cold_rc_high
   row function, met: 42.4494 dB (at least 20) at ff_cold_rc_high
   stopband ff_cold_rc_high: search_g0=-0.012113..-0.010051, search_fc=2.5001e+06..4.8049e+06, attenuation_db=48.388, attenuation_mhz=50, vo_attenuation_db=43.921, vo_attenuation_mhz=50, vref_attenuation_db=48.268, vref_attenuation_mhz=50
   row stopband, met: 48.388 dB (at least 40) at ff_cold_rc_high

