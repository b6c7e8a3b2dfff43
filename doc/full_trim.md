# Full trim on transistors

Written by `make full-trim`, which ran `signoff sim signoff/channel.toml full_trim --corner tt,slow_cold,fast_hot --samples 4 -j 3, stopped after the tt samples and slow_cold samples 1 and 2, then signoff sim signoff/channel.toml full_trim --corner slow_cold --samples 4 -j 4 (its samples 1 and 2 gave the same figures to the printed digit) and --corner fast_hot --samples 4 -j 4` on commit 460d90a (tt, slow_cold samples 1 and 2) and fc5fec1 (the rest), which hold the same circuit and bench.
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
| tt | 4 | 0 | -0.255 | -0.344 | yes |
| slow_cold | 4 | 0 | -0.268 | -0.619 | yes |
| fast_hot | 4 | 0 | +0.543 | +0.980 | no |

| Sample | Code | 50% point (e-) | LSB (e-) | Offset (LSB) | Train shift (e-) | Result |
|---|---|---|---|---|---|---|
| tt_sample_1 | 9 | 1950.6 | 143.8 | -0.344 | +2.1 | pass |
| tt_sample_2 | 6 | 1961.1 | 149.6 | -0.260 | +22.6 | pass |
| tt_sample_3 | 13 | 1971.2 | 131.1 | -0.220 | +15.1 | pass |
| tt_sample_4 | 8 | 1972.1 | 142.3 | -0.196 | +25.2 | pass |
| slow_cold_sample_1 | 9 | 1956.4 | 174.9 | -0.249 | -8.0 | pass |
| slow_cold_sample_2 | 6 | 1973.0 | 187.2 | -0.144 | +15.7 | pass |
| slow_cold_sample_3 | 13 | 1902.5 | 157.6 | -0.619 | +2.8 | pass |
| slow_cold_sample_4 | 8 | 1989.5 | 174.9 | -0.060 | +18.8 | pass |
| fast_hot_sample_1 | 8 | 2052.2 | 124.7 | +0.418 | +10.1 | pass |
| fast_hot_sample_2 | 5 | 2122.6 | 125.2 | +0.980 | +34.4 | pass |
| fast_hot_sample_3 | 13 | 2078.0 | 111.8 | +0.698 | +27.4 | pass |
| fast_hot_sample_4 | 8 | 2009.2 | 122.2 | +0.075 | +38.2 | pass |

```
full_trim slow_cold mismatch: trim_code=6..13(sigma 2.94), predicted_code=6..13(sigma 2.94), underrange=0, train_fraction=0.5312..0.6562(sigma 0.0516), train_shift_e=-8..18.8(sigma 12.3), thr_trim_e=1902.5..1989.5(sigma 37.7), lsb_e=157.59..187.21(sigma 12.2), trim_failed=0, trim_run_s=1439.3..1572.7(sigma 56.3), total_run_s=1729.8..1838.9(sigma 44.6)
Not a sign-off. Schematic of csa, inject, bias, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1; runs in build/ft_slow/spec
full_trim fast_hot mismatch: trim_code=5..13(sigma 3.32), predicted_code=6..14(sigma 3.46), underrange=0, train_fraction=0.3594..0.5469(sigma 0.0996), train_shift_e=10.1..38.2(sigma 12.4), thr_trim_e=2009.2..2122.6(sigma 47.5), lsb_e=111.84..125.17(sigma 6.23), trim_failed=0, trim_run_s=1356.1..1520.1(sigma 77.8), total_run_s=1673.5..1845.6(sigma 77.1)
Not a sign-off. Schematic of csa, inject, bias, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1; runs in build/ft_fast/spec
```

## tt_sample_1

```
sample: untrimmed 50% point 2087.3 e- at code 8, LSB 143.8 e-, the static search predicts code 9
trim: charge noise 190.3 e- rms on every injection, seed 4022
controller: code 9, underrange 0, done at 522.66 us, the trim run took 1496 s
trim: code 8 fired on 23 of 64, code 12 fired on 63 of 64, code 10 fired on 54 of 64, code 9 fired on 40 of 64
trim: out sat 555.65 mV before the first injection and 555.71 mV before the 64th, 2.1 e- higher
sample: trimmed 50% point 1950.6 e- at code 9: pass, -49.4 e- from the target
trim_code = 9
predicted_code = 9
underrange = 0
train_fraction = 0.625
train_shift_e = 2.1
thr_trim_e = 1950.57
lsb_e = 143.77
trim_failed = 0
trim_run_s = 1495.8
total_run_s = 1783.5
offset = -0.344 LSB
```

## tt_sample_2

```
sample: untrimmed 50% point 1670.5 e- at code 8, LSB 149.6 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4023
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1325 s
trim: code 8 fired on 62 of 64, code 4 fired on 8 of 64, code 6 fired on 43 of 64, code 5 fired on 17 of 64
trim: out sat 556.45 mV before the first injection and 557.12 mV before the 64th, 22.6 e- higher
sample: trimmed 50% point 1961.1 e- at code 6: pass, -38.9 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.6719
train_shift_e = 22.6
thr_trim_e = 1961.13
lsb_e = 149.62
trim_failed = 0
trim_run_s = 1324.7
total_run_s = 1621.1
offset = -0.260 LSB
```

## tt_sample_3

```
sample: untrimmed 50% point 2656.0 e- at code 8, LSB 131.1 e-, the static search predicts code 13
trim: charge noise 190.3 e- rms on every injection, seed 4024
controller: code 13, underrange 0, done at 522.66 us, the trim run took 1376 s
trim: code 8 fired on 0 of 64, code 12 fired on 18 of 64, code 14 fired on 55 of 64, code 13 fired on 29 of 64
trim: out sat 547.02 mV before the first injection and 547.45 mV before the 64th, 15.1 e- higher
sample: trimmed 50% point 1971.2 e- at code 13: pass, -28.8 e- from the target
trim_code = 13
predicted_code = 13
underrange = 0
train_fraction = 0.4531
train_shift_e = 15.1
thr_trim_e = 1971.17
lsb_e = 131.06
trim_failed = 0
trim_run_s = 1375.6
total_run_s = 1666.1
offset = -0.220 LSB
```

## tt_sample_4

```
sample: untrimmed 50% point 1972.1 e- at code 8, LSB 142.3 e-, the static search predicts code 8
trim: charge noise 190.3 e- rms on every injection, seed 4025
controller: code 8, underrange 0, done at 522.66 us, the trim run took 1677 s
trim: code 8 fired on 34 of 64, code 4 fired on 1 of 64, code 6 fired on 4 of 64, code 7 fired on 22 of 64
trim: out sat 553.69 mV before the first injection and 554.42 mV before the 64th, 25.2 e- higher
sample: trimmed 50% point 1972.1 e- at code 8: pass, -27.9 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.5312
train_shift_e = 25.2
thr_trim_e = 1972.09
lsb_e = 142.31
trim_failed = 0
trim_run_s = 1677.1
total_run_s = 1914
offset = -0.196 LSB
```

## slow_cold_sample_1

```
sample: untrimmed 50% point 2120.6 e- at code 8, LSB 174.9 e-, the static search predicts code 9
trim: charge noise 185.4 e- rms on every injection, seed 4022
controller: code 9, underrange 0, done at 522.66 us, the trim run took 1876 s
trim: code 8 fired on 17 of 64, code 12 fired on 64 of 64, code 10 fired on 56 of 64, code 9 fired on 38 of 64
trim: out sat 555.13 mV before the first injection and 554.93 mV before the 64th, -8.0 e- higher
sample: trimmed 50% point 1956.4 e- at code 9: pass, -43.6 e- from the target
trim_code = 9
predicted_code = 9
underrange = 0
train_fraction = 0.5938
train_shift_e = -8
thr_trim_e = 1956.44
lsb_e = 174.91
trim_failed = 0
trim_run_s = 1876.3
total_run_s = 2185.2
offset = -0.249 LSB
```

## slow_cold_sample_2

```
sample: untrimmed 50% point 1611.9 e- at code 8, LSB 187.2 e-, the static search predicts code 6
trim: charge noise 185.4 e- rms on every injection, seed 4023
controller: code 6, underrange 0, done at 522.66 us, the trim run took 1597 s
trim: code 8 fired on 62 of 64, code 4 fired on 4 of 64, code 6 fired on 42 of 64, code 5 fired on 11 of 64
trim: out sat 555.98 mV before the first injection and 556.38 mV before the 64th, 15.7 e- higher
sample: trimmed 50% point 1973.0 e- at code 6: pass, -27.0 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.6562
train_shift_e = 15.7
thr_trim_e = 1973
lsb_e = 187.21
trim_failed = 0
trim_run_s = 1596.7
total_run_s = 1841.1
offset = -0.144 LSB
```

## slow_cold_sample_3

```
sample: untrimmed 50% point 2724.9 e- at code 8, LSB 157.6 e-, the static search predicts code 13
trim: charge noise 185.4 e- rms on every injection, seed 4024
controller: code 13, underrange 0, done at 522.66 us, the trim run took 1478 s
trim: code 8 fired on 0 of 64, code 12 fired on 18 of 64, code 14 fired on 60 of 64, code 13 fired on 37 of 64
trim: out sat 546.74 mV before the first injection and 546.81 mV before the 64th, 2.8 e- higher
sample: trimmed 50% point 1902.5 e- at code 13: pass, -97.5 e- from the target
trim_code = 13
predicted_code = 13
underrange = 0
train_fraction = 0.5781
train_shift_e = 2.8
thr_trim_e = 1902.51
lsb_e = 157.59
trim_failed = 0
trim_run_s = 1478
total_run_s = 1783.2
offset = -0.619 LSB
```

## slow_cold_sample_4

```
sample: untrimmed 50% point 1989.6 e- at code 8, LSB 174.9 e-, the static search predicts code 8
trim: charge noise 185.4 e- rms on every injection, seed 4025
controller: code 8, underrange 0, done at 522.66 us, the trim run took 1439 s
trim: code 8 fired on 34 of 64, code 4 fired on 1 of 64, code 6 fired on 1 of 64, code 7 fired on 16 of 64
trim: out sat 553.19 mV before the first injection and 553.66 mV before the 64th, 18.8 e- higher
sample: trimmed 50% point 1989.6 e- at code 8: pass, -10.4 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.5312
train_shift_e = 18.8
thr_trim_e = 1989.55
lsb_e = 174.86
trim_failed = 0
trim_run_s = 1439.3
total_run_s = 1729.8
offset = -0.060 LSB
```

## fast_hot_sample_1

```
sample: untrimmed 50% point 2052.2 e- at code 8, LSB 124.7 e-, the static search predicts code 8
trim: charge noise 201.0 e- rms on every injection, seed 4022
controller: code 8, underrange 0, done at 522.66 us, the trim run took 1356 s
trim: code 8 fired on 35 of 64, code 4 fired on 0 of 64, code 6 fired on 7 of 64, code 7 fired on 21 of 64
trim: out sat 556.15 mV before the first injection and 556.44 mV before the 64th, 10.1 e- higher
sample: trimmed 50% point 2052.2 e- at code 8: pass, +52.2 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.5469
train_shift_e = 10.1
thr_trim_e = 2052.15
lsb_e = 124.72
trim_failed = 0
trim_run_s = 1356.1
total_run_s = 1673.5
offset = +0.418 LSB
```

## fast_hot_sample_2

```
sample: untrimmed 50% point 1742.4 e- at code 8, LSB 125.2 e-, the static search predicts code 6
trim: charge noise 201.0 e- rms on every injection, seed 4023
controller: code 5, underrange 0, done at 522.66 us, the trim run took 1510 s
trim: code 8 fired on 62 of 64, code 4 fired on 15 of 64, code 6 fired on 44 of 64, code 5 fired on 23 of 64
trim: out sat 556.85 mV before the first injection and 557.91 mV before the 64th, 34.4 e- higher
sample: trimmed 50% point 2122.6 e- at code 5: pass, +122.6 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.3594
train_shift_e = 34.4
thr_trim_e = 2122.63
lsb_e = 125.17
trim_failed = 0
trim_run_s = 1509.6
total_run_s = 1822.9
offset = +0.980 LSB
```

## fast_hot_sample_3

```
sample: untrimmed 50% point 2675.4 e- at code 8, LSB 111.8 e-, the static search predicts code 14
trim: charge noise 201.0 e- rms on every injection, seed 4024
controller: code 13, underrange 0, done at 522.66 us, the trim run took 1520 s
trim: code 8 fired on 0 of 64, code 12 fired on 13 of 64, code 14 fired on 47 of 64, code 13 fired on 24 of 64
trim: out sat 546.98 mV before the first injection and 547.77 mV before the 64th, 27.4 e- higher
sample: trimmed 50% point 2078.0 e- at code 13: pass, +78.0 e- from the target
trim_code = 13
predicted_code = 14
underrange = 0
train_fraction = 0.375
train_shift_e = 27.4
thr_trim_e = 2078.01
lsb_e = 111.84
trim_failed = 0
trim_run_s = 1520.1
total_run_s = 1845.6
offset = +0.698 LSB
```

## fast_hot_sample_4

```
sample: untrimmed 50% point 2009.2 e- at code 8, LSB 122.2 e-, the static search predicts code 8
trim: charge noise 201.0 e- rms on every injection, seed 4025
controller: code 8, underrange 0, done at 522.66 us, the trim run took 1504 s
trim: code 8 fired on 34 of 64, code 4 fired on 4 of 64, code 6 fired on 9 of 64, code 7 fired on 27 of 64
trim: out sat 554.13 mV before the first injection and 555.26 mV before the 64th, 38.2 e- higher
sample: trimmed 50% point 2009.2 e- at code 8: pass, +9.2 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.5312
train_shift_e = 38.2
thr_trim_e = 2009.19
lsb_e = 122.17
trim_failed = 0
trim_run_s = 1503.7
total_run_s = 1802.9
offset = +0.075 LSB
```
