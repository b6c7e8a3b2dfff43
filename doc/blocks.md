# Blocks and ports

Each analog block is one hand-written SPICE subcircuit in `cells/`. The top `channel`
(`cells/channel.spice`) only wires them together and is included by the testbenches.
All levels below are at the typical corner (tt, 1.8 V, 25 C) with iref = 100 nA.

## Supplies and bench levels

| Pin | Level | Notes |
|---|---|---|
| vdd, vss | 1.8 V (1.7 to 1.9 V), 0 V | one supply |
| vbl | 0.55 V | CSA baseline, a bench pin; the servo filter's nmos replica returns 4 nA into it and its pmos replica takes 4 nA out |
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

| Signal | High from | High until, tt (over the corners) | Purpose |
|---|---|---|---|
| wake | en rising | 2.1 us later (1.7 to 2.6 us) | ties the CSA output to its input, so the 5 uA branch recovers `in` once the load gate has settled, lets the sink gate replica charge nsg, and presets the servo filter `so` |
| fast | en rising | 8.6 us later (7.6 to 9.6 us) | keeps the leakage servo in its fast mode (52 nA tail, input filter bypassed) and the sink and load gate filters shorted, so every filter reaches its level with its loop closed |
| blank | en low, and en rising | 11.3 us later (10.1 to 12.7 us) | holds hit low while the servo leaves fast mode, and ties the servo pair's inputs together from the end of fast mode until it falls |

The wake switch is opened long before the servo leaves its fast mode. With the switch
closed the input device is diode-connected, out sits at its Vgs rather than at vbl, and
a servo left to integrate then would run to a rail.

## Ports

| Block | Ports (in order) |
|---|---|
| csa | in out fb vbl ibn ibc ibf ibl wake fast blank inj en bo bg so sg vdd vss |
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

With en low every branch is cut and every gate is parked at a rail. Over a long power-down
every node that only a capacitor holds drifts to a level set by junction leakage, so none of
them may be trusted at enable. The table lists each node that a capacitor holds across
power-down, fast mode, blank or a code change, the level that it must have when the mode
changes, what restores it, and the bench that starts it at its worst level. `wakeup` starts
from the power-down operating point, which is the state after hours of power-down. The two
capacitors tied to vdd (XCpl and XCs) would carry their nodes to vdd as the supply comes up, so
both are parked at vss while en is low, the level that hours of power-down also leave.
`powerup` brings the supply, vbl, vth and iref up from 0 V with en low and enables 2 us later.

| Block | Node (capacitor) | Level needed | In power-down | Restored by | Worst start in |
|---|---|---|---|---|---|
| csa | `in` (detector, 200 fF) | the input device's Vgs at 5 uA, 0.50 to 0.60 V | held at vbl by XMpi | the wake switch XMw, which ties out to in for 0.7 to 1.2 us | `wakeup`, 10 nA at slow_cold |
| csa | `pl` (XCpl, 1 pF to vdd) | the ibn diode's level, 0.61 to 0.97 V | parked at vss by XMpg, also while the supply comes up, when XCpl would carry it to vdd | XMrb, which shorts the filter resistor in fast mode and charges it up from vss through the ibn diode | `wakeup`, `powerup` |
| csa | `nsg` (XCsg, 1 pF) | the sink diode's level within 1 mV, 0.36 to 0.49 V | floats to 0 V | the 94-finger replica XMsd on a copy of ibn during wake, then the sink diode itself, twelve units at 32 nA in every mode, through XMrk (about 1.5 us) | `wakeup` |
| csa | `so` (XCs, 1.27 pF to vdd) | the gate of XMcs for the leakage plus about 4 nA, 0.65 to 1.03 V | parked at vss by XMps, also while the supply comes up | a diode of 16 XMcs units at 5 nA each during wake, which pulls it up from below and leaves it about 20 mV under the 0 nA level at tt, then the servo in fast mode | `wakeup`, 0 nA at slow_cold |
| csa | `ota` (the servo mirror's output, behind the hold switch) | so's level when the hold switch closes at the end of wake | not held | XMoy, which ties it to the mirror gate during wake, so the pair and the mirror sit at their working levels when wake ends | `wake_spread`, 0 nA on mismatch samples |
| csa | `nmy`, `so` (XCk, XCq, from fastb) | the step of the servo's mirror and tail at the end of fast mode | not held | the rising fastb, which supplies that charge | `wakeup`, `chain` |
| csa | `sx`, `sy` (the servo filter's ends) | the same level at the end of fast mode, whatever out is doing | tied together | XMtn and XMtp, which tie them from the end of fast mode until blank falls | `wakeup`, with a pulse every 1 us |
| csa | `gx`, `gy` (the servo pair's gates) | the filter's level before each injection | joined to `sx` and `sy` | XMgx and XMgy, open while inj is high and for about 0.6 us after it falls, so no injection's pulses reach the pair | `train_tb` |
| bias | `kick` (XCkick, 160 fF) | vdd at enable | precharged to vdd by XMkick_pre | shared onto nref at enable | `chain`, 20 us power-downs |
| bias | `wake_ramp`, `fast_ramp`, `blank_ramp` (XCwake, XCfast, XCblank) | vdd at enable | precharged to vdd | discharged by 20 nA after enable and latched at vss once tripped | `chain`, 20 us power-downs |
| trimdac | `vthr` (XCf, 2 pF) | vth minus the code's R_t drop | follows vth, since the DAC is off | R_t, 170 ns, with the unit gate line | `wakeup` (code 8 from power-down), `full_trim` (code steps) |
| trimdac | `kick` (XCkick, 300 fF) and the unit gate line | vdd, and 0.58 V on the line | kick precharged to vdd, line parked at vss | shared onto the line at enable, then the 40 nA unit current | `wakeup` |
| inject | `plate` (XCplate, 41 fF, and Cinj) | vcal while inj is low | parked at vss | XMsw_vcal at enable; the step reaches in inside wake and blank | `chain`, vcal at 3000 e- |

The discriminator holds no node on a capacitor. Its blank latch (hold, hold_n) is logic that
releases blank only once fire is low, and XMc1 to XMc6 park its internal nodes in power-down.
The wake-up time and the settling time are measured from the power-down operating point at
0 and 10 nA of leakage, and a short power-down, which leaves every node at its running level,
is covered by the two rounds in `chain`.

## Trim controller

The trim controller (`rtl/trim_ctrl.sv`) finds the trim code of one channel. It sets the bits
of the code from b3 down, and for each bit fires 64 injections of the target charge and counts
the hits. If 32 or more fire, the threshold is at or below the target and the bit is cleared
again. The search ends on two neighbouring codes, the largest code that fires on fewer than 32
injections and the code above it, which fired on 32 or more. The controller keeps the one whose
count lies nearer 32, or the lower code on a tie, so the trimmed 50% point lies within about
half an LSB of the target. Before a trim, vcal must be calibrated so that one injection equals
2000 e- of detector charge.

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a trim; it passes a two-flop synchroniser |
| hit | in | the discriminator output, asynchronous to clk |
| inj | out | injection strobe to the channel's inj pin |
| trim[3:0] | out | trim code to b3 to b0 |
| busy | out | high during a trim |
| done | out | high once a trim has ended, until the next start or reset |
| underrange | out | with done, the channel fired on 32 or more of 64 injections even at code 0 |

In reset every output is low. The start synchroniser and its edge flop reset high, so a start
held high through a reset does not begin a trim, and a start edge during a trim is ignored.

A hit near the threshold can last only a few nanoseconds, so a flop clocked by hit catches it.
The controller clears that flop from a register for the clock before each rising edge of inj,
and reads it through a two-flop synchroniser on the clock on which inj falls. A hit that is
still high when the clear is released makes no new edge, so the hit level, through its own
synchroniser, is counted as well.

The sequence of one trim is as follows:

1. On a start edge, the code is cleared, b3 is set, and busy rises.
2. The controller waits 20 clocks (2 us) for the DAC and vthr to settle.
3. It fires 64 injections, each 10 clocks high and 10 clocks low, and counts the hits.
4. With 32 or more hits the bit under test is cleared. The next bit is set and the controller
   returns to step 2, until b0 has been decided.
5. If the code is then 0, one more settle and 64 injections are run at code 0, and underrange
   is set if 32 or more fire.
6. Unless the code is 15 or underrange is set, the code is raised by one if the count at the
   code above lies nearer 32. The sum of the two counts is compared with 64.
7. busy falls and done rises. trim holds the result.

| Timing (clock cycles of 100 ns) | Value |
|---|---|
| start high and low, each at least | 2 cycles |
| start rising to busy rising | on the third clock edge |
| busy to the first rising edge of inj | 20 cycles |
| inj high, inj period | 10, 20 cycles |
| one bit: settle, 64 injections, decision | 1301 cycles |
| busy rising to done rising | 5204 cycles (520.4 us), or 6505 cycles (650.5 us) with the code-0 check |

Start must be raised at least 10 us after en, because blank holds hit low for about 8.4 us after
enable. vcal can be changed while inj is high without injecting charge, because the bottom plate
of Cinj then sits on vss.

A channel that ends at code 15 either fired on fewer than half of the injections at code 15, so
that its threshold can still lie more than one LSB above the target, or was stepped up from 14
because its count at 15 lay nearer 32. The controller has no flag that tells these apart. A channel that ends at code 0 with
underrange high fired on half or more even at code 0, so its threshold lies below the target.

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
## Channel model

`model/channel.va` describes one channel in Verilog-A, with smooth `ddt` and `tanh` forms only,
so that OpenVAF compiles it correctly. `make model` writes `build/model/channel.osdi`, which the
channel configuration loads through `[spice] osdi`. In a deck of your own, load it with
`pre_osdi build/model/channel.osdi` in the `.control` section and instantiate it as an N device:

```
Nch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 out vthr vdisc_pin chmodel voffset=2m
.model chmodel channel_model
Vdisc vdd vdisc_pin 0
```

The defaults of every parameter are the typical corner, so a card with no parameters gives a
typical channel. `voffset` is an instance parameter, set per pixel. Run the model with a maximum
time step of 0.2 ns. At 1 ns the hit crossings move by up to 0.6 ns, and at 0.05 ns by under 0.02 ns.

| Port | Direction | Use |
|---|---|---|
| in | input | detector current, held at v_input through r_input |
| hit | output | 0 to vdd, low while en is low |
| vth | input | global threshold, draws 15 i_lsb while en is high |
| vbl, vcal | input | baseline and injection levels, no current |
| inj, b0 to b3, en | input | logic, read at vdd/2 |
| iref | input | loaded by r_reference while en is high |
| vdd, vss | supply | vdd carries i_channel |
| out, vthr | output | CSA output and threshold node, for observation |
| vdisc | supply | discriminator current, tie it to vdd through a 0 V source |

### Equations

The electron current is what flows out of `in`, less its slow average. The injection follows
the bottom plate of the injection capacitor, which sits at vcal while inj is low and at vss
while it is high, so a change of vcal while inj is high injects nothing. en gates the injection,
out, hit and the supply currents.

| Quantity | Equation |
|---|---|
| input current | i_in = (V(in) - v_input) / r_input |
| leakage servo | tau_leakage d(i_dc)/dt = i_in - i_dc |
| electrons | i_e = -(i_in - i_dc) |
| injection | i_inj = -en c_inject d/dt[(1 - inj) vcal] |
| charge on cf | cf dq/dt = i_e + i_inj - i_reset tanh(s / v_reset_smooth) |
| input lag | tau_input dl/dt = q - l |
| output rise | tau_rise ds/dt = l - s |
| CSA output | out = en (vbl + v_baseline + s) |
| threshold | tau_threshold d(vthr)/dt = vth - r_threshold i_lsb en code - vthr |
| overdrive | d = out - vthr - v_trip - voffset + v_hysteresis h |
| first stage | dx/dt = slew_first [(1 + tanh(d / v_pair)) / 2 tanh((1 - x) / knee_first) - (1 - tanh(d / v_pair)) / 2 tanh((1 + x) / knee_first)] |
| second stage | (t_second / ln 2) dy/dt = (1 + tanh((x - level_trip) / 0.003)) / 2 - y |
| hit | h = (1 + tanh((y - 0.5) / 0.02)) / 2, hit = en vdd h |
| boost | tau_boost db/dt = (1 + tanh((out - vthr - v_boost_onset) / v_boost_width)) / 2 - b |
| currents | I(vdisc) = en (i_disc_static + i_boost b + i_disc_hit h), I(vdd) = en i_channel, I(vth) = en 15 i_lsb |

The code is 8 b3 + 4 b2 + 2 b1 + b0, each bit read as (1 + tanh((V - vdd/2) / v_logic)) / 2.
The reset current is set by out, as the reset pair senses out against vbl. The first stage x is
the discriminator's o1 node in half swings between its two rails. Its rate follows the pair's
current difference and stops at either rail through the knee, so a small overdrive integrates
slowly and a large one slews. The second stage is a lag that reaches half its step t_second
after x passes level_trip.

### Parameters at typical

`signoff sim signoff/channel.toml model --corner tt` fits the parameters to block runs on the
transistors (the CSA, injection and bias schematics, the extracted discriminator and trim DAC)
and writes them, as a `.model` card, to `model_card.spice` in its run folder. `make
model-defaults` writes that card into the defaults of `model/channel.va`, which hold the values
below.

| Parameter | Value | Unit | Taken from |
|---|---|---|---|
| v_input | 0.5507 | V | `in` at rest in the channel |
| r_input | 1 | kohm | chosen, low against the 200 fF detector |
| tau_leakage | 1 | ms | chosen, long enough to remove only DC |
| cf | 4.824 | fF | CSA fit |
| tau_input | 1.97 | ns | CSA fit |
| tau_rise | 26.09 | ns | CSA fit |
| i_reset | 4.830 | nA | return slope of 20 ke- times cf |
| v_reset_smooth | 109.2 | mV | CSA fit |
| v_baseline | 1.717 | mV | out above vbl at rest, 10 nA leakage |
| c_inject | 5.101 | fF | injection of 32 mV against the CSA fit |
| r_threshold | 80 | kohm | design value of R_t |
| i_lsb | 41.35 | nA | vthr at codes 0 and 15 in the channel, over 15 r_threshold |
| tau_threshold | 160 | ns | R_t times the 2 pF filter |
| v_trip | -2.953 | mV | set so that the model fires at 2000 e- where the transistors do |
| v_hysteresis | 6.071 | mV | trip less release on a slow ramp |
| v_pair | 119.2 | mV | discriminator fit |
| slew_first | 50.91 | 1/us | discriminator fit |
| knee_first | 0.7285 | | discriminator fit |
| level_trip | -0.1095 | | discriminator fit |
| t_second | 2.371 | ns | discriminator fit |
| i_disc_static | 1.746 | uA | discriminator at rest |
| i_disc_hit | 174.8 | nA | discriminator above the trip on the slow ramp |
| i_boost | 2.067 | uA | boost fit |
| v_boost_onset | 82.6 | mV | boost fit |
| v_boost_width | 22.9 | mV | boost fit |
| tau_boost | 0.787 | us | boost fit |
| i_channel | 5.575 | uA | channel from vdd at rest, less i_disc_static |

The bench runs these steps at its corner, with vth, vbl and vcal through 1 kohm on the
transistors and on the model alike. Steps 1 to 3 and 7 run on the transistors, step 4 on the
bench's own replica of the model equations, and steps 5, 6 and 8 on the model in ngspice.

1. It bisects vth, 12 steps from 0.45 to 0.85 V, so that code 8 fires at 2000 e-, as the
   `timewalk` bench does, and measures the delay from the start of the charge pulse to hit at
   2600 (the threshold plus 600 e-), 3000, 4000, 6000, 10000 and 20000 e-.
2. It runs the channel at that vth with codes 0, 15 and 8, pulses of 1000 to 20000 e- and an
   injection. The CSA fit uses the whole of the pulses that do not fire and the rise of those that
   do, up to 5 ns before hit, because the discriminator kicks out as it switches.
3. It drives the discriminator alone, at its design bias of 70 nA units, with the fitted CSA's
   pulses of 2100 to 20000 e-, a slow ramp through vthr, a fast ramp to 200 mV and a step. The
   first stage and second stage parameters are fitted to the nine delays, the boost to the
   supply current on the fast ramp and the step.
4. It moves v_trip until the fitted model fires at 2000 e-. The slow ramp trip does not predict the
   50% point of a pulse (see the failure notes), so the model is set on the pulse.
5. It runs the model in ngspice at the same vth, in the same testbench as the transistors, for the
   same charges, and bisects its threshold charge.
6. It runs the model with 3000 e- pulses every 100 us over five periods and averages the current
   into vdisc.
7. It sets vth as the trim procedure does: vcal from the charge that one injection moves into a
   held `in` (an edge at 100 mV less one at 0 V), then vth bisected so that code 8 fires on half
   of the injections of 2000 e-.
8. At that vth and at the datasheet's 0.625 V it bisects the transistors' threshold charge and
   compares the delays from that threshold plus 600 e- to 20 ke- with the fitted card and with the
   shipped defaults (`delay_err_trim_ns`, `delay_err_sheet_ns`).

### Figures at typical

From `signoff sim signoff/channel.toml model --corner tt` (vth 0.62598 V, with vth, vbl and vcal
through 1 kohm). The transistor delays are from the channel with the extracted discriminator and
trim DAC and the other blocks on their schematics. The model delays are from the model with the
parameters above.

| Charge (e-) | Transistors (ns) | Model (ns) | Difference (ns) |
|---|---|---|---|
| 2600 | 64.35 | 63.64 | -0.71 |
| 3000 | 55.59 | 55.38 | -0.21 |
| 4000 | 44.45 | 44.42 | -0.03 |
| 6000 | 35.04 | 34.93 | -0.11 |
| 10000 | 27.83 | 27.69 | -0.14 |
| 20000 | 21.88 | 22.19 | 0.31 |

The largest difference, `delay_err_ns`, is 0.71 ns against the specification's 3 ns. The model's
own threshold is 2009 e-. At 0.625 V the transistors' threshold is 1967.5 e- and the shipped
model's 1963.7 e-, and at the vth that the trim procedure sets (0.62756 V, vcal 64.89 mV) both
are 2080.2 e-; from there to 20 ke- the shipped model's delays lie within 0.90 and 0.46 ns of the
transistors'. The average discriminator current at a 10 kHz hit rate, `idisc_avg_ua`, is
1.746 uA on the model, which misses the stretch limit of 1 uA. Almost all of it is the static
current, because the 22 static tail units that the time walk needs draw 1.54 uA on their own. A
3000 e- hit adds about 0.03 pC on the model, since its overdrive stays below the boost onset.

### What the model leaves out

- out jumps by some 30 mV after a hit near threshold, as the discriminator switches (2600 e- in a
  one-off run of the channel at tt). The model's out does not, so the hit width is only
  approximate.
- The transistor CSA's gain depends on the discriminator's state. In one-off runs of the channel
  at tt, a 2000 e- pulse gave 25.3 uV/e- at the working vth and 29.2 uV/e- with vth 0.2 V higher.
  The model is fitted at the working level only.
- The model's trip on a slow ramp is -7.65 mV against -1.32 mV on the transistors, because v_trip
  is set on the 50% point of a pulse.
- The boost turns on some 0.6 us after a large step on the transistors. The model's first-order
  lag starts at once.
- In power-down the model only forces out and hit low and cuts its currents. The CSA state, the
  wake-up and the baseline drift after large pulses are not modelled, and nor is noise.

A slip in the bias block shows what the comparison catches (`tests/faults/bias_ib2_unit_missing.patch`).
With one of the seven ib2 units left out, the discriminator in the channel runs on 60 nA units.
The model, fitted to the discriminator at its design bias, takes 62.91 ns for 2600 e- while
the transistors take 66.49 ns, so `delay_err_ns` rises from 0.71 to 3.58 ns and the model_delay
row fails (`signoff sim signoff/channel.toml model --corner tt` on a patched copy).
