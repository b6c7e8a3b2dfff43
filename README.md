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

The channel figures below come from `make test` on a clean clone of this tree (commit 381da12),
which ran `signoff run signoff/channel.toml` and ended in SIGNOFF OPEN. Every channel bench
simulates the trim DAC and the discriminator from their extracted layouts (Magic, capacitance
only) and the CSA, inject and bias blocks from their schematics. signoff prints "on the
schematic" for every such run, because not all blocks are drawn. Corners are tt (1.8 V, 25 C),
slow_cold (ss, 1.7 V, -10 C, passives high) and fast_hot (ff, 1.9 V, 70 C, passives low).

| Row | Limit | Figure (tt, slow_cold, fast_hot) | Worst corner | Run |
|---|---|---|---|---|
| Function at every corner | 0 wrong decisions | 0, 0, 0 | all three | `chain` |
| Threshold dispersion after trim | at most 80 e- | 42.5, 47.7, 45.8 e- | slow_cold | `disp`, 30 samples a corner |
| Threshold dispersion before trim (printed) | none | 254, 298, 244 e- | | `disp` |
| Time walk, threshold + 600 e- to 20 ke- | at most 50 ns | 44.5, 43.4, 52.1 ns, missed at fast_hot | fast_hot | `timewalk` |
| Wake-up to the first 3000 e- hit | at most 20 us | 8.55, 9.56, 11.6 us | fast_hot | `wakeup` |
| Idle supply current, code 15, pins included | at most 10 uA | 7.91 uA (tt only) | tt | `idle` |
| Power-down current | at most 100 nA | 0.31, 0.21, 10.9 nA | fast_hot | `pd` |
| CSA phase margin, 100 to 400 fF | at least 55 deg | 70.3, 75.4, 58.6 deg at 400 fF | fast_hot, 400 fF | `csa_loop` |
| Booster loop phase margin | at least 45 deg | 72.4, 83.0, 68.9 deg | fast_hot | `booster_loop` |
| Leakage loop phase margin | at least 45 deg | 55.1, 57.2, 53.9 deg worst | fast_hot | `leak_loop` |
| ENC, 200 fF, 10 nA | at most 300 e- | 186.3, 181.9, 200.8 e- | fast_hot | `enc` |
| Trim DAC settling after a code change | at most 1 us | 0.53, 0.64, 0.44 us | slow_cold | `signoff run signoff/trimdac.toml` (extracted) |
| Discriminator delay, large pulse | at most 20 ns | 13.4, 13.8, 12.7 ns | slow_cold | `signoff run signoff/disc.toml` (extracted) |

Both drawn blocks pass DRC, LVS and extraction in their own configurations and end in SIGNOFF
PASS in the same CI run. The planted layout fault (a missing via on the trim DAC's gate line) is
caught by LVS. No trimmed sample ended at code 0 or 15, and the trimmed 50% points lie between
1978 and 2212 e-.

Two records are made outside CI on the same design. A second draw of mismatch samples (seed 2,
`make second-draw`, doc/second_draw.md) trims to 41.6, 48.4 and 40.9 e-. The crossings of the
ranges (`make crossings`, doc/crossings.md) meet every row at ss, 1.9 V, -10 C and at ss with
passives low. At ff and 70 C the time walk is 53.3 and 51.3 ns, `chain` fires once on 1000 e- at
1.7 V with passives low under its fixed vth, and `idle` fires at code 15 at 1.9 V with passives
high.

The trim controller (`rtl/trim_ctrl.sv`) is taken through the stock OpenROAD flow by the
`ctrl_flow` bench, which `make flow` also runs. In `signoff sim signoff/channel.toml ctrl_flow
--corner tt` the routed block had a worst setup slack of 77.37 ns, a worst hold slack of 0.158 ns
and no route violation, over the slow and fast Liberty corners with a 5% derate. That bench has not
yet run in a clean-clone CI run. Its settings and cell count are given in Blocks and ports,
section Trim controller flow.

The channel model (`model/channel.va`, described in [doc/blocks.md](doc/blocks.md)) is fitted to
block runs at tt by the `model` bench and compared with the transistors there
(`signoff sim signoff/channel.toml model --corner tt`, not yet in a clean-clone CI run):

| Row | Limit | Figure (tt) | Run |
|---|---|---|---|
| Model delay against charge, largest error versus transistors | at most 3 ns | 0.70 ns, at 2600 e- | `model` |
| Average discriminator current at 10 kHz (stretch, model) | at most 1 uA | 1.746 uA, missed | `model` |

Its planted circuit fault (one unit of the bias block's ib2 branch left out) raises the delay
error to 3.88 ns, and the model_delay row catches it.

## Trim controller

The controller (`rtl/trim_ctrl.sv`, described in [doc/blocks.md](doc/blocks.md)) has a reset test
in Icarus and a self-checking bench in ngspice, where each controller is a Verilator library
loaded by d_cosim and trims one Verilog-A channel model. The figures below come from single runs
on this tree, not from a clean-clone CI run.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Controller outputs unknown after reset | 0 bits | 0 bits (Icarus, 9164 checks) | `signoff sim signoff/channel.toml ctrl_reset --corner tt` |
| Controller against the model | 0 pixels | 0 of 35 pixels fail (model) | `signoff sim signoff/channel.toml ctrl_bench --corner tt` |

The model bench calibrates vcal and vth on the nominal pixel, then trims 24 pixels whose offsets
are drawn from the spread before trim (254 e- rms), five pixels placed by bisection on the two
ends of the trim range and beyond them, and six pixels with an ideal comparator that fires from a
fixed code up, which check the bit order. Every injection carries seeded charge noise of the
simulated ENC (186 e- rms). A pixel passes when its noiseless 50% point at the code that the
controller reports lies within one LSB of 2000 e-. A pixel beyond code 15 passes only at code 15,
and one beyond code 0 only at code 0 with underrange. The 24 drawn pixels ended 88 e- below to
120 e- above the target, against an LSB of 154 e- on the model. The planted fault
(`tests/faults/ctrl_half_at_64.patch`, the half-count decision on bit 6 of the count alone) made
27 of the 35 pixels fail in a patched copy of the tree (same command). The bench takes about
2 minutes on one core.

The bench needs the compiled model in `build/model/channel.osdi` (`make model`). The trim
transient runs with a 20 ns step limit and the bisections with 1 ns. On the nominal pixel the
50% points at codes 0, 8 and 15 moved by 4 to 6 e- with the 20 ns limit and by under 0.5 e- with
1 ns, against a 0.2 ns limit (one-off bisections of the bench's own decks).

`make full-trim` trims four transistor mismatch samples at tt with the controller through
d_cosim, each in one 655 us transient that takes 13 to 15 minutes on one core, and bisects the
50% point at the code reported (doc/full_trim.md). All four samples passed, ending 78 to 120 e-
above 2000 e- against LSBs of 127 to 178 e-. The controller's own injection train lifts the CSA
baseline by 74 to 102 e- during the trim, so it trims against a lower threshold than a single hit
meets. This is open in the failure notes. On the tree before the discriminator's narrower main
pair was merged, one of the four samples ended 1.3 LSB high and failed.

Still open: the false hit of `chain` at ff, 1.7 V and 70 C with passives low, and the
datasheet. Every open item stands in `signoff/pending`, which `make test` prints.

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
make full-trim     # four mismatch samples trimmed by the controller on transistors, into doc/full_trim.md
```

`make full-trim` takes about 40 minutes on two cores (`TRIM_SAMPLES` and `TRIM_JOBS` change the
sample count and the cores).

`make flow` runs the trim controller's flow alone, as the `ctrl_flow` bench does, into build/flow.

To run one bench at one corner while you design, use
`signoff sim signoff/channel.toml BENCH --corner tt`. Its run folder is
`build/signoff/channel.sim.BENCH/spec/BENCH/CORNER/`, with the deck, its log and any waveform file.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| `chain` | two channels, at 10 nA and at 0 nA leakage, through power-down, wake-up, four detector charges and one injection; the post-processor counts missed, false and stuck hits | errors |
| `enc` | `.noise` of v(out, vthr) from 1 kHz to 1 GHz over the charge gain, with and without the leakage's shot-noise element | enc_e, enc_quiet_e, gain_uv |
| `disp` | per mismatch sample: vcal and vth tuned on the nominal die, charge gains read under a lifted threshold, vthr at every code, the discriminator trip from a slow ramp, a bisection of the injected charge at code 8, the controller's search on the mapped steps, and a bisection at the code it picks | thr_raw_e, thr_trim_e, lsb_e, trim_code, code_at_limit |
| `timewalk` | sets vth so that code 8 fires at 2000 e-, bisects the threshold charge, then delay at threshold + 600 e- minus delay at 20 ke- | walk_ns |
| `model` | sets vth as `timewalk` does and measures the delay against charge, fits the model to a static channel run and a discriminator run, then runs the model at the same vth and at a 10 kHz hit rate | delay_err_ns, idisc_avg_ua |
| `wakeup` | 60 us of power-down with 10 nA, then 3000 e- every 1 us from enable; only a hit within 200 ns of a pulse counts | wake_us, false_hits, vin_at_en_mv |
| `idle`, `pd` | settled supply current at code 15, and in power-down with the current entering through iref, vth, vbl and vcal | idd_ua, idisc_ua, ipd_na |
| `csa_loop`, `booster_loop`, `leak_loop` | loop gain by double injection at the loop's own node, phase margin by `jorum_spark.loop` | pm_deg, ugf_hz |
| `ctrl_reset` | the controller in Icarus from an unknown state: reset with every input unknown, release with start low and with start high, a whole trim with hit toggling | unknown_outputs, reset_value_errors, false_starts |
| `ctrl_bench` | the controller through d_cosim against the channel model, over 35 pixels in one transient, then a bisection of each pixel's 50% point at its code | failures, lsb_e |
| `full_trim` | one transistor sample trimmed by the controller through d_cosim, then bisected at its code; run by `make full-trim`, no row reads it | trim_code, thr_trim_e, lsb_e, train_fraction, trim_failed |
| `ctrl_flow` | the trim controller through the stock OpenROAD flow and the flow's KLayout DRC, then timed on the routed layout at the slow and fast Liberty corners | setup_slack_ns, hold_slack_ns, route_violations |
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
