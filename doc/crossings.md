# Channel at the crossings of the ranges

This file is written by `make crossings` (`python3 -m jorum_spark.crossings`). Every figure is
from the transistor schematic, or from the extracted layout of a block whose layout key the
channel configuration sets. Failures are kept as they were printed.

The rows are judged as at the three corners of the specification, although the
specification states idle and the stretch goal enc_typ at typical only. Open failures
are listed in the pending list with their causes.

## ss_cold_1v9 (ss, 1.9 V, -10 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_1v9 -j 3` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row enc, met on the schematic: 183.5045 e- (at most 300) at ss_cold_1v9 |
| row timewalk, met on the schematic: 39.728 ns (at most 50) at ss_cold_1v9 |
| row wakeup, met on the schematic: 10.55 us (at most 20) at ss_cold_1v9 |
| row idle, met on the schematic: 8.0064 uA (at most 10) at ss_cold_1v9 |
| row powerdown, met on the schematic: 0.2644178 nA (at most 100) at ss_cold_1v9 |
| row csa_pm, met on the schematic: 76.07 deg (at least 55) at ss_cold_1v9 cdet=400f; 3 values from 76.07 to 77.41 |
| row booster_pm, met on the schematic: 82.89 deg (at least 45) at ss_cold_1v9 |
| row leakcomp_pm, met on the schematic: 57.89 deg (at least 45) at ss_cold_1v9; 4 values from 57.89 to 80.13 |
| row enc_typ, met on the schematic: 183.5045 e- (at most 200) at ss_cold_1v9 |

Bench figures:

```
chain ss_cold_1v9: base10=0.54643, base0=0.54651, top10=0.64704, vin10=0.54985, base10_mv=546.43, base0_mv=546.5, peak3k_mv=100.61, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_1v9: base=0.55128, top=0.60111, gain_uv=24.915, vnoise_uv=4571.9, enc_e=183.5, enc_quiet_e=168.06
timewalk ss_cold_1v9: top=1.327e-08..1.918, near_s=2.0607e-06, far_s=2.0209e-06, vth_mv=619.83, thr_e=2006.9, delay_near_ns=60.657, delay_far_ns=20.929, walk_ns=39.728
wakeup ss_cold_1v9: vin_en=0.54985, vin_at_en_mv=549.85, final_v=0.04442, sample_v=-0.37923..0.095241, settle_us=16.45, early_v=0.044419, end_drift_mv=0.00107, false_hits=0, wake_us=10.55
idle ss_cold_1v9: idd_ua=8.0064, idisc_ua=1.7334
pd ss_cold_1v9: supply=-2.4085e-10, reference=1.9036e-12, threshold=-1.914e-11, baseline=-2.4231e-12, calibration=-9.6135e-14, iref_pin=1.9, ivdd_na=0.24085, iref_na=0.0019036, ipins_na=0.021659, ipd_na=0.26442, iref_pin_v=1.9
csa_loop ss_cold_1v9 cdet=100f: ugf_hz=1.0185e+07, pm_deg=77.41
csa_loop ss_cold_1v9 cdet=200f: ugf_hz=7.4116e+06, pm_deg=77.07
csa_loop ss_cold_1v9 cdet=400f: ugf_hz=4.8649e+06, pm_deg=76.07
booster_loop ss_cold_1v9: ugf_hz=3.2906e+07, pm_deg=82.89
leak_loop ss_cold_1v9: ugf_hz=11547..2.3549e+05, pm_deg=57.89..80.13
csa_tb ss_cold_1v9: base10=0.55128, base0=0.55064, iddavg=5.6841e-06, vblavg=0.55, peak2k=0.59456, tpk2k=2.0468e-06, tr2k=2.3447e-06, peak20k=1.0365, tpk20k=4.0628e-06, tr20k=4.7109e-06, baseline_10na_mv=1.281, baseline_0na_mv=0.6445, gain_uv=21.64, tpeak_ns=46.828, tret2k_ns=344.72, tret20k_ns=710.91, swing20k_mv=485.26, idd_ua=5.6841
disc_tb ss_cold_1v9: idle_a=-1.7428e-06, idisc_ua=1.7428, cross_small=1.0162e-06, rise_small=2.0551e-06, fall_small=2.1877e-06, delay_small_ns=1038.8, width_small_ns=132.64, cross_mid=2.011e-06, rise_mid=2.0551e-06, fall_mid=2.1877e-06, delay_mid_ns=44.101, width_mid_ns=132.64, cross_large=3.0012e-06, rise_large=3.0145e-06, fall_large=3.3632e-06, fire_avg_a=-2.2228e-06, fire_min_a=-6.2002e-05, delay_large_ns=13.312, width_large_ns=348.7, ifire_avg_ua=2.2228, ifire_peak_ua=62.002, hit_tr=3.3957e-10, hit_tf=4.7729e-10, hit_rise_ns=0.33958, hit_fall_ns=0.47729, hit_blank_max=0.00060872, hit_blanked_mv=0.60872, fire_release=1.9, hit_release_max=0.0022561, fire_at_release_v=1.9 and 8 more
trimdac_tb ss_cold_1v9: vthr_noise_uv=37.914, vsample=0.5631..0.617, vthr0_mv=617, vthr15_mv=563.1, step_mv=3.5932, step_max_mv=3.6432, step_min_mv=3.5378, t_settle=2.591e-06..3.0651e-05, settle_us=0.65136, ivdd=-5.3097e-11, ivth=-5.9632e-07, idd_ua=0.59637, ivdd_na=0.053097, vthr_pd=0.61699, ipd_vdd=-8.0663e-11, ipd_vth=-3.6935e-10, vthr_pd_mv=616.99, ipd_na=0.45001
bias_tb ss_cold_1v9: t_wake_s=1.4034e-07, t_fast_s=7.4619e-06, t_blank_s=9.7678e-06, wake_ns=140.34, fast_us=7.4619, blank_us=9.7678, i_ibn_a=2.4463e-07, i_ibc_a=9.8772e-08, i_ibf_a=3.9849e-08, i_ibl_a=2.0052e-08, i_ib1_a=6.9375e-08, i_ib2_a=6.9375e-08, i_ilsb_a=4.0005e-08, i_vdd_a=-6.012e-08, i_ibn_na=244.62, i_ibc_na=98.772, i_ibf_na=39.849, i_ibl_na=20.052, i_ib1_na=69.375, i_ib2_na=69.375, i_ilsb_na=40.005, idd_bias_na=60.12, i_vdd_pd_a=-5.4523e-11, i_iref_pd_a=1.9036e-12, iref_pd_na=0.0019036, ipd_bias_na=0.056427
inject_tb ss_cold_1v9: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0077e-08, vo_cal_2_v=9.0077e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-1.0833e-12, vo_zero_1_v=-2.1529e-12, vo_zero_2_v=-2.1529e-12, vo_zero_3_v=-3.2111e-12, vo_zero_max_v=0.0048504, vo_zero_min_v=-0.00040406, q_glitch_e=327.96, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-6.6754e-08, q_zero_fall_e=-6.605e-08, cinj_ff=6.2565
```

## ff_hot_1v7 (ff, 1.7 V, 70 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_1v7 -j 3` (exit status 1)

| Row verdict |
|---|
| row function_tt, missed on the schematic: 1 events (at most 0) at ff_hot_1v7 |
| row function, missed on the schematic: 1 events (at most 0) at ff_hot_1v7 |
| row enc, met on the schematic: 201.8037 e- (at most 300) at ff_hot_1v7 |
| row timewalk, met on the schematic: 49.523 ns (at most 50) at ff_hot_1v7 |
| row wakeup, met on the schematic: 7.541 us (at most 20) at ff_hot_1v7 |
| row idle, met on the schematic: 7.8618 uA (at most 10) at ff_hot_1v7 |
| row powerdown, met on the schematic: 9.029102 nA (at most 100) at ff_hot_1v7 |
| row csa_pm, met on the schematic: 61.73 deg (at least 55) at ff_hot_1v7 cdet=400f; 3 values from 61.73 to 72.12 |
| row booster_pm, met on the schematic: 69.02 deg (at least 45) at ff_hot_1v7 |
| row leakcomp_pm, met on the schematic: 53.26 deg (at least 45) at ff_hot_1v7; 4 values from 53.26 to 80.38 |
| row enc_typ, missed on the schematic: 201.8037 e- (at most 200) at ff_hot_1v7 |

Bench figures:

```
chain ff_hot_1v7: base10=0.56095, base0=0.55383, top10=0.69191, vin10=0.5498, base10_mv=560.95, base0_mv=553.83, peak3k_mv=130.96, vin10_at_en_mv=549.8, missed_hits=0, false_hits=1, long_hits=0, errors=1
enc ff_hot_1v7: base=0.55205, top=0.61315, gain_uv=30.546, vnoise_uv=6164.3, enc_e=201.8, enc_quiet_e=186.56
timewalk ff_hot_1v7: top=7.062e-09..1.7107, near_s=2.0726e-06, far_s=2.0231e-06, vth_mv=635.35, thr_e=2003.2, delay_near_ns=72.628, delay_far_ns=23.105, walk_ns=49.523
wakeup ff_hot_1v7: vin_en=0.5498, vin_at_en_mv=549.8, final_v=0.047997, sample_v=-0.16281..0.17597, settle_us=16.45, early_v=0.047989, end_drift_mv=0.00784, false_hits=0, wake_us=7.541
idle ff_hot_1v7: idd_ua=7.8618, idisc_ua=1.8027
pd ff_hot_1v7: supply=-8.9853e-09, reference=4.4853e-12, threshold=-2.8662e-11, baseline=-1.0046e-11, calibration=-5.8045e-13, iref_pin=1.7, ivdd_na=8.9853, iref_na=0.0044853, ipins_na=0.039288, ipd_na=9.0291, iref_pin_v=1.7
csa_loop ff_hot_1v7 cdet=100f: ugf_hz=5.1195e+06, pm_deg=72.12
csa_loop ff_hot_1v7 cdet=200f: ugf_hz=3.6742e+06, pm_deg=67.9
csa_loop ff_hot_1v7 cdet=400f: ugf_hz=2.4701e+06, pm_deg=61.73
booster_loop ff_hot_1v7: ugf_hz=4.3622e+07, pm_deg=69.02
leak_loop ff_hot_1v7: ugf_hz=12425..3.2228e+05, pm_deg=53.26..80.38
csa_tb ff_hot_1v7: base10=0.55206, base0=0.55132, iddavg=5.2484e-06, vblavg=0.55, peak2k=0.61116, tpk2k=2.0618e-06, tr2k=2.2462e-06, peak20k=1.2407, tpk20k=4.1093e-06, tr20k=4.7182e-06, baseline_10na_mv=2.0571, baseline_0na_mv=1.3196, gain_uv=29.554, tpeak_ns=61.828, tret2k_ns=246.17, tret20k_ns=718.23, swing20k_mv=688.63, idd_ua=5.2484
disc_tb ff_hot_1v7: idle_a=-1.7532e-06, idisc_ua=1.7532, cross_small=1.0163e-06, rise_small=2.0464e-06, fall_small=2.1946e-06, delay_small_ns=1030.1, width_small_ns=148.19, cross_mid=2.011e-06, rise_mid=2.0464e-06, fall_mid=2.1946e-06, delay_mid_ns=35.398, width_mid_ns=148.19, cross_large=3.0012e-06, rise_large=3.0141e-06, fall_large=3.3701e-06, fire_avg_a=-2.3086e-06, fire_min_a=-5.8337e-05, delay_large_ns=12.868, width_large_ns=356.02, ifire_avg_ua=2.3086, ifire_peak_ua=58.337, hit_tr=4.4325e-10, hit_tf=6.1246e-10, hit_rise_ns=0.44325, hit_fall_ns=0.61246, hit_blank_max=0.00046156, hit_blanked_mv=0.46156, fire_release=1.6999, hit_release_max=0.0032474, fire_at_release_v=1.7 and 8 more
trimdac_tb ff_hot_1v7: vthr_noise_uv=48.721, vsample=0.57399..0.617, vthr0_mv=617, vthr15_mv=574, step_mv=2.867, step_max_mv=2.8993, step_min_mv=2.8328, t_settle=2.3835e-06..3.0424e-05, settle_us=0.42392, ivdd=-4.9784e-11, ivth=-6.0078e-07, idd_ua=0.60083, ivdd_na=0.049785, vthr_pd=0.617, ipd_vdd=-8.4673e-11, ipd_vth=-3.3407e-11, vthr_pd_mv=617, ipd_na=0.11808
bias_tb ff_hot_1v7: t_wake_s=1.9508e-07, t_fast_s=5.4741e-06, t_blank_s=7.0743e-06, wake_ns=195.08, fast_us=5.4741, blank_us=7.0743, i_ibn_a=2.5435e-07, i_ibc_a=1.0262e-07, i_ibf_a=4.1372e-08, i_ibl_a=2.0805e-08, i_ib1_a=7.2057e-08, i_ib2_a=7.2057e-08, i_ilsb_a=4.1588e-08, i_vdd_a=-6.2419e-08, i_ibn_na=254.35, i_ibc_na=102.62, i_ibf_na=41.372, i_ibl_na=20.805, i_ib1_na=72.057, i_ib2_na=72.057, i_ilsb_na=41.588, idd_bias_na=62.419, i_vdd_pd_a=-7.234e-11, i_iref_pd_a=4.4853e-12, iref_pd_na=0.0044853, ipd_bias_na=0.076826
inject_tb ff_hot_1v7: vo_cal_0_v=-0.037683, vo_cal_1_v=5.6515e-08, vo_cal_2_v=5.6514e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-7.1669e-13, vo_zero_1_v=-1.4637e-12, vo_zero_2_v=-1.4637e-12, vo_zero_3_v=-2.2099e-12, vo_zero_max_v=0.0037537, vo_zero_min_v=-0.00037941, q_glitch_e=257.97, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-4.6623e-08, q_zero_fall_e=-4.6574e-08, cinj_ff=3.9253
```

## ss_cold_passives_low (ss, 1.7 V, -10 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_passives_low -j 3` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row enc, met on the schematic: 165.5322 e- (at most 300) at ss_cold_passives_low |
| row timewalk, met on the schematic: 41.031 ns (at most 50) at ss_cold_passives_low |
| row wakeup, met on the schematic: 8.543 us (at most 20) at ss_cold_passives_low |
| row idle, met on the schematic: 7.6884 uA (at most 10) at ss_cold_passives_low |
| row powerdown, met on the schematic: 0.2082937 nA (at most 100) at ss_cold_passives_low |
| row csa_pm, met on the schematic: 65.14 deg (at least 55) at ss_cold_passives_low cdet=400f; 3 values from 65.14 to 71.95 |
| row booster_pm, met on the schematic: 85.47 deg (at least 45) at ss_cold_passives_low |
| row leakcomp_pm, met on the schematic: 54.19 deg (at least 45) at ss_cold_passives_low; 4 values from 54.19 to 77.89 |
| row enc_typ, met on the schematic: 165.5322 e- (at most 200) at ss_cold_passives_low |

Bench figures:

```
chain ss_cold_passives_low: base10=0.56162, base0=0.56147, top10=0.69864, vin10=0.54978, base10_mv=561.62, base0_mv=561.47, peak3k_mv=137.03, vin10_at_en_mv=549.78, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_passives_low: base=0.55137, top=0.62456, gain_uv=36.596, vnoise_uv=6057.9, enc_e=165.53, enc_quiet_e=151.95
timewalk ss_cold_passives_low: top=1.3209e-08..1.7277, near_s=2.0634e-06, far_s=2.0224e-06, vth_mv=628.22, thr_e=2003.2, delay_near_ns=63.425, delay_far_ns=22.394, walk_ns=41.031
wakeup ss_cold_passives_low: vin_en=0.54977, vin_at_en_mv=549.77, final_v=0.051315, sample_v=-0.12957..0.15052, settle_us=20.45, early_v=0.051312, end_drift_mv=0.00355, false_hits=0, wake_us=8.543
idle ss_cold_passives_low: idd_ua=7.6884, idisc_ua=1.6615
pd ss_cold_passives_low: supply=-1.843e-10, reference=1.7034e-12, threshold=-1.914e-11, baseline=-3.0589e-12, calibration=-9.6135e-14, iref_pin=1.7, ivdd_na=0.1843, iref_na=0.0017034, ipins_na=0.022295, ipd_na=0.20829, iref_pin_v=1.7
csa_loop ss_cold_passives_low cdet=100f: ugf_hz=6.8594e+06, pm_deg=71.95
csa_loop ss_cold_passives_low cdet=200f: ugf_hz=5.0804e+06, pm_deg=69.3
csa_loop ss_cold_passives_low cdet=400f: ugf_hz=3.4634e+06, pm_deg=65.14
booster_loop ss_cold_passives_low: ugf_hz=3.1996e+07, pm_deg=85.47
leak_loop ss_cold_passives_low: ugf_hz=14545..3.0387e+05, pm_deg=54.19..77.89
csa_tb ss_cold_passives_low: base10=0.55136, base0=0.55069, iddavg=5.6733e-06, vblavg=0.55, peak2k=0.61283, tpk2k=2.0538e-06, tr2k=2.2259e-06, peak20k=1.2793, tpk20k=4.0858e-06, tr20k=4.702e-06, baseline_10na_mv=1.3612, baseline_0na_mv=0.6885, gain_uv=30.734, tpeak_ns=53.828, tret2k_ns=225.89, tret20k_ns=701.97, swing20k_mv=727.94, idd_ua=5.6733
disc_tb ss_cold_passives_low: idle_a=-1.737e-06, idisc_ua=1.737, cross_small=1.0162e-06, rise_small=2.0556e-06, fall_small=2.1885e-06, delay_small_ns=1039.4, width_small_ns=132.87, cross_mid=2.011e-06, rise_mid=2.0556e-06, fall_mid=2.1885e-06, delay_mid_ns=44.656, width_mid_ns=132.87, cross_large=3.0013e-06, rise_large=3.0151e-06, fall_large=3.3621e-06, fire_avg_a=-2.1422e-06, fire_min_a=-4.1725e-05, delay_large_ns=13.773, width_large_ns=346.99, ifire_avg_ua=2.1422, ifire_peak_ua=41.725, hit_tr=5.5495e-10, hit_tf=7.3589e-10, hit_rise_ns=0.55495, hit_fall_ns=0.73589, hit_blank_max=0.00053006, hit_blanked_mv=0.53006, fire_release=1.6999, hit_release_max=0.0033201, fire_at_release_v=1.7 and 8 more
trimdac_tb ss_cold_passives_low: vthr_noise_uv=42.66, vsample=0.5766..0.617, vthr0_mv=617, vthr15_mv=576.6, step_mv=2.6935, step_max_mv=2.7209, step_min_mv=2.6612, t_settle=2.3631e-06..3.0407e-05, settle_us=0.40677, ivdd=-2.9109e-11, ivth=-5.9723e-07, idd_ua=0.59726, ivdd_na=0.029109, vthr_pd=0.617, ipd_vdd=-6.8887e-11, ipd_vth=-2.1561e-11, vthr_pd_mv=617, ipd_na=0.090448
bias_tb ss_cold_passives_low: t_wake_s=5.98e-07, t_fast_s=6.2709e-06, t_blank_s=7.9349e-06, wake_ns=598, fast_us=6.2709, blank_us=7.9349, i_ibn_a=2.3586e-07, i_ibc_a=9.5274e-08, i_ibf_a=3.8455e-08, i_ibl_a=1.9357e-08, i_ib1_a=6.6929e-08, i_ib2_a=6.6929e-08, i_ilsb_a=3.853e-08, i_vdd_a=-5.7929e-08, i_ibn_na=235.86, i_ibc_na=95.274, i_ibf_na=38.455, i_ibl_na=19.357, i_ib1_na=66.929, i_ib2_na=66.929, i_ilsb_na=38.53, idd_bias_na=57.929, i_vdd_pd_a=-4.475e-11, i_iref_pd_a=1.7034e-12, iref_pd_na=0.0017034, ipd_bias_na=0.046454
inject_tb ss_cold_passives_low: vo_cal_0_v=-0.037683, vo_cal_1_v=5.651e-08, vo_cal_2_v=5.651e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-1.0529e-12, vo_zero_1_v=-2.1657e-12, vo_zero_2_v=-2.1658e-12, vo_zero_3_v=-3.2735e-12, vo_zero_max_v=0.0036167, vo_zero_min_v=-0.00028117, q_glitch_e=243.29, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-6.9459e-08, q_zero_fall_e=-6.9142e-08, cinj_ff=3.9253
```

## ff_hot_passives_high (ff, 1.9 V, 70 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_passives_high -j 3` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row enc, met on the schematic: 222.6457 e- (at most 300) at ff_hot_passives_high |
| row timewalk, met on the schematic: 47.71 ns (at most 50) at ff_hot_passives_high |
| row wakeup, met on the schematic: 13.6 us (at most 20) at ff_hot_passives_high |
| row idle, met on the schematic: 8.155 uA (at most 10) at ff_hot_passives_high |
| row powerdown, met on the schematic: 10.85238 nA (at most 100) at ff_hot_passives_high |
| row csa_pm, met on the schematic: 75.99 deg (at least 55) at ff_hot_passives_high cdet=400f; 3 values from 75.99 to 80.56 |
| row booster_pm, met on the schematic: 67.49 deg (at least 45) at ff_hot_passives_high |
| row leakcomp_pm, met on the schematic: 56.75 deg (at least 45) at ff_hot_passives_high; 4 values from 56.75 to 82.18 |
| row enc_typ, missed on the schematic: 222.6457 e- (at most 200) at ff_hot_passives_high |

Bench figures:

```
chain ff_hot_passives_high: base10=0.54826, base0=0.54629, top10=0.65422, vin10=0.54985, base10_mv=548.26, base0_mv=546.29, peak3k_mv=105.96, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_passives_high: base=0.55196, top=0.59483, gain_uv=21.435, vnoise_uv=4772.5, enc_e=222.65, enc_quiet_e=205.63
timewalk ff_hot_passives_high: top=7.9508e-09..1.9106, near_s=2.0698e-06, far_s=2.0221e-06, vth_mv=631.25, thr_e=2003.2, delay_near_ns=69.78, delay_far_ns=22.07, walk_ns=47.71
wakeup ff_hot_passives_high: vin_en=0.54985, vin_at_en_mv=549.85, final_v=0.040202, sample_v=-0.36357..0.088694, settle_us=25.45, early_v=0.04025, end_drift_mv=0.048, false_hits=0, wake_us=13.6
idle ff_hot_passives_high: idd_ua=8.155, idisc_ua=1.9171
pd ff_hot_passives_high: supply=-1.081e-08, reference=4.7801e-12, threshold=-2.8662e-11, baseline=-8.4484e-12, calibration=-5.8045e-13, iref_pin=1.9, ivdd_na=10.81, iref_na=0.0047801, ipins_na=0.037691, ipd_na=10.852, iref_pin_v=1.9
csa_loop ff_hot_passives_high cdet=100f: ugf_hz=7.5924e+06, pm_deg=80.56
csa_loop ff_hot_passives_high cdet=200f: ugf_hz=5.2741e+06, pm_deg=79.13
csa_loop ff_hot_passives_high cdet=400f: ugf_hz=3.3362e+06, pm_deg=75.99
booster_loop ff_hot_passives_high: ugf_hz=4.4613e+07, pm_deg=67.49
leak_loop ff_hot_passives_high: ugf_hz=9802.7..2.4749e+05, pm_deg=56.75..82.18
csa_tb ff_hot_passives_high: base10=0.55196, base0=0.55126, iddavg=5.2548e-06, vblavg=0.55, peak2k=0.59411, tpk2k=2.0538e-06, tr2k=2.3767e-06, peak20k=1.0275, tpk20k=4.0768e-06, tr20k=4.7334e-06, baseline_10na_mv=1.9643, baseline_0na_mv=1.2588, gain_uv=21.072, tpeak_ns=53.828, tret2k_ns=376.75, tret20k_ns=733.41, swing20k_mv=475.52, idd_ua=5.2548
disc_tb ff_hot_passives_high: idle_a=-1.7583e-06, idisc_ua=1.7583, cross_small=1.0163e-06, rise_small=2.0463e-06, fall_small=2.1981e-06, delay_small_ns=1030, width_small_ns=151.84, cross_mid=2.011e-06, rise_mid=2.0463e-06, fall_mid=2.1981e-06, delay_mid_ns=35.212, width_mid_ns=151.84, cross_large=3.0013e-06, rise_large=3.0139e-06, fall_large=3.374e-06, fire_avg_a=-2.583e-06, fire_min_a=-8.2329e-05, delay_large_ns=12.68, width_large_ns=360.07, ifire_avg_ua=2.583, ifire_peak_ua=82.329, hit_tr=2.9561e-10, hit_tf=3.9589e-10, hit_rise_ns=0.29561, hit_fall_ns=0.39589, hit_blank_max=0.00051973, hit_blanked_mv=0.51973, fire_release=1.9, hit_release_max=0.0034229, fire_at_release_v=1.9 and 8 more
trimdac_tb ff_hot_passives_high: vthr_noise_uv=43.301, vsample=0.55963..0.617, vthr0_mv=617, vthr15_mv=559.63, step_mv=3.8249, step_max_mv=3.8808, step_min_mv=3.7673, t_settle=2.6239e-06..3.0679e-05, settle_us=0.6793, ivdd=-6.8552e-11, ivth=-5.9986e-07, idd_ua=0.59993, ivdd_na=0.068552, vthr_pd=0.61698, ipd_vdd=-9.3215e-11, ipd_vth=-5.5049e-10, vthr_pd_mv=616.98, ipd_na=0.6437
bias_tb ff_hot_passives_high: t_wake_s=5.1205e-08, t_fast_s=6.6622e-06, t_blank_s=8.9082e-06, wake_ns=51.205, fast_us=6.6622, blank_us=8.9082, i_ibn_a=2.6147e-07, i_ibc_a=1.0546e-07, i_ibf_a=4.2504e-08, i_ibl_a=2.137e-08, i_ib1_a=7.4042e-08, i_ib2_a=7.4042e-08, i_ilsb_a=4.2813e-08, i_vdd_a=-6.4219e-08, i_ibn_na=261.47, i_ibc_na=105.46, i_ibf_na=42.504, i_ibl_na=21.37, i_ib1_na=74.042, i_ib2_na=74.042, i_ilsb_na=42.813, idd_bias_na=64.219, i_vdd_pd_a=-8.1545e-11, i_iref_pd_a=4.7801e-12, iref_pd_na=0.0047801, ipd_bias_na=0.086325
inject_tb ff_hot_passives_high: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0083e-08, vo_cal_2_v=9.0082e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-7.7398e-13, vo_zero_1_v=-1.5646e-12, vo_zero_2_v=-1.5646e-12, vo_zero_3_v=-2.3457e-12, vo_zero_max_v=0.0050176, vo_zero_min_v=-0.00054543, q_glitch_e=347.21, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-4.9348e-08, q_zero_fall_e=-4.875e-08, cinj_ff=6.2565
```
