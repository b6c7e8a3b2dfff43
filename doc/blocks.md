# Blocks and ports

Each analog block is one hand-written SPICE subcircuit in `cells/`. The top `channel`
(`cells/channel.spice`) only wires them together and is included by the testbenches.
All levels below are at the typical corner (tt, 1.8 V, 25 C) with iref = 100 nA.

## Supplies and bench levels

| Pin | Level | Notes |
|---|---|---|
| vdd, vss | 1.8 V (1.7 to 1.9 V), 0 V | one supply |
| vbl | 0.55 V | CSA baseline, a bench pin; each csa returns 4 nA into it from its servo filter bias |
| vth | about 0.63 V | global threshold, a bench pin, tuned per corner on the nominal die |
| vcal | Q / Cinj, about 64 mV for 2000 e- | injection amplitude, a bench pin |
| iref | 100 nA sourced into the pin by the periphery | cut inside the channel in power-down |

The periphery's iref source is modelled in the testbenches as the output of a pmos mirror
on a supply of its own, so its compliance ends at the rail. In power-down the bias block
opens the reference branch, the pin rises towards that rail, and the current entering
through iref falls to leakage. The source itself stays on, and the testbenches count the
current entering through iref, vth, vbl and vcal in the power-down figure.

## Digital levels

Every digital pin swings from vss to vdd. In the testbenches, en, inj and b0 to b3 are
driven by sky130_fd_sc_hd__buf_2 cells on their own supply, and hit is loaded by one
sky130_fd_sc_hd__inv_1. Polarity: en high is enabled, inj rising injects electrons,
wake high closes the CSA wake switch, fast high puts the leakage servo in its fast mode,
and blank high holds hit low.

## Bias currents

The bias block mirrors iref into one branch for each port. A sink port pulls its current
out of a diode-connected pmos in the receiving block, a source port pushes its current into
a diode-connected nmos there. In power-down the bias block cuts every branch and parks each
port at a rail: sink ports at vdd, source ports at vss, so every mirror in the blocks is off
with its gate held.

| Port | Direction | Current | Receiving block and use |
|---|---|---|---|
| ibn | sink | 250 nA | csa, pmos load of the input branch, mirrored to 5 uA |
| ibc | sink | 100 nA | csa, pmos load of the cascode booster |
| ibf | sink | 40 nA | csa, tail of the reset pair, scaled to If = 8 nA |
| ibl | sink | 20 nA | csa, leakage servo amplifier in its slow mode |
| ib1 | sink | 70 nA | disc, tail of the first pair, IB1 = 70 nA (one unit) |
| ib2 | sink | 70 nA | disc, tail of the main pair, mirrored to IB2 = 1.54 uA (22 units) |
| ilsb | source | 40 nA | trimdac, one unit sink (I_lsb) |

## Wake-up timing

The bias block derives three signals from en with current-starved delays on kit
capacitors. After power-down the sequence is:

| Signal | High from | High until (tt) | Purpose |
|---|---|---|---|
| wake | en rising | about 200 ns later | ties the CSA output to its input, so the 5 uA branch recovers `in` from the substrate clamp |
| fast | en rising | about 6.4 us later | keeps the leakage servo in its fast mode after the wake switch has opened, so it settles with its loop closed |
| blank | en low, and en rising | about 8.4 us later | holds hit low until the servo has settled |

The wake switch is opened long before the servo leaves its fast mode. With the switch
closed the input device is diode-connected, out sits at its Vgs rather than at vbl, and
a servo left to integrate then would run to a rail.

## Ports

| Block | Ports (in order) |
|---|---|
| csa | in out fb vbl ibn ibc ibf ibl wake fast en bo bg so sg vdd vss |
| disc | inp inn hit ib1 ib2 blank en vdd vss |
| trimdac | vth vthr b0 b1 b2 b3 ilsb en vdd vss |
| inject | in inj vcal en vdd vss |
| bias | iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd vss |
| channel | in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd vss |

The csa brings out three loop nodes in pairs, which the channel ties together, so that the
stability testbenches can break each loop at its own node:

| Pair | Loop | Nodes |
|---|---|---|
| fb, in | CSA feedback | fb carries Cf, the reset pair and the wake switch; in is the input gate, the detector and the servo output |
| bo, bg | cascode booster | bo is the booster amplifier's output; bg is the cascode gate |
| so, sg | leakage servo | so is the servo integrator's output; sg is the gate of the compensation source |

## Power-down

With en low every branch is cut and every gate is parked at a rail, with these exceptions,
each chosen so that wake-up starts close to the working point:

| Node | Level in power-down | Why |
|---|---|---|
| csa `in` | held at vbl by a switch | the detector leakage would otherwise pull it to the substrate clamp; while powered down the leakage is drawn from the vbl pin |
| csa servo filter `so` | held by an open transmission gate | the servo restarts from its last level |
| csa load-gate and sink-gate filters | held | their RC filters take tens of microseconds to recharge |
| bias kick capacitor, trim DAC kick capacitor | precharged to vdd | shared onto the mirror gate lines at enable, which would take microseconds to charge from the reference alone |

A first enable after power-up starts the held nodes from undefined levels, so it can take
longer than the wake-up time, which is specified after a power-down.

## Trim controller flow

The trim controller (`rtl/trim_ctrl.sv`) is taken from SystemVerilog to GDS by the stock
OpenROAD-flow-scripts on sky130hd, with the configuration `flow/config.mk` and the constraints
`flow/constraint.sdc`. You run it with `make flow`, and CI runs it as the `ctrl_flow` bench. Both
call `python3 -m jorum_spark.flow`, which empties build/flow, runs the flow to the final GDS and
the platform's KLayout DRC, and then times the routed block (the final ODB with the flow's SPEF)
in one openroad session for each corner, with the Liberty of that corner and the SDC above. The
script exits non-zero if the flow stops or any figure is missing from its report.

| Setting | Value |
|---|---|
| Frontend | Yosys read_slang (SYNTH_HDL_FRONTEND slang), SYNTH_ARGS -flatten |
| Corners | CORNERS slow fast |
| Slow Liberty | sky130_fd_sc_hd__ss_n40C_1v60 |
| Fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95 |
| Repair margins | HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.5 ns |
| Floorplan | CORE_UTILIZATION 40%, PLACE_DENSITY 0.60 |
| Cores | NUM_CORES 2, KLayout DRC on one thread |

No library of the kit is characterised at 1.7 V or 1.9 V, so both corners lie outside the supply
range of the channel. The cold slow library was chosen because it is the slower one at 1.60 V.
On an earlier run, repaired with ss_100C_1v60 as its slow corner, the same timing script gave a
setup slack of 77.42 ns with ss_n40C_1v60 against 77.63 ns with ss_100C_1v60.

| Constraint | Value |
|---|---|
| clk | 100 ns (10 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| hit | a clock of its own on the port, asynchronous to clk |
| Derate | 0.95 early and 1.05 late on every cell and net |
| start | input delay 1 ns minimum and 20 ns maximum against clk |
| Outputs | output delay 0 ns minimum and 20 ns maximum against clk, 20 fF load |
| Input drive | sky130_fd_sc_hd__buf_2 |
| rst_n | not timed |

The hit catcher is clocked by hit itself, and both the caught flag and the hit level reach clk
through two-flop synchronisers, so the two clocks are cut from each other. The reset is not timed
and must be released while start is low.

### Results

The figures below come from `signoff sim signoff/channel.toml ctrl_flow --corner tt`, which ran
the flow and the timing script once and took 2 min 8 s on two cores.

| Figure | Slow | Fast | Reported | Limit |
|---|---|---|---|---|
| Setup slack | 77.37 ns | 79.01 ns | setup_slack_ns = 77.3728 | at least 0 |
| Hold slack | 0.572 ns | 0.158 ns | hold_slack_ns = 0.1582 | at least 0 |
| Route violations | | | route_violations = 0 | at most 0 |

The route violations are the sum of the detailed router's remaining DRC violations, the antenna
nets found by check_antennas on the final layout, the max slew, capacitance and fanout violations
at the worse of the two corners, and the markers of the KLayout DRC. Each was 0. The worst setup
path runs from the trim[1] register to its port, so it is set by the 20 ns output budget. The
worst hold path is the catcher's synchroniser (caught_sync[0] to caught_sync[1]) at the fast
corner. The flow's own final report, which loads both corners in one session, gave a hold slack
of 0.156 ns.

| Item | Cells | Area |
|---|---|---|
| Synthesised netlist | 202, of which 42 flip-flops | 2044 um2 |
| Routed logic, with clock and repair buffers | 221 | 2382 um2 |
| Tap cells | 67 | 84 um2 |
| Die | 73.49 um by 73.49 um | 5401 um2 |

The routed logic holds 12 clock buffers and 14 repair buffers, and the routed cells, taps
included, fill 51% of the core.
Synthesis encodes the four states one-hot, so the state register has four flip-flops.

![Routed trim controller](trim_ctrl_routed.png)

`make flow-plot` redraws the picture from the flow's routing image. Note that both corners are
timed with the one SPEF that the flow extracts at nominal RC. The flow's `make lvs` was not run,
because it fails as installed, and no simulation of the routed netlist was run.
