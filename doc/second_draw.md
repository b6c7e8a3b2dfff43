# Dispersion on a second draw of samples

Written by `make second-draw` from the channel configuration, with the trim DAC and the discriminator extracted and the other blocks on their schematics, 30 samples a corner drawn with seed 2.

```
signoff sim signoff/channel.toml disp --corner tt --seed 2 -j 4
disp tt mismatch: baseline_mv=-5.817..5.498(sigma 2.8), disc_trip_mv=-12.951..10.525(sigma 5.06), thr_raw_e=1363.7..2663.8(sigma 357), thr_trim_e=1959.7..2144.2(sigma 41.6), lsb_e=106.96..190.41(sigma 25.7), lsb_static_e=85.05..147.15(sigma 18.7), trim_code=3..13(sigma 2.6), code_at_limit=0
row dispersion, met on the schematic: 41.62654 e- (at most 80) at tt, sigma of 30 samples
row dispersion_raw, measured on the schematic: 356.5179 e- (no limit) at tt, sigma of 30 samples
signoff sim signoff/channel.toml disp --corner slow_cold --seed 2 -j 4
disp slow_cold mismatch: baseline_mv=-5.746..5.135(sigma 2.72), disc_trip_mv=-10.771..11.93(sigma 4.9), thr_raw_e=1250.3..2782.7(sigma 425), thr_trim_e=1992.6..2174.4(sigma 48.4), lsb_e=127.29..239.65(sigma 34.8), lsb_static_e=99.62..180.09(sigma 24.3), trim_code=4..13(sigma 2.51), code_at_limit=0
row dispersion, met on the schematic: 48.38087 e- (at most 80) at slow_cold, sigma of 30 samples
row dispersion_raw, measured on the schematic: 424.717 e- (no limit) at slow_cold, sigma of 30 samples
signoff sim signoff/channel.toml disp --corner fast_hot --seed 2 -j 4
disp fast_hot mismatch: baseline_mv=-6.787..5.486(sigma 2.96), disc_trip_mv=-25.133..-1.107(sigma 5.41), thr_raw_e=1409.4..2639.3(sigma 337), thr_trim_e=2005..2159.4(sigma 40.9), lsb_e=92.18..167.47(sigma 23.1), lsb_static_e=84.06..141.86(sigma 17.7), trim_code=3..14(sigma 2.91), code_at_limit=0
row dispersion, met on the schematic: 40.94145 e- (at most 80) at fast_hot, sigma of 30 samples
row dispersion_raw, measured on the schematic: 336.9538 e- (no limit) at fast_hot, sigma of 30 samples
```
