# Channel at the crossings of the ranges

This file is written by `make crossings` (`python3 -m jorum_spark.crossings`). Every figure is
from the transistor schematic, or from the extracted layout of a block whose layout key the
channel configuration sets. Failures are kept as they were printed.

The rows are judged as at the three corners of the specification, although the
specification states idle and the stretch goal enc_typ at typical only. Open failures
are listed in the pending list with their causes.

## ss_cold_1v9 (ss, 1.9 V, -10 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_1v9 -j 1 --out build/crossings/ss_cold_1v9` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_1v9 |
| row enc, met on the schematic: 186.9382 e- (at most 300) at ss_cold_1v9 |
| row timewalk, met on the schematic: 40.107 ns (at most 50) at ss_cold_1v9 |
| row wakeup, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row idle, met on the schematic: 8.0288 uA (at most 10) at ss_cold_1v9 |
| row powerdown, met on the schematic: 0.330163 nA (at most 100) at ss_cold_1v9 |
| row csa_pm, met on the schematic: 74.64 deg (at least 55) at ss_cold_1v9 cdet=400f; 3 values from 74.64 to 77.04 |
| row booster_pm, met on the schematic: 82.77 deg (at least 45) at ss_cold_1v9 |
| row leakcomp_pm, met on the schematic: 57.8 deg (at least 45) at ss_cold_1v9; 4 values from 57.8 to 78.1 |
| row enc_typ, met on the schematic: 186.9382 e- (at most 200) at ss_cold_1v9 |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at ss_cold_1v9, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log |

Bench figures:

```
chain ss_cold_1v9: top=1.6836e-08..1.9183, rest=1.285e-08..1.9, vth_mv=619.43, base10=0.54948, base0=0.54937, top10=0.64488, vin10=0.54985, base10_mv=549.48, base0_mv=549.37, peak3k_mv=95.4, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_1v9: base=0.55127, top=0.60036, gain_uv=24.545, vnoise_uv=4588.4, enc_e=186.94, enc_quiet_e=171.17
timewalk ss_cold_1v9: top=1.3241e-08..1.9183, rest=1.285e-08..1.9, near_s=2.0611e-06, far_s=2.021e-06, vth_mv=619.43, thr_e=2003.2, delay_near_ns=61.136, delay_far_ns=21.029, walk_ns=40.107
wakeup ss_cold_1v9: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_1v9/spec/wakeup/ss_cold_1v9/run.log
idle ss_cold_1v9: idd_ua=8.0288, idisc_ua=1.7334
pd ss_cold_1v9: supply=-3.0431e-10, reference=1.9036e-12, threshold=-1.914e-11, baseline=-4.7119e-12, calibration=-9.6135e-14, iref_pin=1.9, ivdd_na=0.30431, iref_na=0.0019036, ipins_na=0.023948, ipd_na=0.33016, iref_pin_v=1.9
csa_loop ss_cold_1v9 cdet=100f: ugf_hz=1.0038e+07, pm_deg=77.04
csa_loop ss_cold_1v9 cdet=200f: ugf_hz=7.2979e+06, pm_deg=76.32
csa_loop ss_cold_1v9 cdet=400f: ugf_hz=4.7955e+06, pm_deg=74.64
booster_loop ss_cold_1v9: ugf_hz=3.3033e+07, pm_deg=82.77
leak_loop ss_cold_1v9: ugf_hz=11518..2.357e+05, pm_deg=57.8..78.1
csa_tb ss_cold_1v9: base10=0.55127, base0=0.55063, iddavg=5.709e-06, vblavg=0.55, peak2k=0.59414, tpk2k=2.0473e-06, tr2k=2.3462e-06, peak20k=1.0337, tpk20k=4.0653e-06, tr20k=4.712e-06, baseline_10na_mv=1.2723, baseline_0na_mv=0.6304, gain_uv=21.436, tpeak_ns=47.328, tret2k_ns=346.16, tret20k_ns=712.04, swing20k_mv=482.42, idd_ua=5.709
disc_tb ss_cold_1v9: idle_a=-1.7428e-06, idisc_ua=1.7428, cross_small=1.0162e-06, rise_small=2.0551e-06, fall_small=2.1877e-06, delay_small_ns=1038.8, width_small_ns=132.64, cross_mid=2.011e-06, rise_mid=2.0551e-06, fall_mid=2.1877e-06, delay_mid_ns=44.101, width_mid_ns=132.64, cross_large=3.0012e-06, rise_large=3.0145e-06, fall_large=3.3632e-06, fire_avg_a=-2.2228e-06, fire_min_a=-6.2002e-05, delay_large_ns=13.312, width_large_ns=348.7, ifire_avg_ua=2.2228, ifire_peak_ua=62.002, hit_tr=3.3957e-10, hit_tf=4.7729e-10, hit_rise_ns=0.33958, hit_fall_ns=0.47729, hit_blank_max=0.00060872, hit_blanked_mv=0.60872, fire_release=1.9, hit_release_max=0.0022561, fire_at_release_v=1.9 and 8 more
trimdac_tb ss_cold_1v9: vthr_noise_uv=37.914, vsample=0.5631..0.617, vthr0_mv=617, vthr15_mv=563.1, step_mv=3.5932, step_max_mv=3.6432, step_min_mv=3.5378, t_settle=2.591e-06..3.0651e-05, settle_us=0.65136, ivdd=-5.3097e-11, ivth=-5.9632e-07, idd_ua=0.59637, ivdd_na=0.053097, vthr_pd=0.61699, ipd_vdd=-8.0663e-11, ipd_vth=-3.6935e-10, vthr_pd_mv=616.99, ipd_na=0.45001
bias_tb ss_cold_1v9: the measure t_blank_s found nothing, and other figures rest on it; see build/crossings/ss_cold_1v9/spec/bias_tb/ss_cold_1v9/run.log
inject_tb ss_cold_1v9: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0077e-08, vo_cal_2_v=9.0077e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-1.0833e-12, vo_zero_1_v=-2.1529e-12, vo_zero_2_v=-2.1529e-12, vo_zero_3_v=-3.2111e-12, vo_zero_max_v=0.0048504, vo_zero_min_v=-0.00040406, q_glitch_e=327.96, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-6.6754e-08, q_zero_fall_e=-6.605e-08, cinj_ff=6.2565
```

## ff_hot_1v7 (ff, 1.7 V, 70 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_1v7 -j 1 --out build/crossings/ff_hot_1v7` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_1v7 |
| row enc, met on the schematic: 208.0741 e- (at most 300) at ff_hot_1v7 |
| row timewalk, met on the schematic: 49.867 ns (at most 50) at ff_hot_1v7 |
| row wakeup, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row idle, met on the schematic: 7.8847 uA (at most 10) at ff_hot_1v7 |
| row powerdown, met on the schematic: 10.6285 nA (at most 100) at ff_hot_1v7 |
| row csa_pm, met on the schematic: 61.07 deg (at least 55) at ff_hot_1v7 cdet=400f; 3 values from 61.07 to 71.75 |
| row booster_pm, met on the schematic: 68.92 deg (at least 45) at ff_hot_1v7 |
| row leakcomp_pm, met on the schematic: 53.06 deg (at least 45) at ff_hot_1v7; 4 values from 53.06 to 79.7 |
| row enc_typ, missed on the schematic: 208.0741 e- (at most 200) at ff_hot_1v7 |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at ff_hot_1v7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log |

Bench figures:

```
chain ff_hot_1v7: top=8.7061e-09..1.7106, rest=6.205e-09..1.7, vth_mv=634.08, base10=0.55286, base0=0.55213, top10=0.68102, vin10=0.5498, base10_mv=552.86, base0_mv=552.13, peak3k_mv=128.17, vin10_at_en_mv=549.8, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_1v7: base=0.55198, top=0.61126, gain_uv=29.64, vnoise_uv=6167.3, enc_e=208.07, enc_quiet_e=192.32
timewalk ff_hot_1v7: top=7.0339e-09..1.7106, rest=6.205e-09..1.7, near_s=2.073e-06, far_s=2.0232e-06, vth_mv=634.08, thr_e=2003.2, delay_near_ns=73.05, delay_far_ns=23.183, walk_ns=49.867
wakeup ff_hot_1v7: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_1v7/spec/wakeup/ff_hot_1v7/run.log
idle ff_hot_1v7: idd_ua=7.8847, idisc_ua=1.8027
pd ff_hot_1v7: supply=-1.0533e-08, reference=4.4853e-12, threshold=-2.8662e-11, baseline=-6.2229e-11, calibration=-5.8045e-13, iref_pin=1.7, ivdd_na=10.533, iref_na=0.0044853, ipins_na=0.091471, ipd_na=10.628, iref_pin_v=1.7
csa_loop ff_hot_1v7 cdet=100f: ugf_hz=5.0648e+06, pm_deg=71.75
csa_loop ff_hot_1v7 cdet=200f: ugf_hz=3.6404e+06, pm_deg=67.38
csa_loop ff_hot_1v7 cdet=400f: ugf_hz=2.4551e+06, pm_deg=61.07
booster_loop ff_hot_1v7: ugf_hz=4.369e+07, pm_deg=68.92
leak_loop ff_hot_1v7: ugf_hz=12424..3.2317e+05, pm_deg=53.06..79.7
csa_tb ff_hot_1v7: base10=0.55198, base0=0.55123, iddavg=5.2745e-06, vblavg=0.55, peak2k=0.60945, tpk2k=2.0618e-06, tr2k=2.2537e-06, peak20k=1.2354, tpk20k=4.1123e-06, tr20k=4.7185e-06, baseline_10na_mv=1.9825, baseline_0na_mv=1.2339, gain_uv=28.732, tpeak_ns=61.828, tret2k_ns=253.71, tret20k_ns=718.46, swing20k_mv=683.41, idd_ua=5.2745
disc_tb ff_hot_1v7: idle_a=-1.7532e-06, idisc_ua=1.7532, cross_small=1.0163e-06, rise_small=2.0464e-06, fall_small=2.1946e-06, delay_small_ns=1030.1, width_small_ns=148.19, cross_mid=2.011e-06, rise_mid=2.0464e-06, fall_mid=2.1946e-06, delay_mid_ns=35.398, width_mid_ns=148.19, cross_large=3.0012e-06, rise_large=3.0141e-06, fall_large=3.3701e-06, fire_avg_a=-2.3086e-06, fire_min_a=-5.8337e-05, delay_large_ns=12.868, width_large_ns=356.02, ifire_avg_ua=2.3086, ifire_peak_ua=58.337, hit_tr=4.4325e-10, hit_tf=6.1246e-10, hit_rise_ns=0.44325, hit_fall_ns=0.61246, hit_blank_max=0.00046156, hit_blanked_mv=0.46156, fire_release=1.6999, hit_release_max=0.0032474, fire_at_release_v=1.7 and 8 more
trimdac_tb ff_hot_1v7: vthr_noise_uv=48.721, vsample=0.57399..0.617, vthr0_mv=617, vthr15_mv=574, step_mv=2.867, step_max_mv=2.8993, step_min_mv=2.8328, t_settle=2.3835e-06..3.0424e-05, settle_us=0.42392, ivdd=-4.9784e-11, ivth=-6.0078e-07, idd_ua=0.60083, ivdd_na=0.049785, vthr_pd=0.617, ipd_vdd=-8.4673e-11, ipd_vth=-3.3407e-11, vthr_pd_mv=617, ipd_na=0.11808
bias_tb ff_hot_1v7: t_wake_s=1.8348e-06, t_fast_s=7.1918e-06, t_blank_s=9.5212e-06, wake_ns=1834.8, fast_us=7.1918, blank_us=9.5212, i_ibn_a=2.5391e-07, i_ibc_a=1.0244e-07, i_ibf_a=4.1298e-08, i_ibl_a=2.0767e-08, i_ib1_a=7.193e-08, i_ib2_a=7.193e-08, i_ilsb_a=4.1497e-08, i_vdd_a=-6.2297e-08, i_ibn_na=253.91, i_ibc_na=102.44, i_ibf_na=41.298, i_ibl_na=20.767, i_ib1_na=71.93, i_ib2_na=71.93, i_ilsb_na=41.497, idd_bias_na=62.297, i_vdd_pd_a=-7.1397e-11, i_iref_pd_a=4.4853e-12, iref_pd_na=0.0044853, ipd_bias_na=0.075882
inject_tb ff_hot_1v7: vo_cal_0_v=-0.037683, vo_cal_1_v=5.6515e-08, vo_cal_2_v=5.6514e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-7.1669e-13, vo_zero_1_v=-1.4637e-12, vo_zero_2_v=-1.4637e-12, vo_zero_3_v=-2.2099e-12, vo_zero_max_v=0.0037537, vo_zero_min_v=-0.00037941, q_glitch_e=257.97, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-4.6623e-08, q_zero_fall_e=-4.6574e-08, cinj_ff=3.9253
```

## ss_cold_passives_low (ss, 1.7 V, -10 C, passives low)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ss_cold_passives_low -j 1 --out build/crossings/ss_cold_passives_low` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row function, met on the schematic: 0 events (at most 0) at ss_cold_passives_low |
| row enc, met on the schematic: 171.5608 e- (at most 300) at ss_cold_passives_low |
| row timewalk, met on the schematic: 41.476 ns (at most 50) at ss_cold_passives_low |
| row wakeup, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row idle, met on the schematic: 7.7096 uA (at most 10) at ss_cold_passives_low |
| row powerdown, met on the schematic: 0.2525748 nA (at most 100) at ss_cold_passives_low |
| row csa_pm, met on the schematic: 62.89 deg (at least 55) at ss_cold_passives_low cdet=400f; 3 values from 62.89 to 71.02 |
| row booster_pm, met on the schematic: 85.28 deg (at least 45) at ss_cold_passives_low |
| row leakcomp_pm, met on the schematic: 54.05 deg (at least 45) at ss_cold_passives_low; 4 values from 54.05 to 75.34 |
| row enc_typ, met on the schematic: 171.5608 e- (at most 200) at ss_cold_passives_low |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at ss_cold_passives_low, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log |

Bench figures:

```
chain ss_cold_passives_low: top=1.8589e-08..1.728, rest=7.0269e-09..1.7, vth_mv=627.34, base10=0.55274, base0=0.55327, top10=0.67875, vin10=0.54977, base10_mv=552.74, base0_mv=553.27, peak3k_mv=126.01, vin10_at_en_mv=549.77, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ss_cold_passives_low: base=0.55136, top=0.62253, gain_uv=35.581, vnoise_uv=6104.3, enc_e=171.56, enc_quiet_e=157.42
timewalk ss_cold_passives_low: top=1.3002e-08..1.7266, rest=7.0269e-09..1.7, near_s=2.0639e-06, far_s=2.0224e-06, vth_mv=627.25, thr_e=2003.2, delay_near_ns=63.914, delay_far_ns=22.438, walk_ns=41.476
wakeup ss_cold_passives_low: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ss_cold_passives_low/spec/wakeup/ss_cold_passives_low/run.log
idle ss_cold_passives_low: idd_ua=7.7096, idisc_ua=1.6616
pd ss_cold_passives_low: supply=-2.2591e-10, reference=1.7034e-12, threshold=-1.914e-11, baseline=-5.7291e-12, calibration=-9.6135e-14, iref_pin=1.7, ivdd_na=0.22591, iref_na=0.0017034, ipins_na=0.024965, ipd_na=0.25257, iref_pin_v=1.7
csa_loop ss_cold_passives_low cdet=100f: ugf_hz=6.7605e+06, pm_deg=71.02
csa_loop ss_cold_passives_low cdet=200f: ugf_hz=5.0113e+06, pm_deg=67.86
csa_loop ss_cold_passives_low cdet=400f: ugf_hz=3.4318e+06, pm_deg=62.89
booster_loop ss_cold_passives_low: ugf_hz=3.2139e+07, pm_deg=85.28
leak_loop ss_cold_passives_low: ugf_hz=14479..3.0428e+05, pm_deg=54.05..75.34
csa_tb ss_cold_passives_low: base10=0.55136, base0=0.55068, iddavg=5.6979e-06, vblavg=0.55, peak2k=0.61166, tpk2k=2.0543e-06, tr2k=2.2297e-06, peak20k=1.2749, tpk20k=4.0893e-06, tr20k=4.702e-06, baseline_10na_mv=1.3596, baseline_0na_mv=0.6814, gain_uv=30.149, tpeak_ns=54.328, tret2k_ns=229.69, tret20k_ns=701.95, swing20k_mv=723.5, idd_ua=5.6979
disc_tb ss_cold_passives_low: idle_a=-1.737e-06, idisc_ua=1.737, cross_small=1.0162e-06, rise_small=2.0556e-06, fall_small=2.1885e-06, delay_small_ns=1039.4, width_small_ns=132.87, cross_mid=2.011e-06, rise_mid=2.0556e-06, fall_mid=2.1885e-06, delay_mid_ns=44.656, width_mid_ns=132.87, cross_large=3.0013e-06, rise_large=3.0151e-06, fall_large=3.3621e-06, fire_avg_a=-2.1422e-06, fire_min_a=-4.1725e-05, delay_large_ns=13.773, width_large_ns=346.99, ifire_avg_ua=2.1422, ifire_peak_ua=41.725, hit_tr=5.5495e-10, hit_tf=7.3589e-10, hit_rise_ns=0.55495, hit_fall_ns=0.73589, hit_blank_max=0.00053006, hit_blanked_mv=0.53006, fire_release=1.6999, hit_release_max=0.0033201, fire_at_release_v=1.7 and 8 more
trimdac_tb ss_cold_passives_low: vthr_noise_uv=42.66, vsample=0.5766..0.617, vthr0_mv=617, vthr15_mv=576.6, step_mv=2.6935, step_max_mv=2.7209, step_min_mv=2.6612, t_settle=2.3631e-06..3.0407e-05, settle_us=0.40677, ivdd=-2.9109e-11, ivth=-5.9723e-07, idd_ua=0.59726, ivdd_na=0.029109, vthr_pd=0.617, ipd_vdd=-6.8887e-11, ipd_vth=-2.1561e-11, vthr_pd_mv=617, ipd_na=0.090448
bias_tb ss_cold_passives_low: t_wake_s=2.4886e-06, t_fast_s=8.0275e-06, t_blank_s=1.0448e-05, wake_ns=2488.6, fast_us=8.0275, blank_us=10.448, i_ibn_a=2.3463e-07, i_ibc_a=9.4777e-08, i_ibf_a=3.8254e-08, i_ibl_a=1.9256e-08, i_ib1_a=6.658e-08, i_ib2_a=6.658e-08, i_ilsb_a=3.833e-08, i_vdd_a=-8.5184e-08, i_ibn_na=234.63, i_ibc_na=94.777, i_ibf_na=38.254, i_ibl_na=19.256, i_ib1_na=66.58, i_ib2_na=66.58, i_ilsb_na=38.33, idd_bias_na=85.184, i_vdd_pd_a=-4.475e-11, i_iref_pd_a=1.7034e-12, iref_pd_na=0.0017034, ipd_bias_na=0.046454
inject_tb ss_cold_passives_low: vo_cal_0_v=-0.037683, vo_cal_1_v=5.651e-08, vo_cal_2_v=5.651e-08, vo_cal_3_v=-0.037683, vo_zero_0_v=-1.0529e-12, vo_zero_1_v=-2.1657e-12, vo_zero_2_v=-2.1658e-12, vo_zero_3_v=-3.2735e-12, vo_zero_max_v=0.0036167, vo_zero_min_v=-0.00028117, q_glitch_e=243.29, q_inj_e=2352, q_inj_fall_e=-2352, q_zero_e=-6.9459e-08, q_zero_fall_e=-6.9142e-08, cinj_ff=3.9253
```

## ff_hot_passives_high (ff, 1.9 V, 70 C, passives high)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner ff_hot_passives_high -j 1 --out build/crossings/ff_hot_passives_high` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row function, met on the schematic: 0 events (at most 0) at ff_hot_passives_high |
| row enc, met on the schematic: 226.532 e- (at most 300) at ff_hot_passives_high |
| row timewalk, met on the schematic: 48.188 ns (at most 50) at ff_hot_passives_high |
| row wakeup, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row idle, met on the schematic: 8.188 uA (at most 10) at ff_hot_passives_high |
| row powerdown, met on the schematic: 12.7851 nA (at most 100) at ff_hot_passives_high |
| row csa_pm, met on the schematic: 75.49 deg (at least 55) at ff_hot_passives_high cdet=400f; 3 values from 75.49 to 80.41 |
| row booster_pm, met on the schematic: 67.42 deg (at least 45) at ff_hot_passives_high |
| row leakcomp_pm, met on the schematic: 56.63 deg (at least 45) at ff_hot_passives_high; 4 values from 56.63 to 81.64 |
| row enc_typ, missed on the schematic: 226.532 e- (at most 200) at ff_hot_passives_high |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at ff_hot_passives_high, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log |

Bench figures:

```
chain ff_hot_passives_high: top=8.7389e-09..1.9106, rest=9.6048e-09..1.9, vth_mv=630.76, base10=0.55094, base0=0.54896, top10=0.65369, vin10=0.54985, base10_mv=550.94, base0_mv=548.96, peak3k_mv=102.75, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc ff_hot_passives_high: base=0.55187, top=0.594, gain_uv=21.063, vnoise_uv=4771.5, enc_e=226.53, enc_quiet_e=209.19
timewalk ff_hot_passives_high: top=7.9729e-09..1.9106, rest=9.6048e-09..1.9, near_s=2.0704e-06, far_s=2.0222e-06, vth_mv=630.76, thr_e=2006.9, delay_near_ns=70.369, delay_far_ns=22.181, walk_ns=48.188
wakeup ff_hot_passives_high: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ff_hot_passives_high/spec/wakeup/ff_hot_passives_high/run.log
idle ff_hot_passives_high: idd_ua=8.188, idisc_ua=1.9262
pd ff_hot_passives_high: supply=-1.2683e-08, reference=4.7801e-12, threshold=-2.8662e-11, baseline=-6.801e-11, calibration=-5.8045e-13, iref_pin=1.9, ivdd_na=12.683, iref_na=0.0047801, ipins_na=0.097252, ipd_na=12.785, iref_pin_v=1.9
csa_loop ff_hot_passives_high cdet=100f: ugf_hz=7.5034e+06, pm_deg=80.41
csa_loop ff_hot_passives_high cdet=200f: ugf_hz=5.215e+06, pm_deg=78.83
csa_loop ff_hot_passives_high cdet=400f: ugf_hz=3.3052e+06, pm_deg=75.49
booster_loop ff_hot_passives_high: ugf_hz=4.4671e+07, pm_deg=67.42
leak_loop ff_hot_passives_high: ugf_hz=9809.5..2.4791e+05, pm_deg=56.63..81.64
csa_tb ff_hot_passives_high: base10=0.55187, base0=0.55115, iddavg=5.2814e-06, vblavg=0.55, peak2k=0.59331, tpk2k=2.0538e-06, tr2k=2.3827e-06, peak20k=1.0235, tpk20k=4.0793e-06, tr20k=4.7349e-06, baseline_10na_mv=1.8714, baseline_0na_mv=1.1544, gain_uv=20.718, tpeak_ns=53.828, tret2k_ns=382.73, tret20k_ns=734.92, swing20k_mv=471.61, idd_ua=5.2814
disc_tb ff_hot_passives_high: idle_a=-1.7583e-06, idisc_ua=1.7583, cross_small=1.0163e-06, rise_small=2.0463e-06, fall_small=2.1981e-06, delay_small_ns=1030, width_small_ns=151.84, cross_mid=2.011e-06, rise_mid=2.0463e-06, fall_mid=2.1981e-06, delay_mid_ns=35.212, width_mid_ns=151.84, cross_large=3.0013e-06, rise_large=3.0139e-06, fall_large=3.374e-06, fire_avg_a=-2.583e-06, fire_min_a=-8.2329e-05, delay_large_ns=12.68, width_large_ns=360.07, ifire_avg_ua=2.583, ifire_peak_ua=82.329, hit_tr=2.9561e-10, hit_tf=3.9589e-10, hit_rise_ns=0.29561, hit_fall_ns=0.39589, hit_blank_max=0.00051973, hit_blanked_mv=0.51973, fire_release=1.9, hit_release_max=0.0034229, fire_at_release_v=1.9 and 8 more
trimdac_tb ff_hot_passives_high: vthr_noise_uv=43.301, vsample=0.55963..0.617, vthr0_mv=617, vthr15_mv=559.63, step_mv=3.8249, step_max_mv=3.8808, step_min_mv=3.7673, t_settle=2.6239e-06..3.0679e-05, settle_us=0.6793, ivdd=-6.8552e-11, ivth=-5.9986e-07, idd_ua=0.59993, ivdd_na=0.068552, vthr_pd=0.61698, ipd_vdd=-9.3215e-11, ipd_vth=-5.5049e-10, vthr_pd_mv=616.98, ipd_na=0.6437
bias_tb ff_hot_passives_high: the measure t_blank_s found nothing, and other figures rest on it; see build/crossings/ff_hot_passives_high/spec/bias_tb/ff_hot_passives_high/run.log
inject_tb ff_hot_passives_high: vo_cal_0_v=-0.060063, vo_cal_1_v=9.0083e-08, vo_cal_2_v=9.0082e-08, vo_cal_3_v=-0.060063, vo_zero_0_v=-7.7398e-13, vo_zero_1_v=-1.5646e-12, vo_zero_2_v=-1.5646e-12, vo_zero_3_v=-2.3457e-12, vo_zero_max_v=0.0050176, vo_zero_min_v=-0.00054543, q_glitch_e=347.21, q_inj_e=3748.8, q_inj_fall_e=-3748.8, q_zero_e=-4.9348e-08, q_zero_fall_e=-4.875e-08, cinj_ff=6.2565
```

## sf_1v8 (sf, 1.8 V, 25 C, passives nominal)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner sf_1v8 -j 1 --out build/crossings/sf_1v8` (exit status 1)

| Row verdict |
|---|
| row function_tt, met on the schematic: 0 events (at most 0) at sf_1v8 |
| row function, met on the schematic: 0 events (at most 0) at sf_1v8 |
| row enc, met on the schematic: 193.814 e- (at most 300) at sf_1v8 |
| row timewalk, met on the schematic: 36.656 ns (at most 50) at sf_1v8 |
| row wakeup, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row idle, met on the schematic: 9.0531 uA (at most 10) at sf_1v8 |
| row powerdown, met on the schematic: 0.3076068 nA (at most 100) at sf_1v8 |
| row csa_pm, met on the schematic: 72.37 deg (at least 55) at sf_1v8 cdet=400f; 3 values from 72.37 to 75.29 |
| row booster_pm, met on the schematic: 70.76 deg (at least 45) at sf_1v8 |
| row leakcomp_pm, met on the schematic: 54.95 deg (at least 45) at sf_1v8; 4 values from 54.95 to 78.16 |
| row enc_typ, met on the schematic: 193.814 e- (at most 200) at sf_1v8 |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at sf_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log |

Bench figures:

```
chain sf_1v8: top=1.6106e-08..1.8109, rest=6.7599e-09..1.8, vth_mv=626.95, base10=0.55243, base0=0.55051, top10=0.66101, vin10=0.54985, base10_mv=552.43, base0_mv=550.51, peak3k_mv=108.58, vin10_at_en_mv=549.85, missed_hits=0, false_hits=0, long_hits=0, errors=0
enc sf_1v8: base=0.55182, top=0.61226, gain_uv=30.218, vnoise_uv=5856.7, enc_e=193.81, enc_quiet_e=181.34
timewalk sf_1v8: top=1.3166e-08..1.8107, rest=6.7598e-09..1.8, near_s=2.0566e-06, far_s=2.02e-06, vth_mv=626.95, thr_e=2003.2, delay_near_ns=56.64, delay_far_ns=19.984, walk_ns=36.656
wakeup sf_1v8: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/sf_1v8/spec/wakeup/sf_1v8/run.log
idle sf_1v8: idd_ua=9.0531, idisc_ua=1.7962
pd sf_1v8: supply=-2.7855e-10, reference=2.1065e-12, threshold=-1.9895e-11, baseline=-6.8988e-12, calibration=-1.5646e-13, iref_pin=1.8, ivdd_na=0.27855, iref_na=0.0021065, ipins_na=0.02695, ipd_na=0.30761, iref_pin_v=1.8
csa_loop sf_1v8 cdet=100f: ugf_hz=1.0126e+07, pm_deg=75.29
csa_loop sf_1v8 cdet=200f: ugf_hz=7.2414e+06, pm_deg=74.54
csa_loop sf_1v8 cdet=400f: ugf_hz=4.715e+06, pm_deg=72.37
booster_loop sf_1v8: ugf_hz=4.9347e+07, pm_deg=70.76
leak_loop sf_1v8: ugf_hz=12673..2.9107e+05, pm_deg=54.95..78.16
csa_tb sf_1v8: base10=0.55182, base0=0.55114, iddavg=6.4292e-06, vblavg=0.55, peak2k=0.60336, tpk2k=2.0468e-06, tr2k=2.2862e-06, peak20k=1.1446, tpk20k=4.0728e-06, tr20k=4.7173e-06, baseline_10na_mv=1.8227, baseline_0na_mv=1.1432, gain_uv=25.77, tpeak_ns=46.828, tret2k_ns=286.25, tret20k_ns=717.31, swing20k_mv=592.81, idd_ua=6.4292
disc_tb sf_1v8: idle_a=-1.7411e-06, idisc_ua=1.7411, cross_small=1.0162e-06, rise_small=2.0507e-06, fall_small=2.1767e-06, delay_small_ns=1034.4, width_small_ns=126.04, cross_mid=2.011e-06, rise_mid=2.0507e-06, fall_mid=2.1767e-06, delay_mid_ns=39.699, width_mid_ns=126.04, cross_large=3.0013e-06, rise_large=3.0142e-06, fall_large=3.351e-06, fire_avg_a=-2.2489e-06, fire_min_a=-5.514e-05, delay_large_ns=12.91, width_large_ns=336.82, ifire_avg_ua=2.2489, ifire_peak_ua=55.14, hit_tr=4.2577e-10, hit_tf=5.5519e-10, hit_rise_ns=0.42577, hit_fall_ns=0.55519, hit_blank_max=0.0004485, hit_blanked_mv=0.4485, fire_release=1.7999, hit_release_max=0.0029623, fire_at_release_v=1.7999 and 8 more
trimdac_tb sf_1v8: vthr_noise_uv=42.741, vsample=0.56822..0.617, vthr0_mv=617, vthr15_mv=568.22, step_mv=3.2518, step_max_mv=3.2929, step_min_mv=3.2076, t_settle=2.4831e-06..3.0534e-05, settle_us=0.53404, ivdd=-3.9125e-11, ivth=-5.9997e-07, idd_ua=0.60001, ivdd_na=0.039125, vthr_pd=0.617, ipd_vdd=-7.5026e-11, ipd_vth=-7.8612e-11, vthr_pd_mv=617, ipd_na=0.15364
bias_tb sf_1v8: t_wake_s=1.9743e-06, t_fast_s=8.4992e-06, t_blank_s=1.1352e-05, wake_ns=1974.3, fast_us=8.4992, blank_us=11.352, i_ibn_a=2.5384e-07, i_ibc_a=1.0246e-07, i_ibf_a=4.1327e-08, i_ibl_a=2.0792e-08, i_ib1_a=7.1959e-08, i_ib2_a=7.1959e-08, i_ilsb_a=4.1438e-08, i_vdd_a=-2.22e-07, i_ibn_na=253.84, i_ibc_na=102.46, i_ibf_na=41.328, i_ibl_na=20.792, i_ib1_na=71.959, i_ib2_na=71.959, i_ilsb_na=41.438, idd_bias_na=222, i_vdd_pd_a=-5.205e-11, i_iref_pd_a=2.1064e-12, iref_pd_na=0.0021065, ipd_bias_na=0.054157
inject_tb sf_1v8: vo_cal_0_v=-0.047931, vo_cal_1_v=7.1882e-08, vo_cal_2_v=7.1882e-08, vo_cal_3_v=-0.047931, vo_zero_0_v=-9.1713e-13, vo_zero_1_v=-1.918e-12, vo_zero_2_v=-1.918e-12, vo_zero_3_v=-2.8514e-12, vo_zero_max_v=0.0045018, vo_zero_min_v=-0.0004561, q_glitch_e=309.44, q_inj_e=2991.6, q_inj_fall_e=-2991.6, q_zero_e=-6.247e-08, q_zero_fall_e=-5.8262e-08, cinj_ff=4.9928
```

## fs_1v8 (fs, 1.8 V, 25 C, passives nominal)

Command: `signoff sim signoff/crossings/channel.toml csa_tb disc_tb trimdac_tb bias_tb inject_tb chain enc timewalk wakeup idle pd csa_loop booster_loop leak_loop --corner fs_1v8 -j 1 --out build/crossings/fs_1v8` (exit status 1)

| Row verdict |
|---|
| row function_tt, missed on the schematic: 1 events (at most 0) at fs_1v8 |
| row function, missed on the schematic: 1 events (at most 0) at fs_1v8 |
| row enc, met on the schematic: 210.8443 e- (at most 300) at fs_1v8 |
| row timewalk, missed on the schematic: 58.739 ns (at most 50) at fs_1v8 |
| row wakeup, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row idle, met on the schematic: 6.9591 uA (at most 10) at fs_1v8 |
| row powerdown, met on the schematic: 2.61922 nA (at most 100) at fs_1v8 |
| row csa_pm, met on the schematic: 65.26 deg (at least 55) at fs_1v8 cdet=400f; 3 values from 65.26 to 76.11 |
| row booster_pm, met on the schematic: 76.11 deg (at least 45) at fs_1v8 |
| row leakcomp_pm, met on the schematic: 54.69 deg (at least 45) at fs_1v8; 4 values from 54.69 to 79.33 |
| row enc_typ, missed on the schematic: 210.8443 e- (at most 200) at fs_1v8 |
| row wakeup_false_hits, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row wakeup_early_pulses, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row wakeup_settle, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row wakeup_train_misses, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row wakeup_quiet_early, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |
| row wakeup_quiet_settle, not measured: 1 of 1 runs gave no value: at fs_1v8, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log |

Bench figures:

```
chain fs_1v8: top=1.0378e-08..1.8178, rest=8.6238e-09..1.8, vth_mv=635.45, base10=0.55312, base0=0.56136, top10=0.66268, vin10=0.54981, base10_mv=553.12, base0_mv=561.36, peak3k_mv=109.57, vin10_at_en_mv=549.81, missed_hits=0, false_hits=1, long_hits=0, errors=1
enc fs_1v8: base=0.55162, top=0.59686, gain_uv=22.621, vnoise_uv=4769.4, enc_e=210.84, enc_quiet_e=190.03
timewalk fs_1v8: top=8.6938e-09..1.8179, rest=8.6238e-09..1.8, near_s=2.0837e-06, far_s=2.025e-06, vth_mv=635.45, thr_e=2006.9, delay_near_ns=83.737, delay_far_ns=24.998, walk_ns=58.739
wakeup fs_1v8: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/fs_1v8/spec/wakeup/fs_1v8/run.log
idle fs_1v8: idd_ua=6.9591, idisc_ua=1.7458
pd fs_1v8: supply=-2.5711e-09, reference=1.8383e-12, threshold=-1.9279e-11, baseline=-2.6908e-11, calibration=-9.6701e-14, iref_pin=1.8, ivdd_na=2.5711, iref_na=0.0018383, ipins_na=0.046284, ipd_na=2.6192, iref_pin_v=1.8
csa_loop fs_1v8 cdet=100f: ugf_hz=4.9883e+06, pm_deg=76.11
csa_loop fs_1v8 cdet=200f: ugf_hz=3.5464e+06, pm_deg=71.86
csa_loop fs_1v8 cdet=400f: ugf_hz=2.3485e+06, pm_deg=65.26
booster_loop fs_1v8: ugf_hz=3.5607e+07, pm_deg=76.11
leak_loop fs_1v8: ugf_hz=12037..2.8074e+05, pm_deg=54.69..79.33
csa_tb fs_1v8: base10=0.55162, base0=0.55095, iddavg=4.6219e-06, vblavg=0.55, peak2k=0.59971, tpk2k=2.0603e-06, tr2k=2.3013e-06, peak20k=1.1249, tpk20k=4.0948e-06, tr20k=4.6958e-06, baseline_10na_mv=1.6193, baseline_0na_mv=0.9514, gain_uv=24.048, tpeak_ns=60.328, tret2k_ns=301.3, tret20k_ns=695.76, swing20k_mv=573.29, idd_ua=4.6219
disc_tb fs_1v8: idle_a=-1.7503e-06, idisc_ua=1.7503, cross_small=1.0163e-06, rise_small=1.0537e-06, fall_small=1.2623e-06, delay_small_ns=37.398, width_small_ns=208.56, cross_mid=2.0111e-06, rise_mid=2.0433e-06, fall_mid=2.2725e-06, delay_mid_ns=32.228, width_mid_ns=229.23, cross_large=3.0013e-06, rise_large=3.0143e-06, fall_large=3.4466e-06, fire_avg_a=-2.2795e-06, fire_min_a=-6.5648e-05, delay_large_ns=13.014, width_large_ns=432.23, ifire_avg_ua=2.2795, ifire_peak_ua=65.648, hit_tr=3.5196e-10, hit_tf=5.1707e-10, hit_rise_ns=0.35196, hit_fall_ns=0.51707, hit_blank_max=0.00047427, hit_blanked_mv=0.47427, fire_release=1.8, hit_release_max=0.0033881, fire_at_release_v=1.8 and 8 more
trimdac_tb fs_1v8: vthr_noise_uv=42.738, vsample=0.56843..0.617, vthr0_mv=617, vthr15_mv=568.43, step_mv=3.2378, step_max_mv=3.2777, step_min_mv=3.1939, t_settle=2.4806e-06..3.0533e-05, settle_us=0.53262, ivdd=-3.579e-11, ivth=-5.9739e-07, idd_ua=0.59742, ivdd_na=0.03579, vthr_pd=0.617, ipd_vdd=-7.7508e-11, ipd_vth=-7.7868e-11, vthr_pd_mv=617, ipd_na=0.15538
bias_tb fs_1v8: t_wake_s=2.2407e-06, t_fast_s=8.5965e-06, t_blank_s=1.1362e-05, wake_ns=2240.7, fast_us=8.5965, blank_us=11.362, i_ibn_a=2.4352e-07, i_ibc_a=9.8281e-08, i_ibf_a=3.9638e-08, i_ibl_a=1.9941e-08, i_ib1_a=6.9021e-08, i_ib2_a=6.9021e-08, i_ilsb_a=3.9911e-08, i_vdd_a=-2.4924e-07, i_ibn_na=243.52, i_ibc_na=98.281, i_ibf_na=39.638, i_ibl_na=19.941, i_ib1_na=69.021, i_ib2_na=69.021, i_ilsb_na=39.911, idd_bias_na=249.24, i_vdd_pd_a=-4.9504e-11, i_iref_pd_a=1.8383e-12, iref_pd_na=0.0018383, ipd_bias_na=0.051342
inject_tb fs_1v8: vo_cal_0_v=-0.047931, vo_cal_1_v=7.1885e-08, vo_cal_2_v=7.1884e-08, vo_cal_3_v=-0.047931, vo_zero_0_v=-8.7066e-13, vo_zero_1_v=-1.7267e-12, vo_zero_2_v=-1.7267e-12, vo_zero_3_v=-2.6145e-12, vo_zero_max_v=0.0041446, vo_zero_min_v=-0.00033705, q_glitch_e=279.72, q_inj_e=2991.6, q_inj_fall_e=-2991.6, q_zero_e=-5.343e-08, q_zero_fall_e=-5.5409e-08, cinj_ff=4.9928
```
