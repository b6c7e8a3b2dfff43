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

A channel that ends at code 15 fired on fewer than half of the injections at code 15, so its
threshold can still lie more than one LSB above the target. A channel that ends at code 0 with
underrange high fired on half or more even at code 0, so its threshold lies below the target.
