# Full trim on transistors

Written by `make full-trim`, which ran `signoff sim signoff/channel.toml full_trim --corner tt --samples 4 -j 2` on commit d1f547a.
Each mismatch sample is the channel at tt with the trim DAC and the discriminator extracted and
the other blocks on their schematics. The controller trims it through d_cosim (Verilator) in one
transient, with 186 e- rms of seeded charge noise on every injection. The trimmed 50% point is
then bisected with single noiseless injections at the code that the controller reported, and a
sample fails when that point lies more than one LSB from 2000 e-, with the LSB from its own
static run. Each sample also prints the hits at every code that the trim tested, the hit
fraction at its final code during the trim (train_fraction), and how far the CSA output rose
over the first 64 injections (train_shift_e).

0 of 4 samples failed.

```
full_trim tt mismatch: trim_code=5..10(sigma 2.16), predicted_code=6..11(sigma 2.16), underrange=0, train_fraction=0.4375..0.5312(sigma 0.0413), train_shift_e=73.7..102.1(sigma 12.5), thr_trim_e=2077.5..2120.2(sigma 19), lsb_e=127.12..177.62(sigma 23.2), trim_failed=0, trim_run_s=777.3..871.1(sigma 43.2), total_run_s=955.6..1048.6(sigma 43.8)
Not a sign-off. Schematic of csa, inject, bias, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__inv_1; runs in build/signoff/channel.sim.full_trim/spec
```

## tt_sample_1

```
sample: untrimmed 50% point 1971.8 e- at code 8, LSB 159.0 e-, the static search predicts code 8
controller: code 7, underrange 0, done at 522.66 us, the trim run took 782 s
trim: code 8 fired on 44 of 64, code 4 fired on 0 of 64, code 6 fired on 13 of 64, code 7 fired on 31 of 64
trim: out sat 555.78 mV before the first injection and 557.97 mV before the 64th, 73.7 e- higher
sample: trimmed 50% point 2120.2 e- at code 7: pass, +120.2 e- from the target
trim_code = 7
predicted_code = 8
underrange = 0
train_fraction = 0.4844
train_shift_e = 73.7
thr_trim_e = 2120.25
lsb_e = 158.98
trim_failed = 0
trim_run_s = 781.6
total_run_s = 955.6
```

## tt_sample_2

```
sample: untrimmed 50% point 1680.1 e- at code 8, LSB 134.3 e-, the static search predicts code 6
controller: code 5, underrange 0, done at 522.66 us, the trim run took 871 s
trim: code 8 fired on 62 of 64, code 4 fired on 24 of 64, code 6 fired on 54 of 64, code 5 fired on 34 of 64
trim: out sat 556.49 mV before the first injection and 559.59 mV before the 64th, 102.1 e- higher
sample: trimmed 50% point 2077.5 e- at code 5: pass, +77.5 e- from the target
trim_code = 5
predicted_code = 6
underrange = 0
train_fraction = 0.5312
train_shift_e = 102.1
thr_trim_e = 2077.52
lsb_e = 134.33
trim_failed = 0
trim_run_s = 871.1
total_run_s = 1048.6
```

## tt_sample_3

```
sample: untrimmed 50% point 2360.6 e- at code 8, LSB 127.1 e-, the static search predicts code 11
controller: code 10, underrange 0, done at 522.66 us, the trim run took 777 s
trim: code 8 fired on 10 of 64, code 12 fired on 57 of 64, code 10 fired on 33 of 64, code 9 fired on 12 of 64
trim: out sat 547.10 mV before the first injection and 549.75 mV before the 64th, 94.1 e- higher
sample: trimmed 50% point 2104.7 e- at code 10: pass, +104.7 e- from the target
trim_code = 10
predicted_code = 11
underrange = 0
train_fraction = 0.5156
train_shift_e = 94.1
thr_trim_e = 2104.74
lsb_e = 127.12
trim_failed = 0
trim_run_s = 777.3
total_run_s = 955.8
```

## tt_sample_4

```
sample: untrimmed 50% point 1763.7 e- at code 8, LSB 177.6 e-, the static search predicts code 7
controller: code 6, underrange 0, done at 522.66 us, the trim run took 811 s
trim: code 8 fired on 57 of 64, code 4 fired on 5 of 64, code 6 fired on 28 of 64, code 7 fired on 53 of 64
trim: out sat 553.71 mV before the first injection and 556.56 mV before the 64th, 97.5 e- higher
sample: trimmed 50% point 2114.6 e- at code 6: pass, +114.6 e- from the target
trim_code = 6
predicted_code = 7
underrange = 0
train_fraction = 0.4375
train_shift_e = 97.5
thr_trim_e = 2114.62
lsb_e = 177.62
trim_failed = 0
trim_run_s = 810.7
total_run_s = 985.6
```
