# Full trim on transistors

Written by `make full-trim`, which ran `signoff sim signoff/channel.toml full_trim --corner tt,slow_cold,fast_hot --samples 6 -j 6` on commit 25e4ae8.
Each mismatch sample is the channel at its corner (tt, slow_cold, fast_hot) with the trim DAC and the
discriminator extracted and the other blocks on their schematics. The controller trims it through
d_cosim (Verilator) in one transient, with seeded charge noise on every injection at the ENC of
the corner (190.3 e- rms at tt, 185.4 e- rms at slow_cold, 201.0 e- rms at fast_hot). The trimmed 50% point is then bisected with single
noiseless injections at the code that the controller reported. A sample fails when that point
lies more than one LSB from 2000 e-, with the LSB from its own static run, or when its run gave
no 50% point. Each sample also prints the hits at every code that the trim tested, the hit
fraction at its final code during the trim (train_fraction), and how far the CSA output moved
over the first 64 injections (train_shift_e).

A corner meets the trim target when no sample failed and the mean offset of its trimmed 50%
points from 2000 e- is within 0.3 LSB, each offset in the sample's own LSB.

| Corner | Samples | Failed | Mean offset (LSB) | Largest offset (LSB) | Target met |
|---|---|---|---|---|---|
| tt | 6 | 0 | -0.039 | +0.602 | yes |
| slow_cold | 6 | 0 | -0.145 | -0.607 | yes |
| fast_hot | 6 | 1 | +0.274 | +1.159 | no |

| Sample | Code | 50% point (e-) | LSB (e-) | Offset (LSB) | Train shift (e-) | Result |
|---|---|---|---|---|---|---|
| tt_sample_1 | 5 | 2121.1 | 201.2 | +0.602 | +12.2 | pass |
| tt_sample_2 | 5 | 2043.3 | 141.3 | +0.307 | +15.7 | pass |
| tt_sample_3 | 7 | 1982.0 | 151.3 | -0.119 | -22.5 | pass |
| tt_sample_4 | 6 | 1910.7 | 178.0 | -0.501 | -32.5 | pass |
| tt_sample_5 | 9 | 1988.0 | 129.1 | -0.093 | +32.8 | pass |
| tt_sample_6 | 5 | 1919.9 | 185.6 | -0.431 | -7.3 | pass |
| slow_cold_sample_1 | 5 | 2144.8 | 259.3 | +0.559 | +2.7 | pass |
| slow_cold_sample_2 | 6 | 1895.9 | 171.5 | -0.607 | +5.3 | pass |
| slow_cold_sample_3 | 7 | 2012.4 | 185.9 | +0.066 | -40.9 | pass |
| slow_cold_sample_4 | 6 | 1903.2 | 221.0 | -0.438 | -45.4 | pass |
| slow_cold_sample_5 | 9 | 1975.5 | 155.6 | -0.157 | +26.8 | pass |
| slow_cold_sample_6 | 5 | 1930.3 | 237.1 | -0.294 | -18.7 | pass |
| fast_hot_sample_1 | 5 | 2161.6 | 172.1 | +0.939 | +24.7 | pass |
| fast_hot_sample_2 | 5 | 2034.3 | 122.0 | +0.281 | +28.2 | pass |
| fast_hot_sample_3 | 7 | 1970.9 | 132.2 | -0.220 | -9.4 | pass |
| fast_hot_sample_4 | 6 | 1921.3 | 154.9 | -0.508 | -15.7 | pass |
| fast_hot_sample_5 | 8 | 2131.4 | 113.4 | +1.159 | +48.7 | fail |
| fast_hot_sample_6 | 5 | 1999.1 | 159.7 | -0.006 | +1.7 | pass |

```
full_trim tt mismatch: trim_code=5..9(sigma 1.6), predicted_code=5..9(sigma 1.38), underrange=0, train_fraction=0.3281..0.6406(sigma 0.127), train_shift_e=-32.5..32.8(sigma 24.8), thr_trim_e=1910.7..2121.1(sigma 79), lsb_e=129.08..201.19(sigma 28.1), trim_failed=0, trim_run_s=1179.1..1290.4(sigma 42.1), total_run_s=1271.7..1378.2(sigma 40.5)
full_trim slow_cold mismatch: trim_code=5..9(sigma 1.51), predicted_code=5..9(sigma 1.38), underrange=0, train_fraction=0.3125..0.7031(sigma 0.156), train_shift_e=-45.4..26.8(sigma 28.3), thr_trim_e=1895.9..2144.8(sigma 93.4), lsb_e=155.61..259.31(sigma 40.4), trim_failed=0, trim_run_s=1073.4..1185.9(sigma 41.5), total_run_s=1121.3..1241.1(sigma 49.9)
full_trim fast_hot mismatch: trim_code=5..8(sigma 1.26), predicted_code=5..9(sigma 1.6), underrange=0, train_fraction=0.3281..0.6406(sigma 0.117), train_shift_e=-15.7..48.7(sigma 24.9), thr_trim_e=1921.3..2161.6(sigma 93.4), lsb_e=113.36..172.09(sigma 23.2), trim_failed=0..1(sigma 0.408), trim_run_s=1098.1..1197.2(sigma 32.3), total_run_s=1143.9..1279.2(sigma 48.5)
Not a sign-off. Schematic of csa, inject, bias, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1; runs in build/signoff/channel.sim.full_trim/spec
```

## tt_sample_1

```
sample: untrimmed 50% point 1486.0 e- at code 8, LSB 201.2 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4022
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1243 s
trim: code 8 fired on 64 of 64, code 4 fired on 5 of 64, code 6 fired on 47 of 64, code 5 fired on 21 of 64
trim: out sat 551.73 mV before the first injection and 552.08 mV before the 64th, 12.2 e- higher
sample: trimmed 50% point 2121.1 e- at code 5: pass, +121.1 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.3281
train_shift_e = 12.2
thr_trim_e = 2121.07
lsb_e = 201.19
trim_failed = 0
trim_run_s = 1242.8
total_run_s = 1337.1
offset = +0.602 LSB
```

## tt_sample_2

```
sample: untrimmed 50% point 1635.7 e- at code 8, LSB 141.3 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4023
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1279 s
trim: code 8 fired on 62 of 64, code 4 fired on 12 of 64, code 6 fired on 49 of 64, code 5 fired on 23 of 64
trim: out sat 555.12 mV before the first injection and 555.57 mV before the 64th, 15.7 e- higher
sample: trimmed 50% point 2043.3 e- at code 5: pass, +43.3 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.3594
train_shift_e = 15.7
thr_trim_e = 2043.35
lsb_e = 141.33
trim_failed = 0
trim_run_s = 1278.6
total_run_s = 1367.2
offset = +0.307 LSB
```

## tt_sample_3

```
sample: untrimmed 50% point 1834.5 e- at code 8, LSB 151.3 e-, the static search predicts code 7
trim: charge noise 190.3 e- rms on every injection, seed 4024
controller: code 7, underrange 0, done at 522.66 us, the trim run took 1179 s
trim: code 8 fired on 47 of 64, code 4 fired on 0 of 64, code 6 fired on 13 of 64, code 7 fired on 25 of 64
trim: out sat 550.46 mV before the first injection and 549.81 mV before the 64th, -22.5 e- higher
sample: trimmed 50% point 1982.0 e- at code 7: pass, -18.0 e- from the target
trim_code = 7
predicted_code = 7
underrange = 0
train_fraction = 0.3906
train_shift_e = -22.5
thr_trim_e = 1982
lsb_e = 151.33
trim_failed = 0
trim_run_s = 1179.1
total_run_s = 1271.7
offset = -0.119 LSB
```

## tt_sample_4

```
sample: untrimmed 50% point 1571.2 e- at code 8, LSB 178.0 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4025
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1237 s
trim: code 8 fired on 60 of 64, code 4 fired on 6 of 64, code 6 fired on 34 of 64, code 5 fired on 20 of 64
trim: out sat 548.28 mV before the first injection and 547.37 mV before the 64th, -32.5 e- higher
sample: trimmed 50% point 1910.7 e- at code 6: pass, -89.3 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.5312
train_shift_e = -32.5
thr_trim_e = 1910.72
lsb_e = 178.03
trim_failed = 0
trim_run_s = 1237
total_run_s = 1327.8
offset = -0.501 LSB
```

## tt_sample_5

```
sample: untrimmed 50% point 2127.4 e- at code 8, LSB 129.1 e-, the static search predicts code 9
trim: charge noise 190.3 e- rms on every injection, seed 4026
controller: code 9, underrange 0, done at 522.66 us, the trim run took 1290 s
trim: code 8 fired on 24 of 64, code 12 fired on 62 of 64, code 10 fired on 51 of 64, code 9 fired on 36 of 64
trim: out sat 549.19 mV before the first injection and 550.14 mV before the 64th, 32.8 e- higher
sample: trimmed 50% point 1988.0 e- at code 9: pass, -12.0 e- from the target
trim_code = 9
predicted_code = 9
underrange = 0
train_fraction = 0.5625
train_shift_e = 32.8
thr_trim_e = 1988.03
lsb_e = 129.08
trim_failed = 0
trim_run_s = 1290.4
total_run_s = 1378.2
offset = -0.093 LSB
```

## tt_sample_6

```
sample: untrimmed 50% point 1394.5 e- at code 8, LSB 185.6 e-, the static search predicts code 5
trim: charge noise 190.3 e- rms on every injection, seed 4027
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1284 s
trim: code 8 fired on 64 of 64, code 4 fired on 12 of 64, code 6 fired on 56 of 64, code 5 fired on 41 of 64
trim: out sat 552.97 mV before the first injection and 552.76 mV before the 64th, -7.3 e- higher
sample: trimmed 50% point 1919.9 e- at code 5: pass, -80.1 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.6406
train_shift_e = -7.3
thr_trim_e = 1919.93
lsb_e = 185.59
trim_failed = 0
trim_run_s = 1284.4
total_run_s = 1374.9
offset = -0.431 LSB
```

## slow_cold_sample_1

```
sample: untrimmed 50% point 1325.0 e- at code 8, LSB 259.3 e-, the static search predicts code 6
trim: charge noise 185.4 e- rms on every injection, seed 4022
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1139 s
trim: code 8 fired on 64 of 64, code 4 fired on 0 of 64, code 6 fired on 54 of 64, code 5 fired on 20 of 64
trim: out sat 551.41 mV before the first injection and 551.47 mV before the 64th, 2.7 e- higher
sample: trimmed 50% point 2144.8 e- at code 5: pass, +144.8 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.3125
train_shift_e = 2.7
thr_trim_e = 2144.85
lsb_e = 259.31
trim_failed = 0
trim_run_s = 1139.2
total_run_s = 1236
offset = +0.559 LSB
```

## slow_cold_sample_2

```
sample: untrimmed 50% point 1583.7 e- at code 8, LSB 171.5 e-, the static search predicts code 6
trim: charge noise 185.4 e- rms on every injection, seed 4023
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1098 s
trim: code 8 fired on 62 of 64, code 4 fired on 7 of 64, code 6 fired on 45 of 64, code 5 fired on 16 of 64
trim: out sat 554.68 mV before the first injection and 554.81 mV before the 64th, 5.3 e- higher
sample: trimmed 50% point 1895.9 e- at code 6: pass, -104.1 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.7031
train_shift_e = 5.3
thr_trim_e = 1895.86
lsb_e = 171.52
trim_failed = 0
trim_run_s = 1098.5
total_run_s = 1143.7
offset = -0.607 LSB
```

## slow_cold_sample_3

```
sample: untrimmed 50% point 1835.4 e- at code 8, LSB 185.9 e-, the static search predicts code 7
trim: charge noise 185.4 e- rms on every injection, seed 4024
controller: code 7, underrange 0, done at 522.66 us, the trim run took 1073 s
trim: code 8 fired on 47 of 64, code 4 fired on 0 of 64, code 6 fired on 7 of 64, code 7 fired on 22 of 64
trim: out sat 550.10 mV before the first injection and 549.09 mV before the 64th, -40.9 e- higher
sample: trimmed 50% point 2012.4 e- at code 7: pass, +12.4 e- from the target
trim_code = 7
predicted_code = 7
underrange = 0
train_fraction = 0.3438
train_shift_e = -40.9
thr_trim_e = 2012.36
lsb_e = 185.93
trim_failed = 0
trim_run_s = 1073.4
total_run_s = 1121.3
offset = +0.066 LSB
```

## slow_cold_sample_4

```
sample: untrimmed 50% point 1484.0 e- at code 8, LSB 221.0 e-, the static search predicts code 6
trim: charge noise 185.4 e- rms on every injection, seed 4025
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1145 s
trim: code 8 fired on 64 of 64, code 4 fired on 3 of 64, code 6 fired on 33 of 64, code 5 fired on 14 of 64
trim: out sat 547.96 mV before the first injection and 546.85 mV before the 64th, -45.4 e- higher
sample: trimmed 50% point 1903.2 e- at code 6: pass, -96.8 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.5156
train_shift_e = -45.4
thr_trim_e = 1903.15
lsb_e = 220.99
trim_failed = 0
trim_run_s = 1144.5
total_run_s = 1195.4
offset = -0.438 LSB
```

## slow_cold_sample_5

```
sample: untrimmed 50% point 2141.7 e- at code 8, LSB 155.6 e-, the static search predicts code 9
trim: charge noise 185.4 e- rms on every injection, seed 4026
controller: code 9, underrange 0, done at 522.66 us, the trim run took 1186 s
trim: code 8 fired on 19 of 64, code 12 fired on 64 of 64, code 10 fired on 51 of 64, code 9 fired on 35 of 64
trim: out sat 549.18 mV before the first injection and 549.86 mV before the 64th, 26.8 e- higher
sample: trimmed 50% point 1975.5 e- at code 9: pass, -24.5 e- from the target
trim_code = 9
predicted_code = 9
underrange = 0
train_fraction = 0.5469
train_shift_e = 26.8
thr_trim_e = 1975.51
lsb_e = 155.61
trim_failed = 0
trim_run_s = 1185.9
total_run_s = 1241.1
offset = -0.157 LSB
```

## slow_cold_sample_6

```
sample: untrimmed 50% point 1266.9 e- at code 8, LSB 237.1 e-, the static search predicts code 5
trim: charge noise 185.4 e- rms on every injection, seed 4027
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1163 s
trim: code 8 fired on 64 of 64, code 4 fired on 10 of 64, code 6 fired on 60 of 64, code 5 fired on 41 of 64
trim: out sat 552.66 mV before the first injection and 552.20 mV before the 64th, -18.7 e- higher
sample: trimmed 50% point 1930.3 e- at code 5: pass, -69.7 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.6406
train_shift_e = -18.7
thr_trim_e = 1930.33
lsb_e = 237.12
trim_failed = 0
trim_run_s = 1163.4
total_run_s = 1219.2
offset = -0.294 LSB
```

## fast_hot_sample_1

```
sample: untrimmed 50% point 1613.6 e- at code 8, LSB 172.1 e-, the static search predicts code 6
trim: charge noise 201.0 e- rms on every injection, seed 4022
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1139 s
trim: code 8 fired on 64 of 64, code 4 fired on 11 of 64, code 6 fired on 46 of 64, code 5 fired on 21 of 64
trim: out sat 551.86 mV before the first injection and 552.57 mV before the 64th, 24.7 e- higher
sample: trimmed 50% point 2161.6 e- at code 5: pass, +161.6 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.3281
train_shift_e = 24.7
thr_trim_e = 2161.6
lsb_e = 172.09
trim_failed = 0
trim_run_s = 1139.4
total_run_s = 1236
offset = +0.939 LSB
```

## fast_hot_sample_2

```
sample: untrimmed 50% point 1675.3 e- at code 8, LSB 122.0 e-, the static search predicts code 5
trim: charge noise 201.0 e- rms on every injection, seed 4023
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1197 s
trim: code 8 fired on 62 of 64, code 4 fired on 18 of 64, code 6 fired on 51 of 64, code 5 fired on 30 of 64
trim: out sat 555.44 mV before the first injection and 556.27 mV before the 64th, 28.2 e- higher
sample: trimmed 50% point 2034.3 e- at code 5: pass, +34.3 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.4688
train_shift_e = 28.2
thr_trim_e = 2034.28
lsb_e = 121.98
trim_failed = 0
trim_run_s = 1197.2
total_run_s = 1279.2
offset = +0.281 LSB
```

## fast_hot_sample_3

```
sample: untrimmed 50% point 1839.9 e- at code 8, LSB 132.2 e-, the static search predicts code 7
trim: charge noise 201.0 e- rms on every injection, seed 4024
controller: code 7, underrange 0, done at 522.66 us, the trim run took 1129 s
trim: code 8 fired on 52 of 64, code 4 fired on 1 of 64, code 6 fired on 21 of 64, code 7 fired on 29 of 64
trim: out sat 550.62 mV before the first injection and 550.35 mV before the 64th, -9.4 e- higher
sample: trimmed 50% point 1970.9 e- at code 7: pass, -29.1 e- from the target
trim_code = 7
predicted_code = 7
underrange = 0
train_fraction = 0.4531
train_shift_e = -9.4
thr_trim_e = 1970.94
lsb_e = 132.23
trim_failed = 0
trim_run_s = 1128.8
total_run_s = 1176
offset = -0.220 LSB
```

## fast_hot_sample_4

```
sample: untrimmed 50% point 1616.5 e- at code 8, LSB 154.9 e-, the static search predicts code 5
trim: charge noise 201.0 e- rms on every injection, seed 4025
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1098 s
trim: code 8 fired on 58 of 64, code 4 fired on 9 of 64, code 6 fired on 38 of 64, code 5 fired on 25 of 64
trim: out sat 548.39 mV before the first injection and 547.94 mV before the 64th, -15.7 e- higher
sample: trimmed 50% point 1921.3 e- at code 6: pass, -78.7 e- from the target
trim_code = 6
predicted_code = 5
underrange = 0
train_fraction = 0.5938
train_shift_e = -15.7
thr_trim_e = 1921.29
lsb_e = 154.92
trim_failed = 0
trim_run_s = 1098.1
total_run_s = 1143.9
offset = -0.508 LSB
```

## fast_hot_sample_5

```
sample: untrimmed 50% point 2131.3 e- at code 8, LSB 113.4 e-, the static search predicts code 9
trim: charge noise 201.0 e- rms on every injection, seed 4026
controller: code 8, underrange 0, done at 522.66 us, the trim run took 1140 s
trim: code 8 fired on 26 of 64, code 12 fired on 62 of 64, code 10 fired on 51 of 64, code 9 fired on 38 of 64
trim: out sat 548.85 mV before the first injection and 550.27 mV before the 64th, 48.7 e- higher
sample: trimmed 50% point 2131.4 e- at code 8: fail, +131.4 e- from the target, more than one LSB (113.4 e-)
trim_code = 8
predicted_code = 9
underrange = 0
train_fraction = 0.4062
train_shift_e = 48.7
thr_trim_e = 2131.41
lsb_e = 113.36
trim_failed = 1
trim_run_s = 1140.5
total_run_s = 1179
offset = +1.159 LSB
```

## fast_hot_sample_6

```
sample: untrimmed 50% point 1536.7 e- at code 8, LSB 159.7 e-, the static search predicts code 5
trim: charge noise 201.0 e- rms on every injection, seed 4027
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1149 s
trim: code 8 fired on 64 of 64, code 4 fired on 12 of 64, code 6 fired on 51 of 64, code 5 fired on 41 of 64
trim: out sat 552.12 mV before the first injection and 552.17 mV before the 64th, 1.7 e- higher
sample: trimmed 50% point 1999.1 e- at code 5: pass, -0.9 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.6406
train_shift_e = 1.7
thr_trim_e = 1999.1
lsb_e = 159.72
trim_failed = 0
trim_run_s = 1149.3
total_run_s = 1194.5
offset = -0.006 LSB
```
