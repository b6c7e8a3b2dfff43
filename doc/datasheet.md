# jorum-spark pixel channel

jorum-spark is one front-end channel of a hybrid pixel detector for a wearable radiation
dosimeter, in SKY130 at 1.8 V. It takes the charge of a 200 fF silicon pixel and gives a
digital hit when the charge passes a threshold near 2000 e-. A charge-sensitive amplifier
(CSA) integrates the charge and returns to its baseline through a constant current, while a
servo supplies the detector leakage. A discriminator compares the CSA output with a local
threshold. Its first input pair mirrors its arm current by a factor K into the tail of its
main pair, so the main stage draws extra current only while the signal is near or past the
threshold. A 4-bit current DAC trims the threshold of each channel, and an injection
capacitor gives a known test charge so that the on-chip trim controller can find each
channel's code. One pin powers the whole channel down between wear periods.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | input | near 0.5 V | detector input (electrons flow in, so `in` falls) |
| hit | output | 0 to vdd | high while the CSA output is above the threshold; drives one sky130_fd_sc_hd input |
| vth | input | 0.61 to 0.64 V | global threshold voltage, shared by all channels |
| vbl | input | 0.55 V | CSA baseline |
| vcal | input | 50 to 85 mV for 2000 e- | injection amplitude, Q = Cinj * vcal |
| inj | input | 0 to vdd | a rising edge injects Q as electrons; the falling edge injects the opposite charge, which never fires |
| b0 to b3 | input | 0 to vdd | trim code; a larger code lowers the threshold |
| en | input | 0 to vdd | high enables the channel, low powers it down; hold it low while vdd rises and raise it only once vdd is within 1.7 to 1.9 V |
| iref | input | 100 nA sourced into the pin | bias reference; every channel must receive the same iref |
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | one supply |

## Operating conditions

| Parameter | Min | Typical | Max |
|---|---|---|---|
| Supply vdd | 1.7 V | 1.8 V | 1.9 V |
| Temperature | -10 C | 25 C | 70 C |
| Detector capacitance | 100 fF | 200 fF | 400 fF |
| Detector leakage | 0 nA | | 10 nA |
| Reference current iref, the same into every channel | | 100 nA | |
| Input charge, linear | | | 10 ke- (20 ke- may clip and returns within 1 us) |

Every bias current of the channel follows iref, and so do the trim DAC's LSB and the threshold,
so mismatch between the channels' iref sources widens the threshold dispersion after trim, and a
channel whose iref is far off can end outside the trim range. In the testbenches each channel's
iref comes from its own pmos mirror (w = 2 um, l = 4 um) on a supply of its own, and in the
dispersion runs that mirror is drawn with the sample's mismatch, so the dispersion figures below
hold for that draw. The mirror alone spreads iref by 4.6% rms (60 mirrors on 30 seeds at tt,
ngspice operating point). Sources that match worse than that widen the dispersion further.

## Characteristics

The figures come from the clean-clone CI run of `signoff run` (through `make test`) on commit
427c7d0, and the plots were drawn from it by `make datasheet`. Corners are tt (1.8 V, 25 C),
slow_cold (ss, 1.7 V, -10 C, passives high) and fast_hot (ff, 1.9 V, 70 C, passives low).
"Extracted" means that the trim DAC and the discriminator, wherever a bench holds them, are
simulated from their extracted layouts (capacitance only), and the CSA, inject and bias blocks
from their schematics. "Model" means the Verilog-A model.

| Characteristic | Limit | tt | slow_cold | fast_hot | View | Run |
|---|---|---|---|---|---|---|
| Threshold dispersion after trim, 30 samples | at most 80 e- | 52.1 e- | 51.3 e- | 45.2 e- | extracted | `disp` |
| Threshold dispersion before trim, code 8 | printed | 326 e- | 379 e- | 311 e- | extracted | `disp` |
| Mean trimmed threshold | | 1972 e- | 1984 e- | 2003 e- | extracted | `disp` |
| Trim step (mean of 30 samples) | | 146 e- | 177 e- | 128 e- | extracted | `disp` |
| Equivalent noise charge, 200 fF, 10 nA | at most 300 e- (200 e- stretch at tt) | 196 e- | 189 e- | 207 e- | extracted | `enc` (.noise estimate) |
| Time walk, threshold + 600 e- to 20 ke- | at most 50 ns | 42.3 ns | 41.4 ns | 48.8 ns | extracted | `timewalk` |
| Discriminator delay, large overdrive | at most 20 ns | 13.3 ns | 13.8 ns | 12.7 ns | extracted | `signoff run signoff/disc.toml` |
| Wake-up, enable to the first 3000 e- hit, from the power-down operating point | at most 20 us | 11.6 us | 13.6 us | 10.6 us | extracted | `wakeup` |
| Wake-up, the first enable after the supply comes up | at most 20 us | 11.6 us | 13.6 us | 10.6 us | extracted | `powerup` |
| Threshold settled within one LSB after enable, no train | at most 20 us (own) | 18.45 us | 18.45 us | 18.45 us | extracted | `wakeup` |
| Idle supply current, code 15, pins included | at most 10 uA | 7.93 uA | | | extracted | `idle` |
| Discriminator idle current, code 15 | | 1.77 uA | | | extracted | `idle` |
| Average discriminator current, 10 kHz of 3000 e- | at most 1 uA (stretch) | 1.75 uA (missed) | | | model | `model` |
| Power-down current, leakage excluded | at most 100 nA | 0.37 nA | 0.25 nA | 12.81 nA | extracted | `pd` |
| CSA phase margin, 100 to 400 fF | at least 55 deg | 70.5 deg | 74.9 deg | 60.8 deg | extracted | `csa_loop` (worst at 400 fF) |
| Booster loop phase margin | at least 45 deg | 72.2 deg | 82.8 deg | 68.8 deg | extracted | `booster_loop` |
| Leakage loop phase margin, 0 to 10 nA | at least 45 deg | 55.0 deg | 57.1 deg | 53.7 deg | extracted | `leak_loop` |
| Trim DAC settling after a one-LSB code change (each step from 0 to 15) | at most 1 us | 0.53 us | 0.64 us | 0.43 us | extracted | `signoff run signoff/trimdac.toml` |
| Function, pattern of hits and no-hits | 0 errors | 0 | 0 | 0 | extracted | `chain` |
| Model delay against charge, largest error, vth for 2000 e- | at most 3 ns | 0.71 ns | | | model and extracted | `model` |
| Shipped model's delay error at vth 0.625 V, threshold + 600 e- to 20 ke- | at most 3 ns (own) | 0.90 ns | | | model and extracted | `model` |
| Shipped model's delay error at the vth that the trim procedure sets | at most 3 ns (own) | 0.46 ns | | | model and extracted | `model` |

No trimmed sample ended at code 0 or 15, and the trimmed 50% points lie between 1883 and
2083 e-.

![Threshold of 30 mismatch samples before and after trim at each corner](sheet_threshold.png)

![Equivalent noise charge against detector capacitance at tt](sheet_enc.png)

The ENC sweep is `signoff sim signoff/channel.toml enc --corner tt --at cdet=100f,200f,300f,400f`
on the channel with the discriminator and trim DAC extracted (100 fF 166.9 e-, 200 fF 195.6 e-,
300 fF 225.2 e-, 400 fF 255.2 e-), run by `make datasheet` in the clean clone of that CI run.

![S-curve of the nominal channel at code 8 on the model at tt](sheet_scurve.png)

The S-curve is `python3 -m jorum_spark.scurve` on the model at tt, with vcal and vth
calibrated on the nominal model pixel as the controller bench does. Each point is 64
injections, each with seeded Gaussian charge noise of 196 e- rms, the ENC at tt of the CI run
(195.6 e-). The curve crosses one half near 2000 e-, and its width follows the noise that the
model is given, because the model itself is silent.

![Delay from the charge to hit against charge at tt, transistors and model](sheet_walk.png)

The delay curve is the `model` bench at tt, which measures the channel on transistors (trim DAC
and discriminator extracted) with vth set so that code 8 fires at 2000 e-, and then the
Verilog-A model fitted to block runs at the same corner, both with vth, vbl and vcal through
1 kohm. The largest difference between the two from 2600 e- to 20 ke- is 0.71 ns. The same run
compares the shipped model, with its default parameters, at vth 0.625 V and at the vth that the
trim procedure sets with injections (0.62756 V at tt, vcal 64.89 mV), from the transistors'
threshold + 600 e- to 20 ke-: its thresholds lie 3.8 e- below and 0.0 e- from the transistors'
(1967.5 and 2080.2 e-), and its delays within 0.90 and 0.46 ns (`signoff sim
signoff/channel.toml model --corner tt`).

## Behavioural model

`model/channel.va` is a Verilog-A model of one channel for simulating a whole matrix. Compile it
with `make model` (OpenVAF) and load `build/model/channel.osdi` in ngspice with `pre_osdi`. Its
ports are the channel's pins followed by `out` and `vthr` (observation outputs) and `vdisc`, the
discriminator's own supply pin. It models the charge gain and the constant-current return, the
injection, the threshold with its trim code and hysteresis, the delay against overdrive and the
discriminator's static and boosted supply current. Its parameter defaults are the fit of the
`model` bench at tt, written into the source by `make model-defaults`, and `voffset` shifts the
threshold of one instance. The model leaves out noise, wake-up and
baseline drift. At a 10 kHz rate of 3000 e- hits the model's discriminator averages 1.75 uA,
above the 1 uA stretch goal, because its static current is 1.75 uA.

## Power-down and wake-up

When en falls, every bias branch is cut and every gate is parked at a rail, the CSA input
is held at vbl and the servo filter and the CSA load gate at vss, so every enable starts from the
same state however long the power-down lasted. When en rises, the bias block ties the CSA output
to its input for about 2.1 us, while a replica of the compensation source presets the servo
filter, keeps the leakage servo in its fast mode for about 8.6 us, and holds hit low (blank) for
about 11.3 us (tt; 10.1 to 12.7 us over the corners). From the power-down operating point, at
10 nA and at 0 nA of leakage, the first 3000 e- hit of a 1 MHz train is detected within 11.57,
13.57 and 10.57 us (tt, slow_cold, fast_hot, the clean-clone CI run on 427c7d0). Without hits, the
threshold above the baseline comes within one LSB of its enabled level 18.45 us after en on the
nominal die at 10 and 0 nA at every corner, and within 10.45 to 20.45 us on 10 mismatch samples a
corner (`wake_spread`, same run; 7 of its 30 samples read 20.45 us, the first reading after
20 us). Not every die wakes as the nominal one does. On one of those samples the 0 nA channel's
output sat 49 to 65 mV above its enabled level when fast mode ended, at every corner: it made
false hits at tt and fast_hot, and at slow_cold it answered no 3000 e- pulse within 21.5 us of
en, so on that die the channel misses the 20 us wake-up (failing). On a slow_cold sample the
10 nA channel fired on the 1500 e- pulse after blank (failing). The
slow servo removes the last few millivolts with a time constant of about 10 us, so wait at least
50 us after en before you trim. Under the 1 MHz train the threshold settles instead to a level
about 11.4 mV (3.5 LSB) higher, as the next paragraph gives.

Hold en low while vdd rises, and raise it only once vdd is within 1.7 to 1.9 V. The first enable
then starts from the power-down state too. With the supply, vbl, vth and iref brought up from
0 V in 1 us and en raised 2 us later, the first 3000 e- hit of a 1 MHz train comes 11.57, 13.57
and 10.57 us after en (tt, slow_cold, fast_hot, worst of 10 and 0 nA), and within 14.57 us on 5
mismatch samples a corner (`signoff sim signoff/channel.toml powerup --corner
tt,slow_cold,fast_hot`). The wake, fast and blank timers start from discharged capacitors, so a
channel whose en is held high through the supply ramp never runs them and does not detect hits:
out stays at vdd and `in` near 0 V (at tt with a 1 us ramp, hit stuck high from 8 us to the end
of a 150 us run, in a copy of `powerup` with en following the supply).

The baseline depends on the hit rate. Every pulse drives the leakage servo's input filter to
its saturated current for the width of the pulse, and the servo holds the mean of the output, so
each hit lowers the baseline for a while after it. With a steady train of 3000 e- on one channel
at 10 nA and code 8 (tt, vth tuned so that code 8 fires at 2000 e-; schematic CSA, bias and
injection with the extracted discriminator and trim DAC; `signoff sim signoff/channel.toml rate
--corner tt --at period=1u,10u,100u` on 6786371), the baseline before the last pulse has moved
from its level before the train by:

| Hit rate | Pulses | Baseline shift | Threshold above the baseline | Missed or false hits |
|---|---|---|---|---|
| 10 kHz | 5 | 0.00 mV | +0.00 mV | 0 |
| 100 kHz | 12 | -0.52 mV | +0.53 mV | 0 |
| 1 MHz | 120 | -11.41 mV | +11.41 mV | 0 |

At 1 MHz the threshold therefore sits about 11.4 mV (3.5 LSB) higher than at low rates; at the
10 kHz of the specification the shift is under the printed 0.01 mV. The mean of out over the last period moves
by only +0.02, +0.15 and +0.38 mV, because the servo holds that mean. Under the controller's
injections the servo's gates are held while inj is high and for about 0.6 us after it (see Trim
procedure).

Two pulses close together share one hit. In the same conditions, a 3000 e- pulse that follows a
20 ke- pulse by 0.5 or 0.75 us is merged into the hit of the large one (which then lasts 0.92 and
1.01 us); from 1 us on (1, 1.25, 1.5, 2, 3, 4 and 5 us were run) it gets a hit of its own, and the
20 ke- pulse's time over threshold is 0.84 us (`signoff sim signoff/channel.toml deadtime
--corner tt --at delay=0.5u,0.75u,1u,1.25u,1.5u,2u,3u,4u,5u` on 6786371). The dead time after a
20 ke- hit is therefore about 1 us at tt; no other corner was run.

![Wake-up at fast_hot with a 3000 e- pulse every 1 us (extracted, wakeup run of the CI)](sheet_wakeup.png)

The wake-up picture is from the fast_hot run of `wakeup` in the CI run on 427c7d0, which starts
from the power-down operating point.

## Trim procedure

The trim sets each channel's code so that the channel fires on half of the injections of
2000 e-. Perform these steps at the supply and temperature of use.

1. Calibrate vcal. The injection capacitor (5 fF nominal) follows the MIM capacitor corner,
   while the detector charge does not, so set vcal so that Cinj * vcal equals 2000 e-
   (0.32 fC) for your die. On the simulated nominal die at tt this is 64.89 mV (`model`, the
   charge that one injection moves into a held input). The injection's peak on the CSA output
   matches that of 2000 e- from the detector at a few percent less, 62.4, 50.8 and 79.2 mV at
   tt, slow_cold and fast_hot (`disp`, which calibrates this way).
2. Set the global vth so that a typical channel at code 8 fires at 2000 e-. On the simulated
   nominal die this is 0.6276 V at tt with the vcal of step 1 and vth, vbl and vcal through
   1 kohm (`model`), and 0.625, 0.619 and 0.635 V at tt, slow_cold and fast_hot with the
   peak-matched vcal and ideal sources (`disp`).
3. Enable the channels and wait at least 50 us.
4. For each channel, raise the controller's start for at least two clocks. busy rises within
   three clocks. The controller sets each bit from b3 down to b0, waits 2 us for the DAC and
   the threshold node, fires 64 injections 2 us apart and keeps the bit if fewer than 32 fire.
   A trim takes 520 us, or 650 us when the search reaches code 0 and tests it once more.
5. When done rises, read trim[3:0] and underrange.

The search ends on two neighbouring codes, the largest code at which the channel fires on
fewer than half of the injections and the code above it. The controller keeps the one whose hit
count lies nearer 32, or the lower code on a tie, so the trimmed threshold lies within about
half a step of 2000 e-.
Note that the controller's own train of injections moves the CSA baseline of a mismatch sample,
although the servo's gates are held while inj is high and for about 0.6 us after it. In the full
trim record (transistor samples, commit f49cd09) the six tt samples moved by -23.3 to +46.6 e-
over the first 64 injections, so a channel is trimmed against a threshold that differs by that
much from the one that a single hit meets. Their trimmed 50% points lay -0.76 to +0.75 LSB from
2000 e-, +0.006 LSB on average.
The other corners were not trimmed again on this design. On 25e4ae8, before the hold, six
samples a corner lay -0.15 and +0.27 LSB from 2000 e- on average at slow_cold and fast_hot, and
one fast_hot sample ended 1.16 LSB above it.
At slow_cold the hold does not keep the train off the threshold. Over the controller's train of
64 injections the threshold above the baseline moved by up to 3.5 mV, about one LSB, and a
channel near its 50% point fired on a run of injections in the middle of the train and on none
before or after it (36 of 64 on one mismatch sample, 6 of 64 on another; `signoff sim
signoff/channel.toml train_tb --corner slow_cold --samples 5 --at vth_train=0.626,0.631`). The
count of 64 there does not give the 50% point, so a trim at slow_cold can end on the wrong code,
which fails the one LSB that the full trim record allows a sample. It is not mended.

A code of 15 alone does not tell a trimmed channel from one out of range. The channel either
fired on fewer than half of the injections even at code 15, so that its threshold can lie more
than one step above 2000 e-, or fired on nearer half at 15 than at 14. To tell them apart, fire
64 injections at code 15 yourself and count the hits. A channel that ends at code 0 with
underrange high fires on half or more even at code 0, so its threshold lies below 2000 e- and
it will count noise. If many channels end at one end of the range, move vth by a few millivolts
towards them and trim again. Otherwise mask such a channel's hits.

## Layout

The discriminator and the trim DAC are drawn in Magic from the kit's device generators and
pass DRC and LVS in their own configurations. The CSA, inject and bias blocks are not drawn.

![Discriminator layout, 208.7 x 19.1 um](disc_layout.png)

![Trim DAC layout, 97.6 x 68.3 um](trimdac_layout.png)
