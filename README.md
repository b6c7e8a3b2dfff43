# jorum-spark

jorum-spark is a hard pixel front-end channel for a wearable radiation dosimeter, in SKY130 at
1.8 V. Each channel turns the charge from a 200 fF silicon pixel into a digital hit against a
2000 e- threshold. A charge-sensitive amplifier (CSA) with a regulated-cascode input integrates
the charge and returns through a constant current, while a separate servo supplies the detector
leakage. A dynamically biased discriminator compares the CSA output with a local threshold: the
arm current of its first input pair is mirrored by a factor K into the tail of its main pair, so
the main stage draws current only as the signal crosses the threshold, and the channel idles at
a few microamps. A 4-bit current DAC trims the threshold of each channel, an injection capacitor
puts a known test charge on the input, and a bias block mirrors one reference current into every
branch, cuts them all in power-down, and times the wake-up after enable.

```
            vcal  inj                  vth (global)      b[3:0]
              |    |                        |               |
           +--v----v--+                +----v-----+    +----v----+
           |  inject  |                | R_t      |<---| trimdac |
           +----+-----+                +----+-----+idac+----+----+
                | Cinj                 vthr |               |
  detector      v                           v               |
  (200 fF,  in +-----+  out (vbl + Q/Cf) +------+           |
  0-10 nA) --->| csa |------------------>| disc |------------------------> hit
               +--+--+                   +--+---+           |
                  | vbl, wake, fast        | blank          |
           +------+------------------------+----------------+-----+
           |  bias: iref in, one gated mirror branch per block,   |<-- iref, en
           |  gates parked in power-down, wake timing after en    |
           +------------------------------------------------------+
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a file. The ports, bias
currents and wake-up timing are in [doc/blocks.md](doc/blocks.md).

## Results

The channel figures below come from `make test` on a clean clone of this tree, which ran
`signoff run signoff/channel.toml` and ended in SIGNOFF OPEN. The trim DAC is simulated from its extracted layout in every channel
bench. The discriminator is drawn but the channel still simulates its schematic, because the
drawn one misses its own delay row (see below). Corners are tt (1.8 V, 25 C), slow_cold (ss,
1.7 V, -10 C, passives high) and fast_hot (ff, 1.9 V, 70 C, passives low).

| Row | Limit | Figure | Worst corner | View | Run |
|---|---|---|---|---|---|
| Function at every corner | 0 wrong decisions | 0 | all three | schematic, extracted DAC | `chain` |
| Threshold dispersion after trim | at most 80 e- | 66.1 at tt, 67.9 at slow_cold, 309 at fast_hot, missed | fast_hot | schematic, extracted DAC | `disp`, 30 samples a corner |
| Threshold dispersion before trim (printed) | none | 172 to 340 e- over the corners | | schematic, extracted DAC | `disp` |
| Time walk, threshold + 600 e- to 20 ke- | at most 50 ns | 29.9 ns at tt, other corners not rerun since the main tail was doubled | tt | schematic disc; the drawn disc gives 44.4, 43.4 and 50.8 ns | `timewalk` |
| Wake-up to the first 3000 e- hit | at most 20 us | 8.54, 9.55 and 10.58 us | fast_hot | schematic | `wakeup` |
| Idle supply current, code 15, pins included | at most 10 uA | 7.91 uA | tt | schematic | `idle` |
| Power-down current | at most 100 nA | 10.9 nA | fast_hot | schematic | `pd` |
| CSA phase margin, 100 to 400 fF | at least 55 deg | 68.8 deg | fast_hot, 400 fF | schematic | `csa_loop` |
| Trim DAC settling after a code change | at most 1 us | 0.53, 0.64 and 0.44 us | slow_cold | extracted | `signoff run signoff/trimdac.toml` |
| Discriminator delay, large pulse | at most 20 ns | 25.8, 27.0 and 24.6 ns, missed | slow_cold | extracted | `signoff run signoff/disc.toml` |

The servo, loop and noise figures of the CSA after its offset was cut (csa_tb baseline sigma 1.9,
1.8 and 2.0 mV; leak_loop 53.9 deg worst) are from the block runs recorded in `doc/failures.md`. ENC in the CI
run is 191.9, 184.5 and 193.2 e- (tt, slow_cold, fast_hot), which also meets the 200 e- stretch
row at tt. The dispersion at fast_hot is missed: there the trimmed 50%
points sit well above the target, so the nominal die's tune fails at that corner, and the cause
is not found yet. The model, the trim controller and the datasheet are not built yet. Every open
item stands in `signoff/pending`, which `make test` prints. The crossings (`make crossings`) and
the second draw of samples (`make second-draw`) were not run.

## Getting started

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs the benches over corners and mismatch and judges every row. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice | every simulation |
| python3 | measurement code, tests and plots (it installs pytest and matplotlib from PyPI) |
| magic | draws the trim DAC from `layout/trimdac.tcl` (`make layout`) |
| klayout | the layout picture (`make layout-plot`); signoff also runs the PDK's KLayout DRC deck |

The SKY130 PDK must be under `$PDK_ROOT` (sky130A). Two commands do all the set-up:

```
make          # the whole channel at typical: prints its hits and writes build/chain_tt.png
make test     # what CI runs: the unit tests, then signoff run on every configuration
```

Both build `build/layout/trimdac.gds` first with `make layout`, because the sign-off
configurations read the layout from there.

To run one bench at one corner while you design, use
`signoff sim signoff/channel.toml BENCH --corner tt`. Its run folder is
`build/signoff/channel.sim.BENCH/spec/BENCH/CORNER/`, with the deck, its log and any waveform file.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| `chain` | two channels, at 10 nA and at 0 nA leakage, through power-down, wake-up, four detector charges and one injection; the post-processor counts missed, false and stuck hits | errors |
| `enc` | `.noise` of v(out, vthr) from 1 kHz to 1 GHz over the charge gain, with and without the leakage's shot-noise element | enc_e, enc_quiet_e, gain_uv |
| `disp` | per mismatch sample: vth tuned on the nominal die, charge gains from a transient, vthr at every code, the discriminator trip from a slow ramp, and the controller's search replayed | thr_raw_e, thr_trim_e, lsb_e, trim_code, code_at_limit |
| `timewalk` | bisects the threshold charge, then delay at threshold + 600 e- minus delay at 20 ke- | walk_ns |
| `wakeup` | 60 us of power-down with 10 nA, then 3000 e- every 1 us from enable; only a hit within 200 ns of a pulse counts | wake_us, false_hits, vin_at_en_mv |
| `idle`, `pd` | settled supply current at code 15, and in power-down with the current entering through iref, vth, vbl and vcal | idd_ua, idisc_ua, ipd_na |
| `csa_loop`, `booster_loop`, `leak_loop` | loop gain by double injection at the loop's own node, phase margin by `jorum_spark.loop` | pm_deg, ugf_hz |
| `csa_tb`, `disc_tb`, `trimdac_tb`, `bias_tb`, `inject_tb` | block benches used while designing; no row reads them | |

Digital inputs reach the channel through sky130_fd_sc_hd buffers on a supply of their own, hit is
loaded by one sky130_fd_sc_hd inverter, and the periphery's iref is a pmos mirror output on its
own supply.

## Repository

| Path | Contents |
|---|---|
| `cells/` | csa, disc, trimdac, inject, bias, and the `channel` wiring |
| `benches/` | ngspice decks and their shared fixtures and levels |
| `jorum_spark/` | measurement code run by the benches (hit scoring, phase margin, the trim search, the plot) |
| `tests/` | unit tests of that code; `tests/faults/` holds the planted faults |
| `layout/` | the Magic script that draws the trim DAC, and the KLayout script for its picture |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | blocks and ports, the trim DAC layout, the design review table and the failure notes |
