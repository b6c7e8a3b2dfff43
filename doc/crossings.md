# Channel at the crossings of the ranges

This file is written by `make crossings` (`python3 -m jorum_spark.crossings`). Every figure is
from the transistor schematic, or from the extracted layout of a block whose layout key the
channel configuration sets. Failures are kept as they were printed.

The rows are judged as at the three corners of the specification, although the
specification states idle and the stretch goal enc_typ at typical only. Open failures
are listed in the pending list with their causes.

## ss_cold_1v9 (ss, 1.9 V, -10 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_1v9 -j 4` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row enc, met on the schematic: 179.985 e- (at most 300) at ss_cold_1v9 |
| row timewalk, met on the schematic: 42.051 ns (at most 50) at ss_cold_1v9 |
| row wakeup, met on the schematic: 10.55 us (at most 20) at ss_cold_1v9 |
| row idle, met on the schematic: 8.0066 uA (at most 10) at ss_cold_1v9 |
| row powerdown, met on the schematic: 0.2646551 nA (at most 100) at ss_cold_1v9 |
| row csa_pm, met on the schematic: 75.06 deg (at least 55) at ss_cold_1v9 cdet=400f; 3 values from 75.06 to 76.52 |
| row booster_pm, met on the schematic: 82.89 deg (at least 45) at ss_cold_1v9 |
| row leakcomp_pm, met on the schematic: 57.89 deg (at least 45) at ss_cold_1v9; 4 values from 57.89 to 80.13 |
| row enc_typ, met on the schematic: 179.985 e- (at most 200) at ss_cold_1v9 |

Bench figures:

```
chain ss_cold_1v9: base10=0.54641, base0=0.54649, top10=0.64737, vin10=0.54985, base10_mv=546.41, base0_mv=546.49, peak3k_mv=100.96, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_1v9: base=0.55128, top=0.6017, gain_uv=25.209, vnoise_uv=4537.3, enc_e=179.98, enc_quiet_e=164.55
timewalk ss_cold_1v9: top=1.2677e-08..1.9182, near_s=2.0638e-06, far_s=2.0217e-06, vth_mv=618.65, thr_e=2003.2, delay_near_ns=63.796, delay_far_ns=21.745, walk_ns=42.051
wakeup ss_cold_1v9: vin_en=0.54985, vin_at_en_mv=549.85, final_v=0.0444, sample_v=-0.37887..0.095344, settle_us=16.45, early_v=0.0444, end_drift_mv=8e-05, false_hits=0, wake_us=10.55
idle ss_cold_1v9: idd_ua=8.0066, idisc_ua=1.7337
pd ss_cold_1v9: supply=-2.4109e-10, reference=1.9036e-12, threshold=-1.914e-11, baseline=-2.4231e-12, calibration=-9.6135e-14, iref_pin=1.9, ivdd_na=0.24109, iref_na=0.0019036, ipins_na=0.02166, ipd_na=0.26466, iref_pin_v=1.9
csa_loop ss_cold_1v9 cdet=100f: ugf_hz=9.5493e+06, pm_deg=76.52
csa_loop ss_cold_1v9 cdet=200f: ugf_hz=6.9505e+06, pm_deg=76.18
csa_loop ss_cold_1v9 cdet=400f: ugf_hz=4.563e+06, pm_deg=75.06
booster_loop ss_cold_1v9: ugf_hz=3.2906e+07, pm_deg=82.89
leak_loop ss_cold_1v9: ugf_hz=11547..2.3549e+05, pm_deg=57.89..80.13
csa_tb ss_cold_1v9: base10=0.55128, base0=0.55064, iddavg=5.6841e-06, vblavg=0.55, peak2k=0.59456, tpk2k=2.0468e-06, tr2k=2.3447e-06, peak20k=1.0365, tpk20k=4.0628e-06, tr20k=4.7109e-06, baseline_10na_mv=1.281, baseline_0na_mv=0.6445, gain_uv=21.64, tpeak_ns=46.828, tret2k_ns=344.72, tret20k_ns=710.91, swing20k_mv=485.26, idd_ua=5.6841
disc_tb ss_cold_1v9: idle_a=-1.7431e-06, idisc_ua=1.7431, cross_small=1.0164e-06, rise_small=2.0603e-06, fall_small=2.1894e-06, delay_small_ns=1043.9, width_small_ns=129.16, cross_mid=2.011e-06, rise_mid=2.0603e-06, fall_mid=2.1894e-06, delay_mid_ns=49.251, width_mid_ns=129.16, cross_large=3.0012e-06, rise_large=3.0146e-06, fall_large=3.3648e-06, fire_avg_a=-2.224e-06, fire_min_a=-6.1914e-05, delay_large_ns=13.354, width_large_ns=350.22, ifire_avg_ua=2.224, ifire_peak_ua=61.914, hit_tr=3.4377e-10, hit_tf=4.7553e-10, hit_rise_ns=0.34377, hit_fall_ns=0.47553, hit_blank_max=0.00060976, hit_blanked_mv=0.60976, fire_release=1.9, hit_release_max=0.0022723, fire_at_release_v=1.9 and 8 more
trimdac_tb ss_cold_1v9: vthr_noise_uv=37.914, vsample=0.5631..0.617, vthr0_mv=617, vthr15_mv=563.1, step_mv=3.5932, step_max_mv=3.6432, step_min_mv=3.5378, t_settle=2.591e-06..3.0651e-05, settle_us=0.65136, ivdd=-5.3097e-11, ivth=-5.9632e-07, idd_ua=0.59637, ivdd_na=0.053097, vthr_pd=0.61699, ipd_vdd=-8.0663e-11, ipd_vth=-3.6935e-10, vthr_pd_mv=616.99, ipd_na=0.45001
bias_tb ss_cold_1v9: t_wake_s=1.4034e-07, t_fast_s=7.4619e-06, t_blank_s=9.7678e-06, wake_ns=140.34, fast_us=7.4619, blank_us=9.7678, i_ibn_a=2.4463e-07, i_ibc_a=9.8772e-08, i_ibf_a=3.9849e-08, i_ibl_a=2.0052e-08, i_ib1_a=6.9375e-08, i_ib2_a=6.9375e-08, i_ilsb_a=4.0005e-08, i_vdd_a=-6.012e-08, i_ibn_na=244.62, i_ibc_na=98.772, i_ibf_na=39.849, i_ibl_na=20.052, i_ib1_na=69.375, i_ib2_na=69.375, i_ilsb_na=40.005, idd_bias_na=60.12, i_vdd_pd_a=-5.4523e-11, i_iref_pd_a=1.9036e-12, iref_pd_na=0.0019036, ipd_bias_na=0.056427
inject_tb ss_cold_1v9: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0077e-08, vo_cal_2_v=9.0077e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-1.0833e-12, vo_zero_1_v=-2.1529e-12, vo_zero_2_v=-2.1529e-12, vo_zero_3_v=-3.2111e-12, vo_zero_max_v=0.0048504, vo_zero_min_v=-0.00040406, q_glitch_e=327.96, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-6.6754e-08, q_zero_fall_e=-6.605e-08, cinj_ff=6.2565
```

## ff_hot_1v7 (ff, 1.7 V, 70 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_1v7 -j 4` (exit status 1)

| Row verdict |
|---|
| row function_tt, missed on the schematic: 1 events (at most 0) at ff_hot_1v7 |
| row function, missed on the schematic: 1 events (at most 0) at ff_hot_1v7 |
| row enc, met on the schematic: 201.368 e- (at most 300) at ff_hot_1v7 |
| row timewalk, missed on the schematic: 53.252 ns (at most 50) at ff_hot_1v7 |
| row wakeup, met on the schematic: 7.545 us (at most 20) at ff_hot_1v7 |
| row idle, met on the schematic: 7.8621 uA (at most 10) at ff_hot_1v7 |
| row powerdown, met on the schematic: 9.055931 nA (at most 100) at ff_hot_1v7 |
| row csa_pm, met on the schematic: 58.91 deg (at least 55) at ff_hot_1v7 cdet=400f; 3 values from 58.91 to 70.59 |
| row booster_pm, met on the schematic: 69.02 deg (at least 45) at ff_hot_1v7 |
| row leakcomp_pm, met on the schematic: 53.26 deg (at least 45) at ff_hot_1v7; 4 values from 53.26 to 80.38 |
| row enc_typ, missed on the schematic: 201.368 e- (at most 200) at ff_hot_1v7 |

Bench figures:

```
chain ff_hot_1v7: base10=0.56088, base0=0.5538, top10=0.69141, vin10=0.5498, base10_mv=560.88, base0_mv=553.8, peak3k_mv=130.53, vin10_at_en_mv=549.8, missed_hits=0, false_hits=1, long_hits=0, errors=1
enc ff_hot_1v7: base=0.55205, top=0.61101, gain_uv=29.478, vnoise_uv=5935.9, enc_e=201.37, enc_quiet_e=185.05
timewalk ff_hot_1v7: top=7.2454e-09..1.7107, near_s=2.0774e-06, far_s=2.0242e-06, vth_mv=633.01, thr_e=2003.2, delay_near_ns=77.436, delay_far_ns=24.184, walk_ns=53.252
wakeup ff_hot_1v7: vin_en=0.5498, vin_at_en_mv=549.8, final_v=0.047897, sample_v=-0.16176..0.17737, settle_us=15.45, early_v=0.047883, end_drift_mv=0.0143, false_hits=0, wake_us=7.545
idle ff_hot_1v7: idd_ua=7.8621, idisc_ua=1.803
pd ff_hot_1v7: supply=-9.0122e-09, reference=4.4853e-12, threshold=-2.8662e-11, baseline=-1.0046e-11, calibration=-5.8045e-13, iref_pin=1.7, ivdd_na=9.0122, iref_na=0.0044853, ipins_na=0.039288, ipd_na=9.0559, iref_pin_v=1.7
csa_loop ff_hot_1v7 cdet=100f: ugf_hz=4.5331e+06, pm_deg=70.59
csa_loop ff_hot_1v7 cdet=200f: ugf_hz=3.2694e+06, pm_deg=65.7
csa_loop ff_hot_1v7 cdet=400f: ugf_hz=2.2208e+06, pm_deg=58.91
booster_loop ff_hot_1v7: ugf_hz=4.3622e+07, pm_deg=69.02
leak_loop ff_hot_1v7: ugf_hz=12425..3.2228e+05, pm_deg=53.26..80.38
csa_tb ff_hot_1v7: base10=0.55206, base0=0.55132, iddavg=5.2484e-06, vblavg=0.55, peak2k=0.61116, tpk2k=2.0618e-06, tr2k=2.2462e-06, peak20k=1.2407, tpk20k=4.1093e-06, tr20k=4.7182e-06, baseline_10na_mv=2.0571, baseline_0na_mv=1.3196, gain_uv=29.554, tpeak_ns=61.828, tret2k_ns=246.17, tret20k_ns=718.23, swing20k_mv=688.63, idd_ua=5.2484
disc_tb ff_hot_1v7: idle_a=-1.7535e-06, idisc_ua=1.7535, cross_small=1.0165e-06, rise_small=2.0492e-06, fall_small=2.1927e-06, delay_small_ns=1032.7, width_small_ns=143.47, cross_mid=2.0112e-06, rise_mid=2.0492e-06, fall_mid=2.1927e-06, delay_mid_ns=38.071, width_mid_ns=143.47, cross_large=3.0014e-06, rise_large=3.0143e-06, fall_large=3.3701e-06, fire_avg_a=-2.3105e-06, fire_min_a=-5.8741e-05, delay_large_ns=12.855, width_large_ns=355.83, ifire_avg_ua=2.3105, ifire_peak_ua=58.741, hit_tr=4.569e-10, hit_tf=6.1392e-10, hit_rise_ns=0.4569, hit_fall_ns=0.61392, hit_blank_max=0.00047281, hit_blanked_mv=0.47281, fire_release=1.6999, hit_release_max=0.0032477, fire_at_release_v=1.7 and 8 more
trimdac_tb ff_hot_1v7: vthr_noise_uv=48.721, vsample=0.57399..0.617, vthr0_mv=617, vthr15_mv=574, step_mv=2.867, step_max_mv=2.8993, step_min_mv=2.8328, t_settle=2.3835e-06..3.0424e-05, settle_us=0.42392, ivdd=-4.9784e-11, ivth=-6.0078e-07, idd_ua=0.60083, ivdd_na=0.049785, vthr_pd=0.617, ipd_vdd=-8.4673e-11, ipd_vth=-3.3407e-11, vthr_pd_mv=617, ipd_na=0.11808
bias_tb ff_hot_1v7: t_wake_s=1.9508e-07, t_fast_s=5.4741e-06, t_blank_s=7.0743e-06, wake_ns=195.08, fast_us=5.4741, blank_us=7.0743, i_ibn_a=2.5435e-07, i_ibc_a=1.0262e-07, i_ibf_a=4.1372e-08, i_ibl_a=2.0805e-08, i_ib1_a=7.2057e-08, i_ib2_a=7.2057e-08, i_ilsb_a=4.1588e-08, i_vdd_a=-6.2419e-08, i_ibn_na=254.35, i_ibc_na=102.62, i_ibf_na=41.372, i_ibl_na=20.805, i_ib1_na=72.057, i_ib2_na=72.057, i_ilsb_na=41.588, idd_bias_na=62.419, i_vdd_pd_a=-7.234e-11, i_iref_pd_a=4.4853e-12, iref_pd_na=0.0044853, ipd_bias_na=0.076826
inject_tb ff_hot_1v7: vo_cal_0_v=-0.037683, vo_cal_1_v=5.6515e-08, vo_cal_2_v=5.6514e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-7.1669e-13, vo_zero_1_v=-1.4637e-12, vo_zero_2_v=-1.4637e-12, vo_zero_3_v=-2.2099e-12, vo_zero_max_v=0.0037537, vo_zero_min_v=-0.00037941, q_glitch_e=257.97, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-4.6623e-08, q_zero_fall_e=-4.6574e-08, cinj_ff=3.9253
```

## ss_cold_passives_low (ss, 1.7 V, -10 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_passives_low -j 4` (exit status 0)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row enc, met on the schematic: 163.1545 e- (at most 300) at ss_cold_passives_low |
| row timewalk, met on the schematic: 43.615 ns (at most 50) at ss_cold_passives_low |
| row wakeup, met on the schematic: 8.546 us (at most 20) at ss_cold_passives_low |
| row idle, met on the schematic: 7.6886 uA (at most 10) at ss_cold_passives_low |
| row powerdown, met on the schematic: 0.2083831 nA (at most 100) at ss_cold_passives_low |
| row csa_pm, met on the schematic: 63.5 deg (at least 55) at ss_cold_passives_low cdet=400f; 3 values from 63.5 to 70.67 |
| row booster_pm, met on the schematic: 85.47 deg (at least 45) at ss_cold_passives_low |
| row leakcomp_pm, met on the schematic: 54.19 deg (at least 45) at ss_cold_passives_low; 4 values from 54.19 to 77.89 |
| row enc_typ, met on the schematic: 163.1545 e- (at most 200) at ss_cold_passives_low |

Bench figures:

```
chain ss_cold_passives_low: base10=0.56165, base0=0.56146, top10=0.69851, vin10=0.54978, base10_mv=561.65, base0_mv=561.46, peak3k_mv=136.86, vin10_at_en_mv=549.78, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_passives_low: base=0.55137, top=0.62531, gain_uv=36.974, vnoise_uv=6032.4, enc_e=163.15, enc_quiet_e=149.53
timewalk ss_cold_passives_low: top=1.2482e-08..1.7266, near_s=2.0669e-06, far_s=2.0233e-06, vth_mv=626.56, thr_e=2003.2, delay_near_ns=66.893, delay_far_ns=23.278, walk_ns=43.615
wakeup ss_cold_passives_low: vin_en=0.54977, vin_at_en_mv=549.77, final_v=0.051291, sample_v=-0.12911..0.1509, settle_us=20.45, early_v=0.051289, end_drift_mv=0.00257, false_hits=0, wake_us=8.546
idle ss_cold_passives_low: idd_ua=7.6886, idisc_ua=1.6619
pd ss_cold_passives_low: supply=-1.8438e-10, reference=1.7034e-12, threshold=-1.914e-11, baseline=-3.0589e-12, calibration=-9.6135e-14, iref_pin=1.7, ivdd_na=0.18438, iref_na=0.0017034, ipins_na=0.022295, ipd_na=0.20838, iref_pin_v=1.7
csa_loop ss_cold_passives_low cdet=100f: ugf_hz=6.4544e+06, pm_deg=70.67
csa_loop ss_cold_passives_low cdet=200f: ugf_hz=4.7831e+06, pm_deg=67.9
csa_loop ss_cold_passives_low cdet=400f: ugf_hz=3.2697e+06, pm_deg=63.5
booster_loop ss_cold_passives_low: ugf_hz=3.1996e+07, pm_deg=85.47
leak_loop ss_cold_passives_low: ugf_hz=14545..3.0387e+05, pm_deg=54.19..77.89
csa_tb ss_cold_passives_low: base10=0.55136, base0=0.55069, iddavg=5.6733e-06, vblavg=0.55, peak2k=0.61283, tpk2k=2.0538e-06, tr2k=2.2259e-06, peak20k=1.2793, tpk20k=4.0858e-06, tr20k=4.702e-06, baseline_10na_mv=1.3612, baseline_0na_mv=0.6885, gain_uv=30.734, tpeak_ns=53.828, tret2k_ns=225.89, tret20k_ns=701.97, swing20k_mv=727.94, idd_ua=5.6733
disc_tb ss_cold_passives_low: idle_a=-1.7373e-06, idisc_ua=1.7373, cross_small=1.0164e-06, rise_small=2.061e-06, fall_small=2.1904e-06, delay_small_ns=1044.6, width_small_ns=129.37, cross_mid=2.011e-06, rise_mid=2.061e-06, fall_mid=2.1904e-06, delay_mid_ns=49.949, width_mid_ns=129.37, cross_large=3.0013e-06, rise_large=3.0151e-06, fall_large=3.3637e-06, fire_avg_a=-2.1447e-06, fire_min_a=-4.1837e-05, delay_large_ns=13.765, width_large_ns=348.63, ifire_avg_ua=2.1446, ifire_peak_ua=41.837, hit_tr=5.6521e-10, hit_tf=6.8424e-10, hit_rise_ns=0.56521, hit_fall_ns=0.68424, hit_blank_max=0.00051834, hit_blanked_mv=0.51834, fire_release=1.6999, hit_release_max=0.0033051, fire_at_release_v=1.7 and 8 more
trimdac_tb ss_cold_passives_low: vthr_noise_uv=42.66, vsample=0.5766..0.617, vthr0_mv=617, vthr15_mv=576.6, step_mv=2.6935, step_max_mv=2.7209, step_min_mv=2.6612, t_settle=2.3631e-06..3.0407e-05, settle_us=0.40677, ivdd=-2.9109e-11, ivth=-5.9723e-07, idd_ua=0.59726, ivdd_na=0.029109, vthr_pd=0.617, ipd_vdd=-6.8887e-11, ipd_vth=-2.1561e-11, vthr_pd_mv=617, ipd_na=0.090448
bias_tb ss_cold_passives_low: t_wake_s=5.98e-07, t_fast_s=6.2709e-06, t_blank_s=7.9349e-06, wake_ns=598, fast_us=6.2709, blank_us=7.9349, i_ibn_a=2.3586e-07, i_ibc_a=9.5274e-08, i_ibf_a=3.8455e-08, i_ibl_a=1.9357e-08, i_ib1_a=6.6929e-08, i_ib2_a=6.6929e-08, i_ilsb_a=3.853e-08, i_vdd_a=-5.7929e-08, i_ibn_na=235.86, i_ibc_na=95.274, i_ibf_na=38.455, i_ibl_na=19.357, i_ib1_na=66.929, i_ib2_na=66.929, i_ilsb_na=38.53, idd_bias_na=57.929, i_vdd_pd_a=-4.475e-11, i_iref_pd_a=1.7034e-12, iref_pd_na=0.0017034, ipd_bias_na=0.046454
inject_tb ss_cold_passives_low: vo_cal_0_v=-0.037683, vo_cal_1_v=5.651e-08, vo_cal_2_v=5.651e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-1.0529e-12, vo_zero_1_v=-2.1657e-12, vo_zero_2_v=-2.1658e-12, vo_zero_3_v=-3.2735e-12, vo_zero_max_v=0.0036167, vo_zero_min_v=-0.00028117, q_glitch_e=243.29, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-6.9459e-08, q_zero_fall_e=-6.9142e-08, cinj_ff=3.9253
```

## ff_hot_passives_high (ff, 1.9 V, 70 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_passives_high -j 4` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row enc, met on the schematic: 221.1641 e- (at most 300) at ff_hot_passives_high |
| row timewalk, missed on the schematic: 51.297 ns (at most 50) at ff_hot_passives_high |
| row wakeup, met on the schematic: 14.6 us (at most 20) at ff_hot_passives_high |
| row idle, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, the command of bench idle exited with 1: error: hit rose to 1.91 V at code 15, so the channel was not idle (vthr 15.8 mV above out); see build/signoff/channel.sim.csa_tb+disc_tb+trimdac_tb+bias_tb+inject_tb+chain+enc+timewalk+wakeup+idle+pd+cs/spec/idle/ff_hot_passives_high/command.log |
| row powerdown, met on the schematic: 10.88602 nA (at most 100) at ff_hot_passives_high |
| row csa_pm, met on the schematic: 74.28 deg (at least 55) at ff_hot_passives_high cdet=400f; 3 values from 74.28 to 80.44 |
| row booster_pm, met on the schematic: 67.49 deg (at least 45) at ff_hot_passives_high |
| row leakcomp_pm, met on the schematic: 56.75 deg (at least 45) at ff_hot_passives_high; 4 values from 56.75 to 82.18 |
| row enc_typ, missed on the schematic: 221.1641 e- (at most 200) at ff_hot_passives_high |

Bench figures:

```
chain ff_hot_passives_high: base10=0.54822, base0=0.54627, top10=0.65409, vin10=0.54985, base10_mv=548.22, base0_mv=546.27, peak3k_mv=105.87, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_passives_high: base=0.55196, top=0.59361, gain_uv=20.825, vnoise_uv=4605.7, enc_e=221.16, enc_quiet_e=203.05
timewalk ff_hot_passives_high: top=7.4727e-09..1.9105, near_s=2.0744e-06, far_s=2.0231e-06, vth_mv=629.78, thr_e=2006.9, delay_near_ns=74.396, delay_far_ns=23.099, walk_ns=51.297
wakeup ff_hot_passives_high: vin_en=0.54985, vin_at_en_mv=549.85, final_v=0.040126, sample_v=-0.36631..0.089693, settle_us=25.45, early_v=0.040171, end_drift_mv=0.04466, false_hits=0, wake_us=14.6
idle ff_hot_passives_high: the command of bench idle exited with 1: error: hit rose to 1.91 V at code 15, so the channel was not idle (vthr 15.8 mV above out); see build/signoff/channel.sim.csa_tb+disc_tb+trimdac_tb+bias_tb+inject_tb+chain+enc+timewalk+wakeup+idle+pd+cs/spec/idle/ff_hot_passives_high/command.log
pd ff_hot_passives_high: supply=-1.0844e-08, reference=4.7801e-12, threshold=-2.8662e-11, baseline=-8.4484e-12, calibration=-5.8045e-13, iref_pin=1.9, ivdd_na=10.844, iref_na=0.0047801, ipins_na=0.037691, ipd_na=10.886, iref_pin_v=1.9
csa_loop ff_hot_passives_high cdet=100f: ugf_hz=6.694e+06, pm_deg=80.44
csa_loop ff_hot_passives_high cdet=200f: ugf_hz=4.6436e+06, pm_deg=78.38
csa_loop ff_hot_passives_high cdet=400f: ugf_hz=2.9437e+06, pm_deg=74.28
booster_loop ff_hot_passives_high: ugf_hz=4.4613e+07, pm_deg=67.49
leak_loop ff_hot_passives_high: ugf_hz=9802.7..2.4749e+05, pm_deg=56.75..82.18
csa_tb ff_hot_passives_high: base10=0.55196, base0=0.55126, iddavg=5.2548e-06, vblavg=0.55, peak2k=0.59411, tpk2k=2.0538e-06, tr2k=2.3767e-06, peak20k=1.0275, tpk20k=4.0768e-06, tr20k=4.7334e-06, baseline_10na_mv=1.9643, baseline_0na_mv=1.2588, gain_uv=21.072, tpeak_ns=53.828, tret2k_ns=376.75, tret20k_ns=733.41, swing20k_mv=475.52, idd_ua=5.2548
disc_tb ff_hot_passives_high: idle_a=-1.7585e-06, idisc_ua=1.7585, cross_small=1.0165e-06, rise_small=2.049e-06, fall_small=2.1962e-06, delay_small_ns=1032.5, width_small_ns=147.16, cross_mid=2.0112e-06, rise_mid=2.049e-06, fall_mid=2.1962e-06, delay_mid_ns=37.877, width_mid_ns=147.16, cross_large=3.0013e-06, rise_large=3.0141e-06, fall_large=3.374e-06, fire_avg_a=-2.5812e-06, fire_min_a=-8.2523e-05, delay_large_ns=12.731, width_large_ns=359.97, ifire_avg_ua=2.5812, ifire_peak_ua=82.523, hit_tr=2.9478e-10, hit_tf=3.9666e-10, hit_rise_ns=0.29478, hit_fall_ns=0.39666, hit_blank_max=0.00051198, hit_blanked_mv=0.51197, fire_release=1.9, hit_release_max=0.0034228, fire_at_release_v=1.9 and 8 more
trimdac_tb ff_hot_passives_high: vthr_noise_uv=43.301, vsample=0.55963..0.617, vthr0_mv=617, vthr15_mv=559.63, step_mv=3.8249, step_max_mv=3.8808, step_min_mv=3.7673, t_settle=2.6239e-06..3.0679e-05, settle_us=0.6793, ivdd=-6.8552e-11, ivth=-5.9986e-07, idd_ua=0.59993, ivdd_na=0.068552, vthr_pd=0.61698, ipd_vdd=-9.3215e-11, ipd_vth=-5.5049e-10, vthr_pd_mv=616.98, ipd_na=0.6437
bias_tb ff_hot_passives_high: t_wake_s=5.1205e-08, t_fast_s=6.6622e-06, t_blank_s=8.9082e-06, wake_ns=51.205, fast_us=6.6622, blank_us=8.9082, i_ibn_a=2.6147e-07, i_ibc_a=1.0546e-07, i_ibf_a=4.2504e-08, i_ibl_a=2.137e-08, i_ib1_a=7.4042e-08, i_ib2_a=7.4042e-08, i_ilsb_a=4.2813e-08, i_vdd_a=-6.4219e-08, i_ibn_na=261.47, i_ibc_na=105.46, i_ibf_na=42.504, i_ibl_na=21.37, i_ib1_na=74.042, i_ib2_na=74.042, i_ilsb_na=42.813, idd_bias_na=64.219, i_vdd_pd_a=-8.1545e-11, i_iref_pd_a=4.7801e-12, iref_pd_na=0.0047801, ipd_bias_na=0.086325
inject_tb ff_hot_passives_high: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0083e-08, vo_cal_2_v=9.0082e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-7.7398e-13, vo_zero_1_v=-1.5646e-12, vo_zero_2_v=-1.5646e-12, vo_zero_3_v=-2.3457e-12, vo_zero_max_v=0.0050176, vo_zero_min_v=-0.00054543, q_glitch_e=347.21, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-4.9348e-08, q_zero_fall_e=-4.875e-08, cinj_ff=6.2565
```
