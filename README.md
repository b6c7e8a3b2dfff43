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

The last two clean-clone runs of `.ci/run` (which calls `make test`), on commit 427c7d0 and on
0dc2291, which changes only the datasheet's plot reader, a unit test and documents, each with an
empty HOME in a clone outside this tree's parent folder, ran 240 and 241 unit tests, which passed,
and then `signoff run` on the three configurations, with the same values in every row. Each channel
check ended `SIGNOFF OPEN channel (not signed off)`: the spec check passed 34 of its 40 items (in
3794 and 3026 s), and the six that failed are the wake-up rows of the pending list (`wakeup_settle`
and five `wake_spread` rows), and the faults check passed 3 of 3 (in 1080 and 735 s). The trim DAC
and the discriminator ended `SIGNOFF PASS trimdac` and `SIGNOFF PASS disc`. Only SIGNOFF PASS is
signed off, so the channel is not; `.ci/run` exited 0 because every failed item is a row of
`signoff/pending`, which it printed. The runs took 83 and 64 minutes on 8 cores. Since those clones
had no `../shared`, they compared no lock. Every channel bench simulates the trim DAC and the
discriminator from their extracted layouts (Magic, capacitance only) and the CSA, inject and bias
blocks from their schematics, and signoff prints "on the schematic" for such a run because not all
blocks are drawn. Corners are tt (1.8 V, 25 C), slow_cold (ss, 1.7 V, -10 C, passives high) and
fast_hot (ff, 1.9 V, 70 C, passives low). Every figure below is from those runs.

| Row | Limit | Figure (tt, slow_cold, fast_hot) | View | Run |
|---|---|---|---|---|
| Function at every corner | 0 wrong decisions | 0, 0, 0 | extracted | `chain` |
| Threshold dispersion after trim | at most 80 e- | 52.1, 51.3, 45.2 e- | extracted | `disp`, 30 samples a corner |
| Threshold dispersion before trim (printed) | none | 326, 379, 311 e- | extracted | `disp` |
| Time walk, threshold + 600 e- to 20 ke- | at most 50 ns | 42.29, 41.38, 48.75 ns | extracted | `timewalk` |
| Wake-up to the first 3000 e- hit, from the power-down operating point, worse of 10 and 0 nA | at most 20 us | 11.57, 13.57, 10.57 us | extracted | `wakeup` |
| Idle supply current, code 15, pins included | at most 10 uA | 7.93 uA (tt only) | extracted | `idle` |
| Power-down current | at most 100 nA | 0.37, 0.25, 12.81 nA | extracted | `pd` |
| CSA phase margin, 100 to 400 fF | at least 55 deg | 70.5, 74.9, 60.8 deg at 400 fF | extracted | `csa_loop` |
| Booster loop phase margin | at least 45 deg | 72.2, 82.8, 68.8 deg | extracted | `booster_loop` |
| Leakage loop phase margin | at least 45 deg | 53.7 deg worst (fast_hot) | extracted | `leak_loop` |
| ENC, 200 fF, 10 nA | at most 300 e- | 195.6, 188.9, 207.2 e- | extracted | `enc` (.noise estimate) |
| ENC at typical (stretch) | at most 200 e- | 195.6 e- | extracted | `enc` |
| Model delay against charge, largest error | at most 3 ns | 0.71 ns (tt) | model against extracted | `model` |
| Shipped model at vth 0.625 V and at the trim procedure's vth, from threshold + 600 e- (own rows) | at most 3 ns | 0.90 and 0.46 ns (tt) | model against extracted | `model` |
| Average discriminator current at 10 kHz (stretch) | at most 1 uA | 1.75 uA, missed (tt) | model | `model` |
| Wake-up false or long hits (own row) | 0 | 0, 0, 0 | extracted | `wakeup` |
| Early pulses after blank, 1500 e- must not fire, 2500 e- must, train channels (own row) | 0 errors | 0, 0, 0 | extracted | `wakeup` |
| Train pulses missed after the first hit (own row) | 0 | 0, 0, 0 | extracted | `wakeup` |
| Threshold settled within one LSB after enable, under a 1 MHz train of 3000 e- (own row) | at most 20 us | 40.45, 40.45, 40.45 us, missed (pending) | extracted | `wakeup` |
| Early pulses after blank on the channels without the train (own row) | 0 errors | 0, 0, 0 | extracted | `wakeup` |
| Threshold settled within one LSB after enable, without the train (own row) | at most 20 us | 18.45, 18.45, 18.45 us | extracted | `wakeup` |
| First enable after power-up: first 3000 e- hit, worse of 10 and 0 nA (own row) | at most 20 us | 11.57, 13.57, 10.57 us | extracted | `powerup` |
| First enable after power-up: misses, false hits, early errors (own rows) | 0 | 0, 0, 0 each | extracted | `powerup` |
| First enable after power-up on 5 mismatch samples a corner: first hit (own row) | at most 20 us | 10.59 to 14.57 us, no miss or false hit | extracted | `powerup` |
| CSA load gate against its diode as wake ends, after power-up (own rows) | at most 10 mV | 0.12 mV worst, 0.29 mV on samples | extracted | `powerup` |
| Quiet wake-up on 10 mismatch samples a corner: first hit (own row) | at most 20 us | 19.55 to 19.57 us on 29 samples; slow_cold sample 9's 0 nA channel answered no pulse, so the row gives no value, missed (pending) | extracted | `wake_spread` |
| Quiet wake-up on samples: false hits, early errors, settling, preset (own rows) | 0, 0, 20 us, 0 mV | up to 4 false hits a sample (3 samples), an early error on 4 samples, 20.45 us on 7 samples, +8.6 mV on 1, missed (pending) | extracted | `wake_spread` |
| Controller against the model, wrong codes | 0 pixels | 0 of 35 | model | `ctrl_bench` |
| Controller outputs unknown after reset | 0 bits | 0 | RTL in Icarus | `ctrl_reset` |
| Controller setup and hold slack, slow and fast, 5% derate | at least 0 ns | 77.09 and 0.161 ns | routed | `ctrl_flow` |
| Controller route violations | 0 | 0 | routed | `ctrl_flow` |
| Trim DAC settling after a one-LSB code change | at most 1 us | 0.53, 0.64, 0.43 us | extracted | `signoff run signoff/trimdac.toml` |
| Discriminator delay, large pulse | at most 20 ns | 13.3, 13.8, 12.7 ns | extracted | `signoff run signoff/disc.toml` |

In `disp` of those runs no trimmed sample ended at code 0 or 15 (codes 3 to 13 over the 90 samples),
and the trimmed 50% points lie between 1883 and 2083 e-. The mismatch samples are partly other dies
than in earlier runs, because XMpg, added to the CSA, moved the draws of every device after it. The
planted faults are a bias reference switch left closed (the power-down row reads 100.9 to 113.7 nA),
the controller's half-count decision taken on one bit of the count (`ctrl_bench` gives 27 wrong
pixels), one unit of the bias block's ib2 branch left out (model_delay reads 3.58 ns), and a missing
via on the trim DAC's gate line (caught by LVS in `signoff/trimdac.toml`); the faults check passed 3
of 3 in the channel and 1 of 1 in the trim DAC. The average discriminator current is a stretch row
and misses because the 22 static tail units that the time walk needs draw 1.54 uA. The train
channels of `wakeup` sit 11.4, 12.4 and 10.5 mV below the channels without the train at the end of
the run (train_shift_mv), the baseline that a 1 MHz train of 3000 e- costs.

The CPU time of each bench in the run on 427c7d0, from the times of its run folders (one thread a
run), was 238 minutes for `disp` (90 runs, up to 4.1 minutes each), 75 for `powerup` (18 runs, up to
5.0 minutes), 70 for `wake_spread` (30 runs, up to 2.9 minutes), 54 for `wakeup` (three runs, the
longest 19.1 minutes), 22 for `chain`, 16 for `model`, 7 for `timewalk`, 5 for `enc`, 3 for
`leak_loop`, 2 for `ctrl_bench` and under 1 for every other simulated bench, about 490 minutes in
all, and 21 more for the runs of the planted faults (18 of them the model bench under the ib2
fault); `ctrl_flow` and `ctrl_reset` run no deck and were not timed this way. That is well over the
25 minutes aimed at for the whole run, mostly because every `disp` sample tunes the nominal die in
its own run folder.

The controller bench trims 24 pixels drawn from the spread before trim (390 e- rms), five pixels
placed on and beyond the ends of the trim range, and six pixels with an ideal comparator that
check the bit order, with 210 e- rms of seeded charge noise on every injection. Both figures are
the worst over the three corners of the clean-clone CI run on commit 8662d77 (386 e- at
slow_cold over the 29 samples that gave a value, and 207.2 e- at fast_hot), rounded up.

Records made outside CI, each with the command that wrote it:

| Record | Command | Result |
|---|---|---|
| [doc/second_draw.md](doc/second_draw.md) | `make second-draw` | dispersion on seed 2: 41.6, 48.4 and 40.9 e-, run before the main pair was narrowed and the search took the nearer code, and not rerun since |
| [doc/crossings.md](doc/crossings.md) | `make crossings` | run on f49cd09 at six crossings, with sf and fs at 1.8 V, 25 C added and the corners run side by side: `chain` makes no error at five of them and one at fs (its 0 nA channel fires on the 1500 e- pulse after the second wake-up); the time walk is 36.7 to 49.9 ns at five and 58.7 ns at fs, against 50; every other locked row is met at all six apart from the stretch row for ENC, which the specification states at typical only (208.1, 226.5 and 210.8 e- at the two ff crossings and fs); `wakeup` ran out of its 30 minutes at all six, so no wake-up row was measured there in this run |
| [doc/disp_speed.md](doc/disp_speed.md) | `signoff sim signoff/channel.toml disp --corner tt -j 3`, on this bench and on 27013a9 | the same trim code on 28 of 30 samples at tt and thr_trim_e within 6 e- on those, the other two at near-ties; thr_trim_e sigma 44.1 e- against 43.0 e-; 3.4 times fewer Newton iterations and 2.5 times less CPU time a sample; after the static runs were shortened, the same trim code on all 30 samples and 5.1% fewer Newton iterations; since 3e10f9b every sample tunes the nominal die in its own run folder again, in two decks, which costs about 3.5 CPU-minutes a sample (308 CPU-minutes for the 90 samples of the clean-clone run on cd7c327), and three samples of that run fell outside the code-8 bracket; a bisection that misses its bracket now takes the one beside it, and in the clean-clone run on 427c7d0 every sample gave its 50% point |
| [doc/full_trim.md](doc/full_trim.md) | `make full-trim TRIM_SAMPLES=6 TRIM_JOBS=6` | on f49cd09, with the servo's gates held during each injection, the six tt samples trim to a mean of +0.006 LSB from 2000 e- and all lie within one LSB (-0.760 to +0.754 LSB), with train shifts of -23.3 to +46.6 e-; the fast_hot rerun had not finished its trims when this was written and slow_cold was not rerun; on 25e4ae8, without the hold, six samples a corner gave -0.039, -0.145 and +0.274 LSB, and fast_hot sample 5 ended 1.159 LSB high |
| [doc/datasheet.md](doc/datasheet.md) | `make datasheet` | the datasheet's curves, from the CI run above, an ENC sweep and an S-curve on the model |

Still open, in `signoff/pending`, which `make test` prints: on the 30 `wake_spread` samples, one die
(sample 9) whose 0 nA channel ends fast mode 49 to 65 mV high at every corner, makes false hits at
tt and fast_hot, and at slow_cold answers no 3000 e- pulse within 21.5 us of en, so that die misses
the 20 us wake-up; a slow_cold sample whose 10 nA channel fires on the 1500 e- pulse; a preset on
the weak side at slow_cold; and settling that reads 20.45 us on 7 samples; the settling of
`wakeup`'s train channels, which read 40.45 us because the deck's own 1 MHz train holds the baseline
about 11.4 mV (3.5 LSB) below the enabled level; the full trim, whose fast_hot rerun did not finish
and which at slow_cold can end on the wrong code, because the injection train moves the threshold by
about one LSB there; at the crossings, the time walk and one false hit at fs, 1.8 V, 25 C, the
wake-up rows that ran out of time at all six, and the nominal die at code 15 within its noise of the
trip at ff, 1.9 V, 70 C with passives high.

## Getting started

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs the benches over corners and mismatch and judges every row. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list. |
| ngspice | every simulation |
| openvaf | compiles the Verilog-A channel model into `build/model/channel.osdi` (`make model`) |
| python3 | measurement code, tests and plots (it installs pytest and matplotlib from PyPI) |
| magic | draws the trim DAC and the discriminator from `layout/trimdac.tcl` and `layout/disc.tcl` (`make layout`) |
| klayout | the layout picture (`make layout-plot`); signoff also runs the PDK's KLayout DRC deck |
| iverilog, vvp | the controller's reset test |
| verilator, g++ | the controller's d_cosim library, built by ngspice's `vlnggen` script in each run folder |
| OpenROAD-flow-scripts | the trim controller's flow, from `$FLOW_HOME` with its yosys and openroad (`make flow`) |

The SKY130 PDK must be under `$PDK_ROOT` (sky130A). Two commands do all the set-up:

```
make          # the whole channel at typical: prints its hits and writes build/chain_tt.png
make test     # what CI runs: the unit tests, then signoff run on every configuration
```

Both build `build/layout/trimdac.gds` and `build/layout/disc.gds` first with `make layout`,
because the sign-off configurations read the layouts from there. Three longer runs stay outside CI:

```
make crossings     # the short benches at the crossings of the ranges, into doc/crossings.md
make second-draw   # dispersion on a second draw of mismatch samples, into doc/second_draw.md
make full-trim     # mismatch samples trimmed by the controller on transistors, into doc/full_trim.md
```

`make full-trim` trims four samples at each of tt, slow_cold and fast_hot, and a sample took
27 to 37 minutes on one core (`TRIM_SAMPLES`, `TRIM_CORNERS` and `TRIM_JOBS` change the sample
count, the corners and the cores). `make full-trim-record` writes the record again from the run folders of the last trim.

`make flow` runs the trim controller's flow alone, as the `ctrl_flow` bench does, into build/flow.

To run one bench at one corner while you design, use
`signoff sim signoff/channel.toml BENCH --corner tt`. Its run folder is
`build/signoff/channel.sim.BENCH/spec/BENCH/CORNER/`, with the deck, its log and any waveform file.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| `chain` | sets vth as `timewalk` does, then two channels, at 10 nA and at 0 nA leakage, through two power-downs, four detector charges, one injection, and a 1500 e- and a 2500 e- pulse just after the second wake-up's blank; the post-processor counts missed, false and stuck hits | errors |
| `enc` | `.noise` of v(out, vthr) from 1 kHz to 1 GHz over the charge gain, with and without the leakage's shot-noise element | enc_e, enc_quiet_e, gain_uv |
| `disp` | per mismatch sample: vcal and vth tuned on the nominal die, charge gains read under a lifted threshold, vthr at every code with a settling check, the discriminator trip from a slow ramp, a bisection of the injected charge at code 8, the controller's search on the mapped steps, and a bisection at the code it picks; each bisection runs inside a bracket from what the run already knows, a sample's bisection that misses its bracket runs once more in the bracket of the same width beside it, and a second miss fails the sample; the sample's static run starts from the nominal die's operating point and ends its ramp 45 mV past the nominal trip | thr_raw_e, thr_trim_e, lsb_e, trim_code, code_at_limit |
| `timewalk` | sets vth so that code 8 fires at 2000 e-, bisects the threshold charge, then delay at threshold + 600 e- minus delay at 20 ke- | walk_ns |
| `model` | with vth, vbl and vcal through 1 kohm on both sides: sets vth as `timewalk` does and measures the delay against charge, fits the model to a static channel run and a discriminator run, then runs the model at the same vth and at a 10 kHz hit rate; then sets vth as the trim procedure does (vcal from the charge of one injection into a held input, vth so that code 8 fires on half of the injections), and at that vth and at the datasheet's 0.625 V compares the fitted card and the shipped defaults with the transistors from their threshold + 600 e- to 20 ke- | delay_err_ns, delay_err_sheet_ns, delay_err_trim_ns, fit_delay_err_sheet_ns, fit_delay_err_trim_ns, idisc_avg_ua |
| `wakeup` | sets vth as `timewalk` does, then four channels from the power-down operating point, enabled at 2 us: two at 10 nA and at 0 nA with 3000 e- every 1 us from enable, and two quiet ones at 10 nA and 0 nA; all four get a 1500 e- and a 2500 e- pulse 16 and 17 us after enable; only a hit within 200 ns of a pulse counts; the train's misses after the first hit are counted, and the settled threshold is read from the enabled operating point that the vth search solves | wake_us, false_hits, train_misses, early_errors, early_errors_quiet, settle_us, settle_quiet_us, train_shift_mv, end_drift_mv |
| `powerup` | two channels at 10 nA and 0 nA, each with its own vth bisected so that code 8 fires at 2000 e- from its enabled operating point, then the supply, vbl, vth and iref brought up from 0 V in 1 us with no initial condition, en raised 2 us later, 3000 e- every 1 us from enable and a 1500 e- and a 2500 e- pulse 16 and 17 us after enable; it prints the CSA load gate against its diode as wake ends | wake_us, misses, false_hits, early_errors, load_gate_mv |
| `wake_spread` | per mismatch sample: two quiet channels at 10 and 0 nA, each with its own vth bisected so that code 8 fires at 2000 e- from its enabled operating point, woken from the power-down operating point, with a 1500 e- and a 2500 e- pulse 15.5 and 16.5 us after enable and 3000 e- at 19.5 and 21.5 us; it prints the servo filter preset and the sink gate's step across the end of fast mode against each channel's own enabled level | false_hits, early_errors, wake_us, misses, settle_us, presetz_mv |
| `rate` | one channel at 10 nA and code 8 under a train of 3000 e- at a set period (`--at period=`), from the enabled operating point; the baseline before the last pulse against before the train; no row reads it | shift_mv, threshold_shift_mv, mean_shift_mv, errors |
| `deadtime` | a 3000 e- pulse at a set delay (`--at delay=`) after a 20 ke- pulse; whether it gets its own hit; no row reads it | tot_20k_us, answered, false_hits |
| `idle`, `pd` | settled supply current at code 15, and in power-down with the current entering through iref, vth, vbl and vcal | idd_ua, idisc_ua, ipd_na |
| `csa_loop`, `booster_loop`, `leak_loop` | loop gain by double injection at the loop's own node, phase margin by `jorum_spark.loop` | pm_deg, ugf_hz |
| `ctrl_reset` | the controller in Icarus from an unknown state: reset with every input unknown, release with start low and with start high, a whole trim with hit toggling | unknown_outputs, reset_value_errors, false_starts |
| `ctrl_bench` | the controller through d_cosim against the channel model, over 35 pixels in one transient, then a bisection of each pixel's 50% point at its code | failures, lsb_e |
| `full_trim` | one transistor sample trimmed by the controller through d_cosim, then bisected at its code; run by `make full-trim`, no row reads it | trim_code, thr_trim_e, lsb_e, train_fraction, trim_failed |
| `ctrl_flow` | the trim controller through the stock OpenROAD flow and the flow's KLayout DRC, then timed on the routed layout at the slow and fast Liberty corners | setup_slack_ns, hold_slack_ns, route_violations |
| `train_tb` | two channels at code 8 under the controller's train of 64 injections of 2000 e- every 2 us, one with vth lifted so it never fires; the CSA output before the first and the 64th injection, and how long the servo's gates stay held after the 64th; no row reads it | shift_mv, shift_e, quiet_shift_mv, quiet_shift_e, gain_uv, hold_after_us |
| `csa_tb`, `disc_tb`, `trimdac_tb`, `bias_tb`, `inject_tb` | block benches used while designing; no row reads them | |

Digital inputs reach the channel through sky130_fd_sc_hd buffers on a supply of their own, hit is
loaded by one sky130_fd_sc_hd inverter, and the periphery's iref is a pmos mirror output on its
own supply.

## Repository

| Path | Contents |
|---|---|
| `cells/` | csa, disc, trimdac, inject, bias, and the `channel` wiring |
| `benches/` | ngspice decks and their shared fixtures and levels, the controller's d_cosim wrapper and its Icarus testbenches |
| `rtl/` | the trim controller in SystemVerilog |
| `flow/` | the controller's flow configuration, its constraints and the timing script read after routing |
| `jorum_spark/` | measurement code run by the benches (hit scoring, phase margin, the trim search, the model fit, the controller benches, the plot) |
| `model/` | the Verilog-A channel model |
| `tests/` | unit tests of that code; `tests/faults/` holds the planted faults |
| `layout/` | the Magic scripts that draw the trim DAC and the discriminator, and the KLayout script for their pictures |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | blocks and ports, the two layouts, the design review table, the failure notes, and the records of the crossings and of the second draw |
