# Full trim on transistors

Written by `make full-trim`, which ran `signoff sim signoff/channel.toml full_trim --corner tt --samples 4 -j 2`.
Each mismatch sample is the channel at tt with the trim DAC and the discriminator extracted and
the other blocks on their schematics. The controller trims it through d_cosim (Verilator) in one
transient, with 186 e- rms of seeded charge noise on every injection. The trimmed 50% point is
then bisected with single noiseless injections at the code that the controller reported, and a
sample fails when that point lies more than one LSB from 2000 e-, with the LSB from its own
static run. Each sample also prints the hits at every code that the trim tested, the hit
fraction at its final code during the trim (train_fraction), and how far the CSA output rose
over the first 64 injections (train_shift_e).

1 of 4 samples failed.

```
full_trim tt mismatch: trim_code=6..11(sigma 2.36), predicted_code=6..12(sigma 2.63), underrange=0, train_fraction=0.3125..0.5938(sigma 0.136), train_shift_e=72.8..102.9(sigma 13.3), thr_trim_e=2031.6..2168(sigma 67.9), lsb_e=127.77..180.78(sigma 24.1), trim_failed=0..1(sigma 0.5), trim_run_s=829..940.8(sigma 48.2), total_run_s=1020.2..1136.1(sigma 48.5)
Not a sign-off. Schematic of csa, inject, bias, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1; runs in build/signoff/channel.sim.full_trim/spec
```

## tt_sample_1

```
sample: untrimmed 50% point 2034.7 e- at code 8, LSB 158.9 e-, the static search predicts code 8
controller: code 8, underrange 0, done at 522.66 us, the trim run took 917 s
trim: code 8 fired on 38 of 64, code 4 fired on 0 of 64, code 6 fired on 7 of 64, code 7 fired on 23 of 64
trim: out sat 555.78 mV before the first injection and 557.99 mV before the 64th, 72.8 e- higher
sample: trimmed 50% point 2034.7 e- at code 8: pass, +34.7 e- from the target
trim_code = 8
predicted_code = 8
underrange = 0
train_fraction = 0.5938
train_shift_e = 72.8
thr_trim_e = 2034.65
lsb_e = 158.87
trim_failed = 0
trim_run_s = 917.0
total_run_s = 1096.6
```

## tt_sample_2

```
sample: untrimmed 50% point 1859.8 e- at code 8, LSB 135.0 e-, the static search predicts code 7
controller: code 6, underrange 0, done at 522.66 us, the trim run took 941 s
trim: code 8 fired on 60 of 64, code 4 fired on 7 of 64, code 6 fired on 36 of 64, code 5 fired on 12 of 64
trim: out sat 556.49 mV before the first injection and 559.63 mV before the 64th, 102.9 e- higher
sample: trimmed 50% point 2125.8 e- at code 6: pass, +125.8 e- from the target
trim_code = 6
predicted_code = 7
underrange = 0
train_fraction = 0.5625
train_shift_e = 102.9
thr_trim_e = 2125.80
lsb_e = 134.97
trim_failed = 0
trim_run_s = 940.8
total_run_s = 1136.1
```

## tt_sample_3

```
sample: untrimmed 50% point 2555.1 e- at code 8, LSB 127.8 e-, the static search predicts code 12
controller: code 11, underrange 0, done at 522.66 us, the trim run took 829 s
trim: code 8 fired on 2 of 64, code 12 fired on 44 of 64, code 10 fired on 11 of 64, code 11 fired on 20 of 64
trim: out sat 547.10 mV before the first injection and 549.73 mV before the 64th, 92.8 e- higher
sample: trimmed 50% point 2168.0 e- at code 11: fail, +168.0 e- from the target, more than one LSB (127.8 e-)
trim_code = 11
predicted_code = 12
underrange = 0
train_fraction = 0.3125
train_shift_e = 92.8
thr_trim_e = 2168.00
lsb_e = 127.77
trim_failed = 1
trim_run_s = 829.0
total_run_s = 1020.2
```

## tt_sample_4

```
sample: untrimmed 50% point 1672.8 e- at code 8, LSB 180.8 e-, the static search predicts code 6
controller: code 6, underrange 0, done at 522.66 us, the trim run took 889 s
trim: code 8 fired on 63 of 64, code 4 fired on 8 of 64, code 6 fired on 38 of 64, code 5 fired on 22 of 64
trim: out sat 553.71 mV before the first injection and 556.62 mV before the 64th, 98.4 e- higher
sample: trimmed 50% point 2031.6 e- at code 6: pass, +31.6 e- from the target
trim_code = 6
predicted_code = 6
underrange = 0
train_fraction = 0.5938
train_shift_e = 98.4
thr_trim_e = 2031.63
lsb_e = 180.78
trim_failed = 0
trim_run_s = 888.5
total_run_s = 1072.3
```
