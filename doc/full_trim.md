# Full trim on transistors

Written by `python -m jorum_spark.trim_record` from the tt samples of `make full-trim TRIM_SAMPLES=6 TRIM_JOBS=6`, which ran `signoff sim signoff/channel.toml full_trim --corner tt,slow_cold,fast_hot --samples 6 -j 6` on commit f49cd09. That run was stopped after its six tt samples, because the three corners would have taken some four hours on the machine; the slow_cold samples it had started were dropped, and a separate fast_hot run had not finished its trims when this record was written. The record of the three corners on 25e4ae8, before the servo's gates were held during each injection, is in the history of this file.
Each mismatch sample is the channel at its corner (tt) with the trim DAC and the
discriminator extracted and the other blocks on their schematics. The controller trims it through
d_cosim (Verilator) in one transient, with seeded charge noise on every injection at the ENC of
the corner (190.3 e- rms at tt). The trimmed 50% point is then bisected with single
noiseless injections at the code that the controller reported. A sample fails when that point
lies more than one LSB from 2000 e-, with the LSB from its own static run, or when its run gave
no 50% point. Each sample also prints the hits at every code that the trim tested, the hit
fraction at its final code during the trim (train_fraction), and how far the CSA output moved
over the first 64 injections (train_shift_e).

A corner meets the trim target when no sample failed and the mean offset of its trimmed 50%
points from 2000 e- is within 0.3 LSB, each offset in the sample's own LSB.

| Corner | Samples | Failed | Mean offset (LSB) | Largest offset (LSB) | Target met |
|---|---|---|---|---|---|
| tt | 6 | 0 | +0.006 | -0.760 | yes |

| Sample | Code | 50% point (e-) | LSB (e-) | Offset (LSB) | Train shift (e-) | Result |
|---|---|---|---|---|---|---|
| tt_sample_1 | 4 | 2107.9 | 143.2 | +0.754 | +46.6 | pass |
| tt_sample_2 | 6 | 2032.1 | 150.8 | +0.213 | -0.5 | pass |
| tt_sample_3 | 5 | 1953.3 | 173.5 | -0.269 | +20.9 | pass |
| tt_sample_4 | 6 | 1994.6 | 157.6 | -0.034 | +42.7 | pass |
| tt_sample_5 | 5 | 2019.4 | 143.3 | +0.135 | +25.3 | pass |
| tt_sample_6 | 8 | 1907.2 | 122.0 | -0.760 | -23.3 | pass |


## tt_sample_1

```
sample: untrimmed 50% point 1539.8 e- at code 8, LSB 143.2 e-, the static search predicts code 5
trim: charge noise 190.3 e- rms on every injection, seed 4022
controller: code 4, underrange 0, done at 522.66 us, the trim run took 4479 s
trim: code 8 fired on 64 of 64, code 4 fired on 24 of 64, code 6 fired on 58 of 64, code 5 fired on 43 of 64
trim: out sat 553.71 mV before the first injection and 555.06 mV before the 64th, 46.6 e- higher
sample: trimmed 50% point 2107.9 e- at code 4: pass, +107.9 e- from the target
trim_code = 4
predicted_code = 5
underrange = 0
train_fraction = 0.375
train_shift_e = 46.6
thr_trim_e = 2107.88
lsb_e = 143.17
trim_failed = 0
trim_run_s = 4478.6
total_run_s = 4826.8
offset = +0.754 LSB
```

## tt_sample_2

```
sample: untrimmed 50% point 1725.9 e- at code 8, LSB 150.8 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4023
controller: code 6, underrange 0, done at 522.66 us, the trim run took 4342 s
trim: code 8 fired on 61 of 64, code 4 fired on 3 of 64, code 6 fired on 29 of 64, code 7 fired on 39 of 64
trim: out sat 553.08 mV before the first injection and 553.06 mV before the 64th, -0.5 e- higher
sample: trimmed 50% point 2032.1 e- at code 6: pass, +32.1 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.4531
train_shift_e = -0.5
thr_trim_e = 2032.06
lsb_e = 150.76
trim_failed = 0
trim_run_s = 4342
total_run_s = 4664.3
offset = +0.213 LSB
```

## tt_sample_3

```
sample: untrimmed 50% point 1460.9 e- at code 8, LSB 173.5 e-, the static search predicts code 5
trim: charge noise 190.3 e- rms on every injection, seed 4024
controller: code 5, underrange 0, done at 522.66 us, the trim run took 4969 s
trim: code 8 fired on 64 of 64, code 4 fired on 16 of 64, code 6 fired on 57 of 64, code 5 fired on 31 of 64
trim: out sat 553.38 mV before the first injection and 553.99 mV before the 64th, 20.9 e- higher
sample: trimmed 50% point 1953.3 e- at code 5: pass, -46.7 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.4844
train_shift_e = 20.9
thr_trim_e = 1953.33
lsb_e = 173.53
trim_failed = 0
trim_run_s = 4968.7
total_run_s = 5365.8
offset = -0.269 LSB
```

## tt_sample_4

```
sample: untrimmed 50% point 1700.3 e- at code 8, LSB 157.6 e-, the static search predicts code 6
trim: charge noise 190.3 e- rms on every injection, seed 4025
controller: code 6, underrange 0, done at 522.66 us, the trim run took 4198 s
trim: code 8 fired on 58 of 64, code 4 fired on 8 of 64, code 6 fired on 36 of 64, code 5 fired on 22 of 64
trim: out sat 551.73 mV before the first injection and 552.93 mV before the 64th, 42.7 e- higher
sample: trimmed 50% point 1994.6 e- at code 6: pass, -5.4 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.5625
train_shift_e = 42.7
thr_trim_e = 1994.57
lsb_e = 157.57
trim_failed = 0
trim_run_s = 4198
total_run_s = 4522.4
offset = -0.034 LSB
```

## tt_sample_5

```
sample: untrimmed 50% point 1592.4 e- at code 8, LSB 143.3 e-, the static search predicts code 5
trim: charge noise 190.3 e- rms on every injection, seed 4026
controller: code 5, underrange 0, done at 522.66 us, the trim run took 4700 s
trim: code 8 fired on 64 of 64, code 4 fired on 12 of 64, code 6 fired on 48 of 64, code 5 fired on 29 of 64
trim: out sat 551.89 mV before the first injection and 552.62 mV before the 64th, 25.3 e- higher
sample: trimmed 50% point 2019.4 e- at code 5: pass, +19.4 e- from the target
trim_code = 5
predicted_code = 5
underrange = 0
train_fraction = 0.4531
train_shift_e = 25.3
thr_trim_e = 2019.39
lsb_e = 143.34
trim_failed = 0
trim_run_s = 4699.7
total_run_s = 5050.5
offset = +0.135 LSB
```

## tt_sample_6

```
sample: untrimmed 50% point 1905.6 e- at code 8, LSB 122.0 e-, the static search predicts code 8
trim: charge noise 190.3 e- rms on every injection, seed 4027
controller: code 8, underrange 0, done at 522.66 us, the trim run took 4028 s
trim: code 8 fired on 40 of 64, code 4 fired on 0 of 64, code 6 fired on 6 of 64, code 7 fired on 22 of 64
trim: out sat 551.18 mV before the first injection and 550.50 mV before the 64th, -23.3 e- higher
sample: trimmed 50% point 1907.2 e- at code 8: pass, -92.8 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.625
train_shift_e = -23.3
thr_trim_e = 1907.24
lsb_e = 122
trim_failed = 0
trim_run_s = 4027.9
total_run_s = 4342.1
offset = -0.760 LSB
```
