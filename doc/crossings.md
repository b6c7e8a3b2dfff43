# Channel at the crossings of the ranges

This file is written by `make crossings` (`python3 -m jorum_spark.crossings`). Every figure is
from the transistor schematic, or from the extracted layout of a block whose layout key the
channel configuration sets. Failures are kept as they were printed.

The rows are judged as at the three corners of the specification, although the
specification states idle and the stretch goal enc_typ at typical only. Open failures
are listed in the pending list with their causes.

## ss_cold_1v9 (ss, 1.9 V, -10 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_1v9 -j 8` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row enc, met on the schematic: 186.7702 e- (at most 300) at ss_cold_1v9 |
| row timewalk, met on the schematic: 40.11 ns (at most 50) at ss_cold_1v9 |
| row wakeup, met on the schematic: 14.58 us (at most 20) at ss_cold_1v9 |
| row idle, met on the schematic: 8.0035 uA (at most 10) at ss_cold_1v9 |
| row powerdown, met on the schematic: 0.3130767 nA (at most 100) at ss_cold_1v9 |
| row csa_pm, met on the schematic: 74.64 deg (at least 55) at ss_cold_1v9 cdet=400f; 3 values from 74.64 to 77.04 |
| row booster_pm, met on the schematic: 82.77 deg (at least 45) at ss_cold_1v9 |
| row leakcomp_pm, met on the schematic: 57.9 deg (at least 45) at ss_cold_1v9; 4 values from 57.9 to 78.3 |
| row enc_typ, met on the schematic: 186.7702 e- (at most 200) at ss_cold_1v9 |
| row wakeup_false_hits, met on the schematic: 0 hits (at most 0) at ss_cold_1v9 |
| row wakeup_early_pulses, missed on the schematic: 2 events (at most 0) at ss_cold_1v9 |
| row wakeup_settle, missed on the schematic: 23.45 us (at most 20) at ss_cold_1v9 |
| row wakeup_quiet_early, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row wakeup_quiet_settle, met on the schematic: 16.45 us (at most 20) at ss_cold_1v9 |

Bench figures:

```
chain ss_cold_1v9: top=1.6842e-08..1.9181, rest=1.285e-08..1.9, vth_mv=619.43, base10=0.54959, base0=0.5528, top10=0.64507, vin10=0.54985, base10_mv=549.59, base0_mv=552.8, peak3k_mv=95.475, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_1v9: base=0.55127, top=0.60036, gain_uv=24.546, vnoise_uv=4584.4, enc_e=186.77, enc_quiet_e=170.98
timewalk ss_cold_1v9: top=1.324e-08..1.9182, rest=1.285e-08..1.9, near_s=2.0611e-06, far_s=2.021e-06, vth_mv=619.43, thr_e=2003.2, delay_near_ns=61.139, delay_far_ns=21.029, walk_ns=40.11
wakeup ss_cold_1v9: top=1.6834e-08..1.9178, rest=1.285e-08..1.9, run_nsg=0.49366, run_pl=0.80677, run_servo10=0.84642, run_servo0=0.92593, vth_mv=619.43, en_start=5.47e-09, servo10_start=4.5741e-08, nsg10_start=0.0010177, vin10_en=0.5499, vin0_en=0.55, vin10_at_en_mv=549.9, vin0_at_en_mv=550, false_hits=0, early_errors=2, early_errors_quiet=0, end_drift_mv=0.0657, train_shift_mv=-11.8, settle_us=23.45, settle_quiet_us=16.45, wake_us=14.58
idle ss_cold_1v9: idd_ua=8.0035, idisc_ua=1.7334
pd ss_cold_1v9: supply=-2.8984e-10, reference=1.9036e-12, threshold=-1.914e-11, baseline=-2.0981e-12, calibration=-9.6135e-14, iref_pin=1.9, ivdd_na=0.28984, iref_na=0.0019036, ipins_na=0.021334, ipd_na=0.31308, iref_pin_v=1.9
csa_loop ss_cold_1v9 cdet=100f: ugf_hz=1.0038e+07, pm_deg=77.04
csa_loop ss_cold_1v9 cdet=200f: ugf_hz=7.2974e+06, pm_deg=76.32
csa_loop ss_cold_1v9 cdet=400f: ugf_hz=4.7948e+06, pm_deg=74.64
booster_loop ss_cold_1v9: ugf_hz=3.3032e+07, pm_deg=82.77
leak_loop ss_cold_1v9: ugf_hz=11520..2.3524e+05, pm_deg=57.9..78.3
csa_tb ss_cold_1v9: base10=0.55127, base0=0.55063, iddavg=5.6842e-06, vblavg=0.55, peak2k=0.59414, tpk2k=2.0473e-06, tr2k=2.3463e-06, peak20k=1.0337, tpk20k=4.0653e-06, tr20k=4.712e-06, baseline_10na_mv=1.2691, baseline_0na_mv=0.6285, gain_uv=21.437, tpeak_ns=47.328, tret2k_ns=346.3, tret20k_ns=712.04, swing20k_mv=482.43, idd_ua=5.6842
disc_tb ss_cold_1v9: idle_a=-1.7428e-06, idisc_ua=1.7428, cross_small=1.0162e-06, rise_small=2.0551e-06, fall_small=2.1877e-06, delay_small_ns=1038.8, width_small_ns=132.64, cross_mid=2.011e-06, rise_mid=2.0551e-06, fall_mid=2.1877e-06, delay_mid_ns=44.101, width_mid_ns=132.64, cross_large=3.0012e-06, rise_large=3.0145e-06, fall_large=3.3632e-06, fire_avg_a=-2.2228e-06, fire_min_a=-6.2002e-05, delay_large_ns=13.312, width_large_ns=348.7, ifire_avg_ua=2.2228, ifire_peak_ua=62.002, hit_tr=3.3957e-10, hit_tf=4.7729e-10, hit_rise_ns=0.33958, hit_fall_ns=0.47729, hit_blank_max=0.00060872, hit_blanked_mv=0.60872, fire_release=1.9, hit_release_max=0.0022561, fire_at_release_v=1.9 and 8 more
trimdac_tb ss_cold_1v9: vthr_noise_uv=37.914, vsample=0.5631..0.617, vthr0_mv=617, vthr15_mv=563.1, step_mv=3.5932, step_max_mv=3.6432, step_min_mv=3.5378, t_settle=2.591e-06..3.0651e-05, settle_us=0.65136, ivdd=-5.3097e-11, ivth=-5.9632e-07, idd_ua=0.59637, ivdd_na=0.053097, vthr_pd=0.61699, ipd_vdd=-8.0663e-11, ipd_vth=-3.6935e-10, vthr_pd_mv=616.99, ipd_na=0.45001
bias_tb ss_cold_1v9: the measure t_blank_s found nothing, and other figures rest on it; see build/signoff/channel.sim.csa_tb+disc_tb+trimdac_tb+bias_tb+inject_tb+chain+enc+timewalk+wakeup+idle+pd+cs/spec/bias_tb/ss_cold_1v9/run.log
inject_tb ss_cold_1v9: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0077e-08, vo_cal_2_v=9.0077e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-1.0833e-12, vo_zero_1_v=-2.1529e-12, vo_zero_2_v=-2.1529e-12, vo_zero_3_v=-3.2111e-12, vo_zero_max_v=0.0048504, vo_zero_min_v=-0.00040406, q_glitch_e=327.96, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-6.6754e-08, q_zero_fall_e=-6.605e-08, cinj_ff=6.2565
```

## ff_hot_1v7 (ff, 1.7 V, 70 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_1v7 -j 8` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row enc, met on the schematic: 207.8955 e- (at most 300) at ff_hot_1v7 |
| row timewalk, met on the schematic: 49.867 ns (at most 50) at ff_hot_1v7 |
| row wakeup, met on the schematic: 9.571 us (at most 20) at ff_hot_1v7 |
| row idle, met on the schematic: 7.8576 uA (at most 10) at ff_hot_1v7 |
| row powerdown, met on the schematic: 9.113591 nA (at most 100) at ff_hot_1v7 |
| row csa_pm, met on the schematic: 61.04 deg (at least 55) at ff_hot_1v7 cdet=400f; 3 values from 61.04 to 71.74 |
| row booster_pm, met on the schematic: 68.92 deg (at least 45) at ff_hot_1v7 |
| row leakcomp_pm, met on the schematic: 53.21 deg (at least 45) at ff_hot_1v7; 4 values from 53.21 to 79.85 |
| row enc_typ, missed on the schematic: 207.8955 e- (at most 200) at ff_hot_1v7 |
| row wakeup_false_hits, met on the schematic: 0 hits (at most 0) at ff_hot_1v7 |
| row wakeup_early_pulses, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row wakeup_settle, met on the schematic: 18.45 us (at most 20) at ff_hot_1v7 |
| row wakeup_quiet_early, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row wakeup_quiet_settle, met on the schematic: 18.45 us (at most 20) at ff_hot_1v7 |

Bench figures:

```
chain ff_hot_1v7: top=8.7196e-09..1.7104, rest=6.205e-09..1.7, vth_mv=634.08, base10=0.55267, base0=0.55222, top10=0.68037, vin10=0.5498, base10_mv=552.67, base0_mv=552.22, peak3k_mv=127.69, vin10_at_en_mv=549.8, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_1v7: base=0.55198, top=0.61127, gain_uv=29.645, vnoise_uv=6163, enc_e=207.9, enc_quiet_e=192.13
timewalk ff_hot_1v7: top=7.0488e-09..1.7106, rest=6.205e-09..1.7, near_s=2.0731e-06, far_s=2.0232e-06, vth_mv=634.08, thr_e=2003.2, delay_near_ns=73.051, delay_far_ns=23.184, walk_ns=49.867
wakeup ff_hot_1v7: top=8.6906e-09..1.7105, rest=6.205e-09..1.7, run_nsg=0.35685, run_pl=0.77034, run_servo10=0.7422, run_servo0=0.82905, vth_mv=634.08, en_start=2.3274e-08, servo10_start=3.4069e-08, nsg10_start=0.00053407, vin10_en=0.54987, vin0_en=0.55, vin10_at_en_mv=549.87, vin0_at_en_mv=550, false_hits=0, early_errors=0, early_errors_quiet=0, end_drift_mv=0.00538, train_shift_mv=-11, settle_us=18.45, settle_quiet_us=18.45, wake_us=9.571
idle ff_hot_1v7: idd_ua=7.8576, idisc_ua=1.8027
pd ff_hot_1v7: supply=-9.021e-09, reference=4.4853e-12, threshold=-2.8662e-11, baseline=-5.8828e-11, calibration=-5.8045e-13, iref_pin=1.7, ivdd_na=9.021, iref_na=0.0044853, ipins_na=0.088071, ipd_na=9.1136, iref_pin_v=1.7
csa_loop ff_hot_1v7 cdet=100f: ugf_hz=5.0638e+06, pm_deg=71.74
csa_loop ff_hot_1v7 cdet=200f: ugf_hz=3.6392e+06, pm_deg=67.37
csa_loop ff_hot_1v7 cdet=400f: ugf_hz=2.4536e+06, pm_deg=61.04
booster_loop ff_hot_1v7: ugf_hz=4.369e+07, pm_deg=68.92
leak_loop ff_hot_1v7: ugf_hz=12415..3.224e+05, pm_deg=53.21..79.85
csa_tb ff_hot_1v7: base10=0.55198, base0=0.55123, iddavg=5.2485e-06, vblavg=0.55, peak2k=0.60945, tpk2k=2.0618e-06, tr2k=2.2538e-06, peak20k=1.2354, tpk20k=4.1123e-06, tr20k=4.7185e-06, baseline_10na_mv=1.977, baseline_0na_mv=1.2296, gain_uv=28.736, tpeak_ns=61.828, tret2k_ns=253.8, tret20k_ns=718.5, swing20k_mv=683.44, idd_ua=5.2485
disc_tb ff_hot_1v7: idle_a=-1.7532e-06, idisc_ua=1.7532, cross_small=1.0163e-06, rise_small=2.0464e-06, fall_small=2.1946e-06, delay_small_ns=1030.1, width_small_ns=148.19, cross_mid=2.011e-06, rise_mid=2.0464e-06, fall_mid=2.1946e-06, delay_mid_ns=35.398, width_mid_ns=148.19, cross_large=3.0012e-06, rise_large=3.0141e-06, fall_large=3.3701e-06, fire_avg_a=-2.3086e-06, fire_min_a=-5.8337e-05, delay_large_ns=12.868, width_large_ns=356.02, ifire_avg_ua=2.3086, ifire_peak_ua=58.337, hit_tr=4.4325e-10, hit_tf=6.1246e-10, hit_rise_ns=0.44325, hit_fall_ns=0.61246, hit_blank_max=0.00046156, hit_blanked_mv=0.46156, fire_release=1.6999, hit_release_max=0.0032474, fire_at_release_v=1.7 and 8 more
trimdac_tb ff_hot_1v7: vthr_noise_uv=48.721, vsample=0.57399..0.617, vthr0_mv=617, vthr15_mv=574, step_mv=2.867, step_max_mv=2.8993, step_min_mv=2.8328, t_settle=2.3835e-06..3.0424e-05, settle_us=0.42392, ivdd=-4.9784e-11, ivth=-6.0078e-07, idd_ua=0.60083, ivdd_na=0.049785, vthr_pd=0.617, ipd_vdd=-8.4673e-11, ipd_vth=-3.3407e-11, vthr_pd_mv=617, ipd_na=0.11808
bias_tb ff_hot_1v7: t_wake_s=1.8348e-06, t_fast_s=7.1918e-06, t_blank_s=9.5212e-06, wake_ns=1834.8, fast_us=7.1918, blank_us=9.5212, i_ibn_a=2.5391e-07, i_ibc_a=1.0244e-07, i_ibf_a=4.1298e-08, i_ibl_a=2.0767e-08, i_ib1_a=7.193e-08, i_ib2_a=7.193e-08, i_ilsb_a=4.1497e-08, i_vdd_a=-6.2297e-08, i_ibn_na=253.91, i_ibc_na=102.44, i_ibf_na=41.298, i_ibl_na=20.767, i_ib1_na=71.93, i_ib2_na=71.93, i_ilsb_na=41.497, idd_bias_na=62.297, i_vdd_pd_a=-7.1397e-11, i_iref_pd_a=4.4853e-12, iref_pd_na=0.0044853, ipd_bias_na=0.075882
inject_tb ff_hot_1v7: vo_cal_0_v=-0.037683, vo_cal_1_v=5.6515e-08, vo_cal_2_v=5.6514e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-7.1669e-13, vo_zero_1_v=-1.4637e-12, vo_zero_2_v=-1.4637e-12, vo_zero_3_v=-2.2099e-12, vo_zero_max_v=0.0037537, vo_zero_min_v=-0.00037941, q_glitch_e=257.97, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-4.6623e-08, q_zero_fall_e=-4.6574e-08, cinj_ff=3.9253
```

## ss_cold_passives_low (ss, 1.7 V, -10 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_passives_low -j 8` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row enc, met on the schematic: 171.4772 e- (at most 300) at ss_cold_passives_low |
| row timewalk, met on the schematic: 41.466 ns (at most 50) at ss_cold_passives_low |
| row wakeup, met on the schematic: 10.57 us (at most 20) at ss_cold_passives_low |
| row idle, met on the schematic: 7.6855 uA (at most 10) at ss_cold_passives_low |
| row powerdown, met on the schematic: 0.2410683 nA (at most 100) at ss_cold_passives_low |
| row csa_pm, met on the schematic: 62.89 deg (at least 55) at ss_cold_passives_low cdet=400f; 3 values from 62.89 to 71.02 |
| row booster_pm, met on the schematic: 85.28 deg (at least 45) at ss_cold_passives_low |
| row leakcomp_pm, met on the schematic: 54.21 deg (at least 45) at ss_cold_passives_low; 4 values from 54.21 to 75.58 |
| row enc_typ, met on the schematic: 171.4772 e- (at most 200) at ss_cold_passives_low |
| row wakeup_false_hits, met on the schematic: 0 hits (at most 0) at ss_cold_passives_low |
| row wakeup_early_pulses, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row wakeup_settle, met on the schematic: 18.45 us (at most 20) at ss_cold_passives_low |
| row wakeup_quiet_early, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row wakeup_quiet_settle, met on the schematic: 18.45 us (at most 20) at ss_cold_passives_low |

Bench figures:

```
chain ss_cold_passives_low: top=1.8589e-08..1.7274, rest=7.0269e-09..1.7, vth_mv=627.34, base10=0.55288, base0=0.55364, top10=0.67828, vin10=0.54977, base10_mv=552.88, base0_mv=553.64, peak3k_mv=125.4, vin10_at_en_mv=549.77, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_passives_low: base=0.55136, top=0.62253, gain_uv=35.584, vnoise_uv=6101.8, enc_e=171.48, enc_quiet_e=157.33
timewalk ss_cold_passives_low: top=1.3172e-08..1.7277, rest=7.0269e-09..1.7, near_s=2.0639e-06, far_s=2.0224e-06, vth_mv=627.34, thr_e=2006.9, delay_near_ns=63.913, delay_far_ns=22.447, walk_ns=41.466
wakeup ss_cold_passives_low: top=1.8575e-08..1.7289, rest=7.0269e-09..1.7, run_nsg=0.49181, run_pl=0.60958, run_servo10=0.64735, run_servo0=0.7284, vth_mv=627.34, en_start=3.4946e-09, servo10_start=2.7555e-08, nsg10_start=0.0010019, vin10_en=0.54985, vin0_en=0.55, vin10_at_en_mv=549.85, vin0_at_en_mv=550, false_hits=0, early_errors=0, early_errors_quiet=0, end_drift_mv=0.033, train_shift_mv=-12.3, settle_us=18.45, settle_quiet_us=18.45, wake_us=10.57
idle ss_cold_passives_low: idd_ua=7.6855, idisc_ua=1.6616
pd ss_cold_passives_low: supply=-2.1702e-10, reference=1.7034e-12, threshold=-1.914e-11, baseline=-3.1074e-12, calibration=-9.6135e-14, iref_pin=1.7, ivdd_na=0.21702, iref_na=0.0017034, ipins_na=0.022344, ipd_na=0.24107, iref_pin_v=1.7
csa_loop ss_cold_passives_low cdet=100f: ugf_hz=6.76e+06, pm_deg=71.02
csa_loop ss_cold_passives_low cdet=200f: ugf_hz=5.0107e+06, pm_deg=67.86
csa_loop ss_cold_passives_low cdet=400f: ugf_hz=3.431e+06, pm_deg=62.89
booster_loop ss_cold_passives_low: ugf_hz=3.2138e+07, pm_deg=85.28
leak_loop ss_cold_passives_low: ugf_hz=14482..3.0347e+05, pm_deg=54.21..75.58
csa_tb ss_cold_passives_low: base10=0.55136, base0=0.55068, iddavg=5.6734e-06, vblavg=0.55, peak2k=0.61166, tpk2k=2.0543e-06, tr2k=2.2297e-06, peak20k=1.2749, tpk20k=4.0893e-06, tr20k=4.7019e-06, baseline_10na_mv=1.3563, baseline_0na_mv=0.6793, gain_uv=30.152, tpeak_ns=54.328, tret2k_ns=229.74, tret20k_ns=701.94, swing20k_mv=723.52, idd_ua=5.6734
disc_tb ss_cold_passives_low: idle_a=-1.737e-06, idisc_ua=1.737, cross_small=1.0162e-06, rise_small=2.0556e-06, fall_small=2.1885e-06, delay_small_ns=1039.4, width_small_ns=132.87, cross_mid=2.011e-06, rise_mid=2.0556e-06, fall_mid=2.1885e-06, delay_mid_ns=44.656, width_mid_ns=132.87, cross_large=3.0013e-06, rise_large=3.0151e-06, fall_large=3.3621e-06, fire_avg_a=-2.1422e-06, fire_min_a=-4.1725e-05, delay_large_ns=13.773, width_large_ns=346.99, ifire_avg_ua=2.1422, ifire_peak_ua=41.725, hit_tr=5.5495e-10, hit_tf=7.3589e-10, hit_rise_ns=0.55495, hit_fall_ns=0.73589, hit_blank_max=0.00053006, hit_blanked_mv=0.53006, fire_release=1.6999, hit_release_max=0.0033201, fire_at_release_v=1.7 and 8 more
trimdac_tb ss_cold_passives_low: vthr_noise_uv=42.66, vsample=0.5766..0.617, vthr0_mv=617, vthr15_mv=576.6, step_mv=2.6935, step_max_mv=2.7209, step_min_mv=2.6612, t_settle=2.3631e-06..3.0407e-05, settle_us=0.40677, ivdd=-2.9109e-11, ivth=-5.9723e-07, idd_ua=0.59726, ivdd_na=0.029109, vthr_pd=0.617, ipd_vdd=-6.8887e-11, ipd_vth=-2.1561e-11, vthr_pd_mv=617, ipd_na=0.090448
bias_tb ss_cold_passives_low: t_wake_s=2.4886e-06, t_fast_s=8.0275e-06, t_blank_s=1.0448e-05, wake_ns=2488.6, fast_us=8.0275, blank_us=10.448, i_ibn_a=2.3463e-07, i_ibc_a=9.4777e-08, i_ibf_a=3.8254e-08, i_ibl_a=1.9256e-08, i_ib1_a=6.658e-08, i_ib2_a=6.658e-08, i_ilsb_a=3.833e-08, i_vdd_a=-8.5184e-08, i_ibn_na=234.63, i_ibc_na=94.777, i_ibf_na=38.254, i_ibl_na=19.256, i_ib1_na=66.58, i_ib2_na=66.58, i_ilsb_na=38.33, idd_bias_na=85.184, i_vdd_pd_a=-4.475e-11, i_iref_pd_a=1.7034e-12, iref_pd_na=0.0017034, ipd_bias_na=0.046454
inject_tb ss_cold_passives_low: vo_cal_0_v=-0.037683, vo_cal_1_v=5.651e-08, vo_cal_2_v=5.651e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-1.0529e-12, vo_zero_1_v=-2.1657e-12, vo_zero_2_v=-2.1658e-12, vo_zero_3_v=-3.2735e-12, vo_zero_max_v=0.0036167, vo_zero_min_v=-0.00028117, q_glitch_e=243.29, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-6.9459e-08, q_zero_fall_e=-6.9142e-08, cinj_ff=3.9253
```

## ff_hot_passives_high (ff, 1.9 V, 70 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_passives_high -j 8` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row enc, met on the schematic: 226.2479 e- (at most 300) at ff_hot_passives_high |
| row timewalk, met on the schematic: 48.316 ns (at most 50) at ff_hot_passives_high |
| row wakeup, met on the schematic: 12.6 us (at most 20) at ff_hot_passives_high |
| row idle, met on the schematic: 8.1715 uA (at most 10) at ff_hot_passives_high |
| row powerdown, met on the schematic: 10.95359 nA (at most 100) at ff_hot_passives_high |
| row csa_pm, met on the schematic: 75.48 deg (at least 55) at ff_hot_passives_high cdet=400f; 3 values from 75.48 to 80.41 |
| row booster_pm, met on the schematic: 67.42 deg (at least 45) at ff_hot_passives_high |
| row leakcomp_pm, met on the schematic: 56.73 deg (at least 45) at ff_hot_passives_high; 4 values from 56.73 to 81.76 |
| row enc_typ, missed on the schematic: 226.2479 e- (at most 200) at ff_hot_passives_high |
| row wakeup_false_hits, met on the schematic: 0 hits (at most 0) at ff_hot_passives_high |
| row wakeup_early_pulses, missed on the schematic: 2 events (at most 0) at ff_hot_passives_high |
| row wakeup_settle, met on the schematic: 14.45 us (at most 20) at ff_hot_passives_high |
| row wakeup_quiet_early, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row wakeup_quiet_settle, met on the schematic: 14.45 us (at most 20) at ff_hot_passives_high |

Bench figures:

```
chain ff_hot_passives_high: top=8.7441e-09..1.9085, rest=9.6048e-09..1.9, vth_mv=630.76, base10=0.55077, base0=0.54917, top10=0.65332, vin10=0.54985, base10_mv=550.77, base0_mv=549.17, peak3k_mv=102.55, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_passives_high: base=0.55187, top=0.594, gain_uv=21.066, vnoise_uv=4766, enc_e=226.25, enc_quiet_e=208.87
timewalk ff_hot_passives_high: top=7.9617e-09..1.9104, rest=9.6048e-09..1.9, near_s=2.0705e-06, far_s=2.0222e-06, vth_mv=630.76, thr_e=2003.2, delay_near_ns=70.498, delay_far_ns=22.182, walk_ns=48.316
wakeup ff_hot_passives_high: top=8.7213e-09..1.9107, rest=9.6048e-09..1.9, run_nsg=0.3584, run_pl=0.96801, run_servo10=0.94154, run_servo0=1.0271, vth_mv=630.76, en_start=3.109e-08, servo10_start=3.9385e-08, nsg10_start=0.00070406, vin10_en=0.54991, vin0_en=0.55, vin10_at_en_mv=549.91, vin0_at_en_mv=550, false_hits=0, early_errors=2, early_errors_quiet=0, end_drift_mv=0.148, train_shift_mv=-11.1, settle_us=14.45, settle_quiet_us=14.45, wake_us=12.6
idle ff_hot_passives_high: idd_ua=8.1715, idisc_ua=1.938
pd ff_hot_passives_high: supply=-1.0855e-08, reference=4.7801e-12, threshold=-2.8662e-11, baseline=-6.4582e-11, calibration=-5.8045e-13, iref_pin=1.9, ivdd_na=10.855, iref_na=0.0047801, ipins_na=0.093825, ipd_na=10.954, iref_pin_v=1.9
csa_loop ff_hot_passives_high cdet=100f: ugf_hz=7.5027e+06, pm_deg=80.41
csa_loop ff_hot_passives_high cdet=200f: ugf_hz=5.2141e+06, pm_deg=78.83
csa_loop ff_hot_passives_high cdet=400f: ugf_hz=3.3038e+06, pm_deg=75.48
booster_loop ff_hot_passives_high: ugf_hz=4.467e+07, pm_deg=67.42
leak_loop ff_hot_passives_high: ugf_hz=9802.7..2.4749e+05, pm_deg=56.73..81.76
csa_tb ff_hot_passives_high: base10=0.55187, base0=0.55115, iddavg=5.2549e-06, vblavg=0.55, peak2k=0.59331, tpk2k=2.0538e-06, tr2k=2.3828e-06, peak20k=1.0235, tpk20k=4.0793e-06, tr20k=4.735e-06, baseline_10na_mv=1.8659, baseline_0na_mv=1.1502, gain_uv=20.72, tpeak_ns=53.828, tret2k_ns=382.84, tret20k_ns=734.95, swing20k_mv=471.63, idd_ua=5.2549
disc_tb ff_hot_passives_high: idle_a=-1.7583e-06, idisc_ua=1.7583, cross_small=1.0163e-06, rise_small=2.0463e-06, fall_small=2.1981e-06, delay_small_ns=1030, width_small_ns=151.84, cross_mid=2.011e-06, rise_mid=2.0463e-06, fall_mid=2.1981e-06, delay_mid_ns=35.212, width_mid_ns=151.84, cross_large=3.0013e-06, rise_large=3.0139e-06, fall_large=3.374e-06, fire_avg_a=-2.583e-06, fire_min_a=-8.2329e-05, delay_large_ns=12.68, width_large_ns=360.07, ifire_avg_ua=2.583, ifire_peak_ua=82.329, hit_tr=2.9561e-10, hit_tf=3.9589e-10, hit_rise_ns=0.29561, hit_fall_ns=0.39589, hit_blank_max=0.00051973, hit_blanked_mv=0.51973, fire_release=1.9, hit_release_max=0.0034229, fire_at_release_v=1.9 and 8 more
trimdac_tb ff_hot_passives_high: vthr_noise_uv=43.301, vsample=0.55963..0.617, vthr0_mv=617, vthr15_mv=559.63, step_mv=3.8249, step_max_mv=3.8808, step_min_mv=3.7673, t_settle=2.6239e-06..3.0679e-05, settle_us=0.6793, ivdd=-6.8552e-11, ivth=-5.9986e-07, idd_ua=0.59993, ivdd_na=0.068552, vthr_pd=0.61698, ipd_vdd=-9.3215e-11, ipd_vth=-5.5049e-10, vthr_pd_mv=616.98, ipd_na=0.6437
bias_tb ff_hot_passives_high: the measure t_blank_s found nothing, and other figures rest on it; see build/signoff/channel.sim.csa_tb+disc_tb+trimdac_tb+bias_tb+inject_tb+chain+enc+timewalk+wakeup+idle+pd+cs/spec/bias_tb/ff_hot_passives_high/run.log
inject_tb ff_hot_passives_high: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0083e-08, vo_cal_2_v=9.0082e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-7.7398e-13, vo_zero_1_v=-1.5646e-12, vo_zero_2_v=-1.5646e-12, vo_zero_3_v=-2.3457e-12, vo_zero_max_v=0.0050176, vo_zero_min_v=-0.00054543, q_glitch_e=347.21, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-4.9348e-08, q_zero_fall_e=-4.875e-08, cinj_ff=6.2565
```
