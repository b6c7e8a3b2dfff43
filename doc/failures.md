# Design failures

Each entry is a failure met while designing the channel, with its cause and the fix. Figures
are from the schematic at the typical corner unless the entry names another.

## Channel

**The discriminator fired on 1000 e- in the channel.** In the channel the CSA charge gain read
63 uV/e-, against 26.7 uV/e- with a 25 fF load in place of the discriminator. The boost of the
first pair started about 50 mV below inn, only 5 mV above the baseline. The boost steps the main
tail up, M1's gate capacitance couples that step into the high-impedance CSA output, and the pair
regenerated on charges well under the threshold. The block bench drove inp from an ideal source,
so it could not show this. Fix: the M12 arm is mirrored three times into the M11 node, which puts
the boost onset about 30 mV past the crossing, and the first pair is 4 um2 per device. With a
ratio of 1.5, 8 of 30 mismatch samples at fast_hot still regenerated (apparent gains of 64 to
243 uV/e-), and with a ratio of 2 and a 2 um2 pair, one did.

**One pulse gave two hits at fast_hot.** At the end of a hit the boost turns off, the tail steps
down, the CSA output is kicked down, and its recovery crossed the threshold again (a 20 ke- pulse
gave hits of 643 ns and 139 ns). Fix: about 35 nA into o1 while hit is high, some 8 mV of
hysteresis. With 140 nA hits stuck high in the chain, and with 70 nA one fast_hot mismatch sample
held hit high 40 mV under its threshold.

**A clipped 20 ke- pulse moved the baseline by 20 mV for several microseconds.** The servo's
transconductor ran its slow mode on 20 nA, and a clipped pulse drives its pair fully to one side,
so the 1.27 pF filter slewed by I t/C. The 3000 e- injection 2 us later was missed. Fix: the slow
tail is 4 nA (one unit against a five-unit diode), and fast mode adds 16 units.

**The controller's injection train lifted the baseline.** In the first full trim at tt (four
samples) the CSA output rose by 74 to 102 e- (2.2 to 3.1 mV) over the first 64 injections and
stayed up, so every sample trimmed 78 to 120 e- above 2000 e-. Each injection puts 2000 e- on the
input at the rising edge of inj and the opposite charge at the falling edge 1 us later. The servo
saw out through one nmos pseudo-resistor whose gate sat a replica Vgs above vbl. Its current is I0
(exp(-Va/UT) - exp(-Vb/UT)) with both ends taken from vbl, so it saturates at I0 when out rises
and grows exponentially when out falls. `train_tb` (two channels at code 8 under 64 injections of
2000 e- every 2 us, one firing on every injection and one with vth 0.2 V higher) shows it at tt.
At the 64th injection on the channel that never fires, out went 59 mV up and 54 mV down, but sx
rose by only 7.5 mV on the rising edge and fell by 15.3 mV on the falling one. The servo then
lifted the baseline until the two balanced, by 3.20 mV (109 e-) on the channel that fired and 3.27
mV on the other. A pmos twin in parallel, with its gate a replica Vsg below vbl, makes the filter
2 I0 sinh(V/UT). At I0 = 4 nA it cut the shift to 0.88 mV but loaded out on every pulse and took
6% off the charge gain. At 2 nA, with the slow plate return below, it let sx follow a 20 ke- pulse
to 1.03 V, the servo's hold node fell by 5 mV, the baseline sat 35 mV low 2 us later, and `chain`
missed its 3000 e- injection. Returning the plate of Cinj to vcal through 240 kohm and 0.5 pF left
1.79 mV on the old filter, and gained nothing on the new one. Fix: the filter is an nmos and a
pmos in series, in parallel with a pmos and an nmos in series, each at the replica's 4 nA. The two
branches together are odd about vbl, have the single nmos's conductance at balance, and saturate
at about 1.6 I0 in both directions. sx now moves by +8.9 and -8.5 mV at the 64th injection, on
peaks of +58 and -55 mV, and the shift over 64 injections is -0.22 mV (-7.7 e-) on the channel
that fires and -0.26 mV on the other (`signoff sim signoff/channel.toml train_tb --corner tt`).
The larger saturated current takes 2.8% off the charge gain (28.84 uV/e- in `enc`, 115.2 against
118.5 mV at 3000 e- in `chain`). Checked once at tt with the trim DAC and discriminator extracted
and the rest on schematics: `leak_loop` 55.07 deg, `csa_loop` 70.47 to 75.13 deg at 100 to 400 fF,
`enc` 195.4 e-, `chain` 0 errors, `timewalk` 42.28 ns, and `disp` on four samples 10.1 e- rms with
the trimmed points at 1951 to 1972 e- (`signoff sim signoff/channel.toml disp --corner tt
--samples 4 -j 3`). The inject block is unchanged. In the full trim of the first sample at tt on
the fixed tree (`make full-trim`, commit 460d90a) out sat at 555.65 mV before the first injection
and 555.71 mV before the 64th, and the servo's hold node moved by 0.02 mV over that block. Each
injection took out 48 mV up at the rising edge of inj and 51 mV down at its falling edge, and sx
followed by +9.3 and -8.6 mV. Out started each later block about 0.6 mV high after the code change
and came back within the block. The controller picked the same codes as the dispersion bench's
search for all four samples at tt (9, 6, 13 and 8), whose trimmed points lie 28 to 49 e- below
2000 e- (-0.34 to -0.20 LSB, -0.25 LSB on average), where the first tree's samples lay 78 to 120
e- above it. The full trim record gives the other corners.

**vthr took about 8 us to settle after power-down.** The bias block parks ilsb at vss, and 40 nA
alone charges the 16 unit gates of the trim DAC slowly. Fix: a 300 fF capacitor precharged to vdd
in power-down is shared onto the gate line at enable.

**The servo had not settled at 0 nA leakage when blank ended.** At 0 nA the compensation source
runs at 2 nA and its low gm makes the servo's fast-mode loop slow. Fix: fast mode now lasts
about 6.4 us and blank about 8.4 us at tt (bias ramp capacitors of 106 fF and 144 fF).

**The first enable after the operating point was slow.** With the operating point taken in
power-down, the servo's held filter starts from an undefined level, and the baseline took about
12 us to come back. The benches were then changed to start running from the operating point and
power down for 20 to 60 us. That is the short power-down, which leaves every held node at its
running level, and not the case that the wake-up limit describes: a wearer powers the channel
down for hours between wear periods. The next entry covers that case.

**Wake-up after a long power-down missed by far.** Run from the power-down operating point, the
state after hours of power-down, `wakeup` gave no hit in 60 us at slow_cold with 10 nA (in at
0.80 V at enable, then out at the rail while in fell to 0.14 V), and 46.5 us at tt with 0 nA. Three
things were wrong. The sink gate filter (XCsg) and the load gate filter (XCpl) lose their level
over a long power-down, and the sink diode's 8 nA alone takes tens of microseconds to charge
1 pF, so the 8 nA reset sink was missing at enable. The wake switch was closed for only 200 ns,
while the load gate was still near 0 V, so in was left near 1.0 V. The servo filter (XCs) floats
to about vdd/2 in power-down, up to 0.2 V from its level, and at 35 mV/us its slewing let in
drift on the current error until the servo overshot. Fix, for the first two: a replica of the
sink diode charges nsg during wake and unit copies of the diode and its current finish it in fast
mode, fast mode shorts the load gate filter, and wake lasts 0.9 us at tt instead of 0.2 us.
`wakeup` now starts from the power-down operating point, at 10 and 0 nA.

The servo filter took five attempts. These four were dropped:

- A second reset pair on 32 nA in fast mode kept out linear while the filter slewed, but it
  raised the reset conductance five times, which made the fast-mode loop some ten times slower
  at 0 nA, so its filter had not settled when fast mode ended. A switch that returned the extra
  pair's current from fb stepped out by tens of mV when it opened, from its channel charge.
- 200 nA more in the servo's fast tail slewed the filter five times faster but left the
  fast-mode loop at 22 and -33 degrees of phase margin (`leak_loop` at tt).
- A slew helper (two stacked nfets from the filter to vss, gated by out) moved the filter's
  power-down level from 0.85 to 0.57 V at slow_cold through its one junction, which shows that the
  filter's power-down level must be set and not left to leakage.
- Parking the filter at vss and sharing it onto the ibl diode during wake left it 50 to 130 mV
  under its level at slow_cold, so the 0 nA channel first hit at 59.5 us. It also throws away the
  level that the filter keeps over a short power-down. With it, and with fast and blank
  lengthened to 9.3 and 11.3 us at tt, `chain` gave 8 and 13 wrong decisions at tt and
  slow_cold; its baselines were off at the first pulses, and those pulses fell inside blank.

Fix: XMps parks `so` at vss in power-down, so every enable starts it below its level, and during
wake a diode of 16 units of XMcs (l = 20 um), fed 83 nA from a copy of ibn, pulls it up. From
below the diode's current grows exponentially, so the strong-inversion start does the charging
and the diode only sets the end point. The first cut took the diode's sink from the servo's tail
diode nld. Its 32 fingers loaded nld so much that nld took 6 us to rise after enable, which
starved the fast servo, and the channel still first hit at 23.5 us at tt. A diode current of
8 nA a unit, the middle of the 4 to 14 nA that XMcs sources, left the 0 nA channel 60 mV under its
level at tt. The fast servo slewed so up past the level while in kept the charge of the
error, and the overshoot took 30 us of slow mode to remove. At 5 nA a unit, with wake stretched to
2.1 us, fast mode to 8.6 us and blank to 11.3 us at tt, `wakeup` from the power-down operating
point gives 11.6, 17.6 and 11.6 us (tt, slow_cold, fast_hot, worst of 10 and 0 nA, `signoff sim
signoff/channel.toml wakeup --corner C`, schematic CSA and bias with the extracted trim DAC and
discriminator). The preset's switched nodes are each held at vss out of wake, because a floating
node between two off switches made the enabled operating point of `chain` land in a state where
the threshold search found vth at 465 mV and the run gave 14 errors at tt.

Removing the filter bypass in fast mode, so that fast and slow mode see the pulse train through
the same filter, was tried against the baseline step below and dropped: the fast-mode loop kept
only 15.6 degrees of phase margin (`leak_loop`).

**The first enable after the supply came up took 88.5 us to the first hit.** With the supply,
vbl, vth and iref brought up from 0 V in 1 us with no initial condition and en raised 2 us later
(`powerup` at tt, vth 0.617 V on both channels, its train run on to 108 us for this entry), the
10 nA channel first hit at 88.54 us and the 0 nA channel at 51.53 us, with 5 train pulses missed
after the first hit and a 2500 e- pulse missed on each. XCpl ties the load gate `pl` to vdd, so
the ramp carried pl to 1.80 V, and nothing drove it in power-down, with XMrn and XMrb both off.
In fast mode XMrb joins pl to ibn, whose only sink is the 250 nA bias branch, so 1 pF came down
in about 4 us, longer than the 2.1 us wake. When wake ended pl still sat 199 mV above ibn, the
5 uA load was off, `in` was not restored, and the slow servo took tens of microseconds to bring
out back. The wake-up benches never saw it, because the power-down operating point puts pl at
0 to 0.14 V, the level that a long power-down leaves. Fix: XMpg parks pl at vss while en is low,
and so that level holds after power-up too. XCs, the other capacitor on vdd, was already parked
by XMps. With it the same run gives 11.57, 13.57 and 10.57 us at tt, slow_cold and fast_hot, and
at most 14.57 us on 5 mismatch samples a corner with no miss and no false hit (`signoff sim
signoff/channel.toml powerup --corner tt,slow_cold,fast_hot`, each channel at its own vth), and pl
is within 0.29 mV of ibn as wake ends.

**The baseline moved after fast mode ended, so counting started before the threshold settled.**
With the 3000 e- train of `wakeup` (one pulse a microsecond) the threshold above the baseline came
within one trim step of its final value 18.5, 21.5 and 15.5 us after enable (tt, slow_cold,
fast_hot), and at slow_cold both channels missed the 2550 e- pulse 17 us after enable. Three
attempts did not remove it: the `so` preset with a longer fast mode and blank (22.5 us), 4.6 fF
instead of 2.8 fF on XCq (21.5 us), and the removal of the filter bypass (15.6 degrees of phase
margin in `leak_loop`, dropped). A printout of the servo's inner nodes at slow_cold from the
power-down operating point then showed two causes. Fast mode ended 0.13 us into a pulse, the
bypass left the pulse's 45 mV on sx, and the filter, which passes only about 6.5 nA, took 2 us to
bring it back, while the slow servo slewed `so` down 9 mV. Without any pulse, the drain switches of
the sink diode's fast-mode units kicked nsk 15 mV low at the same edge, and XMrk passed that charge
on to nsg, which dropped 2.9 mV and stepped the baseline by about 18 mV for the 5 us that the sink
filter took to recover. Fix: XMtn and XMtp tie the servo pair's inputs together from the end of fast
mode until blank falls, so `so` keeps its fast-mode level and sx starts from sy's level. The sink
diode's extra units and their current are switched at their sources (XMfes, XMfrs), XMsb is
removed, because XMrk alone brings nsg within 0.4 mV of its final level 0.5 us after fast
mode at the three corners (`wakeup`), and XCq is 1.9 fF, which leaves `so`
within 0.2 mV across the exit with the inputs tied at tt with no pulse train (a scratch copy of
the wakeup deck); under the 1 MHz train of `wakeup` the step is -3.8 to +1.5 mV over the corners
and crossings. With
these, `wakeup` from the power-down operating point gives settle_us 18.45 us at tt, slow_cold and
fast_hot, first hits at 11.57, 13.57 and 10.57 us, no false hit and no wrong early pulse
(`signoff sim signoff/channel.toml wakeup --corner C`, schematic CSA and bias with the extracted
trim DAC and discriminator). The tie logic uses 0.5 um devices, because minimum-length ones raised
the power-down current at fast_hot from 10.9 to 14.6 nA. What is left of the settling is the
difference between the fast-mode and slow-mode baselines under the 1 MHz train, about 7 mV at
tt: the fast servo averages every pulse and the slow filter clips them.

**Supply current alternated sign from step to step.** Trapezoidal integration rang on the supply
source's current. Fix: every run uses Gear integration (`method=gear` in the configuration).

**The datasheet's wake-up picture stopped being redrawn.** When the wakeup deck gained six
traces of its quiet channels in `wakeup_more.txt` (12c7485), the datasheet's reader still named
the 15 traces of before, so `make datasheet` stopped at that file (42 columns, 30 expected), and
the wake-up picture stayed the one drawn from the run on 99bb435. Fix: the reader names all 21
traces, and a unit test counts them against the deck's wrdata line.

## CSA

**The load mirror gave 2.8 uA instead of 5 uA.** W=5 outputs against a W=1 diode fell in
different narrow-width model bins. Fix: nf fingers of exactly the diode's W and L.

**The cascode was in triode at the 0.55 V baseline.** The booster's Vgs of 0.48 V left only 70 mV
across the cascode. Fix: a low-Vt booster device, which holds n1 at 0.34 to 0.39 V.

**The gain was 21 uV/e- with a 138 ns peaking time.** W=4 reset-pair and servo-pair gates added
about 50 fF to out. Fix: small pairs (W=0.6, L=1).

**The output crept after the rise, and the loop gain was low.** The plain pmos load limited the
open-loop gain to a few hundred, against a Ctot/Cf of 57. Fix: a low-Vt pmos cascode on the load,
biased from ibn.

**The booster loop had 41.5 degrees of margin.** A large booster gate loaded n1. Fix: the booster
device is 3/0.5.

**Wake-up failed with in clamped to vss in power-down.** The long bias mirrors then took about
10 us to settle. Fix: in is parked at vbl in power-down, and the mirror gate areas are smaller.

**The ENC estimate was 308 e-.** Noise of the ibn diode, amplified 20 times by the load mirror,
dominated. Fix: an RC filter on the load gate, held in power-down.

**The operating point failed at slow_cold.** nfet_01v8 at W=0.42, L=20 has no model bin at ss and
-10 C. Fix: L=15.

**Power-down current was 44 nA at fast_hot.** The low-Vt load cascode leaked. Fix: a standard-Vt
cut device below the load.

**A 0.56/0.42 width ratio gave a 1:1 sink.** Narrow-width effects. Fix: repeated units (3:2).

**The CSA loop bench refused its own loop gain.** With the CSA loop broken, the servo stayed closed
and swamped the input below 1 MHz. Fix: the bench holds sg through a 1 Tohm and 1 F filter, so
it follows so at DC only.

**The baseline spread by 11.5 mV sigma over mismatch.** The servo holds out at vbl plus its own
offset, and its 0.6 um2 low-Vt pair gave 11.3 mV of that, its 4 um2 mirror 2.0 mV (30 samples at
tt, each group in turn made large). Fix: a 32 um2 pair and an 8 um2 mirror, which leave 1.8 to
2.3 mV at every corner.

**The large pair slowed the CSA.** With its gate on out, the gain fell from 26.4 to 22.8 uV/e-, the
peaking time rose from 52 to 85 ns, and the time walk reached 61.7 ns at slow_cold. Fix: the pair
sees out through a pseudo-resistor, an nmos whose gate sits one replica Vgs (4 nA) above vbl, so
it is a few Mohm for small signals and passes at most 4 nA during a pulse. Fast mode shorts it.

**The filtered gate jumped by 50 mV when fast mode ended.** The tail node steps up by 0.1 V, and
the pair's gate capacitance coupled that onto the floating filtered gate, while the other gate
sat on vbl. Fix: the same filter on the vbl side, so the step is common mode.

**At 0 nA two of 30 samples sat 25 and 37 mV below vbl.** The reset pair's offset tipped If so far
that its vbl side carried more than the 5.3 nA sink, and the servo, which can only source, was cut
off. Fix: three sink units (8 nA).

**The leakage servo had 49 degrees of margin in fast mode.** The third sink unit raised the
servo's current and gain at 10 nA, and in fast mode the large pair loads out. Fix: twelve
fast-mode units instead of sixteen.

**The baseline wandered after wake-up.** In fast mode the servo settled, and when fast mode ended
the baseline stepped by 10 to 20 mV and slow mode took 10 to 20 us to remove it. The tail current
falls by 13 times, so the mirror gate rises by about 0.17 V and the tail node by 0.1 V, and the
charge for both passed through the pair and the mirror onto the 1.27 pF filter. Fix: the rising
fastb supplies that charge through 6.7 fF onto the mirror gate and 2.8 fF onto the filter. Without
a pulse train the step is now under 4 mV at tt and fast_hot.

**Switched sink units moved a mismatch sample's baseline after fast mode.** The sink gate's
fast-mode units, switched at their sources, left nsk where the nominal die puts it only if the
units matched. A DC check over 30 samples of the reset sink moved nsk across the end of fast mode
by 3.6 to 4.9 mV rms (extremes -10.7 and +14.2 mV), and nsg followed through its 4.6 us filter
after the servo had gone slow: on one 0 nA channel at tt nsg fell 6.5 mV over the 20 us after fast
mode, out fell 30 mV with it, and the slow servo took some 30 us to bring it back. Fix: the sink
diode and its 32 nA stay the same in every mode, so nothing switches at the end of fast mode, and a
strong replica precharges nsg during wake. `wake_spread` prints nsg's step across the end of fast
mode: -0.30 to +0.04 mV over 10 samples at tt (schematic, `signoff sim signoff/channel.toml
wake_spread --corner tt --samples 10` on 6786371).

**The servo filter preset sat on the 0 nA channel's need.** The preset gave about 5.2 nA against
a need of 5.07 nA at tt (4.89 and 5.18 nA at ss and ff), so under mismatch, with a need sigma of
1.4 to 1.8 nA, it left about half the samples on the weak side, where the loop is also slowest;
at fs, 1.8 V, 25 C the 0 nA train channel of `wakeup` fired on its early small pulse and settled
at 39.45 us. Fix: the preset diode is still rising when wake ends, and ends 14 to 89 mV under the
0 nA channel's enabled level on all 10 samples at tt (same run), where XMcs starts strong, but
in the clean-clone CI run on 8662d77 slow_cold sample 8 ended 8.6 mV above it (open); twice
its current put it 53 mV under on the nominal die and the fast servo's overshoot fired the 0 nA
channel on 1500 e-. `wake_spread_preset_0na` keeps it on that side on every sample.

**The servo did nothing for 1.25 us after wake, and a 0 nA channel wound up.** The servo's hold
switch is open in wake, which left the mirror's output node ota floating; it ran below the tail
node, starved the pair's other side and parked the mirror gate near vdd. When wake ended, the
gate's 80 fF took 1.25 us to come down, and meanwhile the 0 nA channel of mismatch sample 8 at tt
ran out to 0.07 V, the servo wound up, and fast mode ended with out 42 mV above its level; the
slow servo had not brought it back by 20 us, and the channel missed the 2500 e- and the first
3000 e- pulse (`wake_spread` at tt, on the merge of the power-down repairs). Fix: a minimum pmos
ties ota to the mirror gate in wake, so both halves sit at their working levels and the servo acts
as soon as wake ends. On the design with the fix, the 10 samples at tt make no false hit, no early
error and no miss, and answer the first 3000 e- pulse (same run as above).

## Discriminator and trim DAC

**A w-scaled pmos tail gave a ratio of 1.5 instead of 5.** The narrow-width threshold shift.
Fix: repeated unit instances.

**Standard-Vt input pairs ran out of headroom.** Their tails sat at 1.55 to 1.6 V, and at
slow_cold small hits were missed. Fix: low-Vt pairs with their bulks on their tails.

**The main stage was too slow on IB2 alone.** Fix: the boost is on at the crossing (since moved
past it, above).

**M5 at L=0.15 tripped late.** Its Vth is 0.78 V there. Fix: L=0.5.

**Power-down leakage was 18 nA at fast_hot.** The L=0.15 hit driver pmos. Fix: logic pmos at
L=0.35, giving 5.3 nA.

**The trim step was 3.44 mV with 83 kohm.** The unit sinks run at 41 nA. Fix: R_t of about 80 kohm.

**The trim DAC was read before it settled.** At codes 13 to 15 vthr read 2 to 15 mV below the
line through the lower codes, 1 us after each code change. A cut group's drains fell to vss, and
switching it back on kicked the shared gate line ilsb by up to 22 mV through the units'
drain-gate capacitance, which only the 40 nA diode restored. Fix: each group is steered to vth
when its bit is low, so its drains move only by the 50 mV between vth and vthr. `trimdac_tb`
now settles to a tenth of a step within 0.43, 0.52 and 0.34 us after any code change (tt,
slow_cold, fast_hot, schematic).

**The drawn discriminator was too slow.** On the first layout every device stood in one row of
246.6 um with a metal3 rail a net above it, and the extracted o1 carried 11 fF of wiring against
the 0.5 fF estimate. The rail from XMhs across the main pair to XM4 was 40 um long, and the rise
of every device under it to a higher rail crossed it. delay_large was 24.6 to 27.0 ns against 20
ns (`signoff run signoff/disc.toml`), and the channel's time walk was 67 ns. Fix: two rows
facing one rail channel, with the second stage right under the main pair, one strapped rise out
of M2a and M2b, well-net pads tied to their tap strips instead of the rails, vss below the lower
row and the first pair next to the main pair. On the extracted layout o1 carries 6.6 fF and
delay_large is 16.6 to 17.5 ns, but the time walk was still 53 to 57 ns.

**A 20 ke- hit lasted longer than 1 us on the extracted discriminator.** In `chain` at tt each
leakage run gave one hit of 1.05 us (20 ke-), against 0.84 us with the schematic. The CSA output
fell back through vthr at the same time in both, but o2 then took some 250 ns to rise to the
fire inverter's threshold. The 35 nA pull-up (XM6 at L=4) charged about 11 fF on the extracted
o2, against some 3 fF on the schematic. Fix: the pull-up is two copies of the ib2 diode, 140 nA,
which draws only while M5 is on. The 20 ke- hit now lasts 0.85 us at tt (extracted,
`signoff sim signoff/channel.toml chain --corner tt`), and the time walk did not change.

**The time walk was 53 to 57 ns on the extracted discriminator.** Near the threshold the boost is
still off, so the 770 nA static tail alone charged o1, which carries 6.6 fF of wiring, and the
13 fF of wiring on inp slowed the CSA output. With every extracted capacitor removed the walk
at fast_hot was 35.2 ns. Fix: 22 static tail units (1.54 uA) and empty tracks on either side of
the o1 and inp rails. The walk is now 44.4 ns at tt, 43.4 ns at slow_cold and 50.8 ns at fast_hot
(extracted, `signoff sim signoff/channel.toml timewalk`), so fast_hot still misses. More static
current does not help at fast_hot, because it also lowers the threshold at code 8 (1601 e- with
11 units, 1289 e- with 22, 947 e- with 30). n3 rises with the tail current while M5 trips at a
fixed o1, so M4 leaves saturation before the crossing and the stage trips below vthr (a static
trip of -6 mV at fast_hot in `disc_tb`). For the same reason a low-Vt M5 gave a walk of 48.4 ns at
fast_hot but a threshold of 1131 e-, and `chain` at fast_hot fired on the 1000 e- pulse.

**The time walk at fast_hot still misses on the extracted discriminator.** The timewalk bench
held vth fixed, so its threshold at code 8 lay anywhere from 1289 e- (fast_hot) to 1969 e-
(slow_cold). It now sets vth by bisection so that code 8 fires at half the 2000 e- pulses, as the
trim procedure leaves the channel, and then measures the walk. At 2000 e- the walk is 44.5 ns at
tt, 43.4 ns at slow_cold and 52.1 ns at fast_hot (extracted, `signoff sim signoff/channel.toml
timewalk --corner C`). At fast_hot the 2600 e- pulse crosses vthr 41.5 ns after the charge and
peaks at 85 ns, o1 takes until 70 ns to reach the trip of M5 near 0.7 V, and the boost never
starts, because the pulse goes only 18 mV past vthr while the onset is some 40 mV past it. So two
thirds of the walk is the CSA's own rise to the threshold and one third the main stage's slew.
The third attempt was a sensitivity study on the extracted fast_hot netlist, with vth set again
at each point. It found no change that meets the row without costing another one:

| Change on the extracted netlist | Walk at fast_hot |
|---|---|
| as drawn | 52.1 ns |
| low-Vt M5 | 50.5 ns |
| M5 three times wider, or at l=0.15 | 53.0 and 51.0 ns |
| ratio mirror 2:1 or 5:4 instead of 3:1 | 52.1 ns (the boost still does not start) |
| 11 or 33 static tail units instead of 22 | 55.6 and 54.4 ns |
| main pair at 75% or 50% of its area | 49.1 and 46.4 ns |
| low-Vt M5 and the pair at 75% | 47.6 ns |
| o1 wiring removed, or only its 2.0 fF to vss and 1.3 fF to inn | 45.9 and 49.5 ns |
| inp wiring removed | 47.1 ns |
| every extracted capacitor removed | 35.2 ns |

A smaller main pair widens the spread before trim, and at fast_hot the 15 steps cover only
about 3.8 sigma of it, so the pair was first kept. The fourth attempt took it to 12 um2 a side
(w=4 where it was 5.4, redrawn in the same ABBA run) and measured what that costs. The walk on
the extracted discriminator is 41.8, 41.0 and 48.4 ns (tt, slow_cold, fast_hot), and 49.5 and
47.7 ns at ff and 70 C with 1.7 V and passives low and with 1.9 V and passives high
(`signoff sim ... timewalk`). The shorter o1 and inp wiring of the narrower run gives more than
the study's 75% point. At fast_hot the discriminator's share of the spread before trim went
from 4.8 to 5.1 mV sigma and the spread from 244 to 258 e-. The 30 samples picked codes 3 to 11,
none at an end, and trimmed to 34.8 e- (`signoff sim signoff/channel.toml disp --corner
fast_hot`). `signoff run signoff/disc.toml` passes DRC and LVS, with the large-pulse delay at
13.3, 13.8 and 12.7 ns.

## Bias and injection

**Wake lasted 1.3 us instead of 200 ns.** iref alone took about 1 us to charge the mirror gate
line from vss. Fix: a 160 fF capacitor precharged to vdd and shared onto nref at enable.

**Mirror ratios set by width drifted by up to 14% over corners.** The kit's Vt shift depends on
width. Fix: every mirror is built from one repeated unit.

**Units at L=2 read about 10% high.** The outputs run at a higher drain voltage than the diode.
Fix: L=4 units and diode units 4% wider.

**Switch charge reached in as a 1475 e- peak-to-peak glitch.** The plate floats during the
break-before-make gap. Fix: a 41 fF ballast capacitor on the plate, which leaves about 290 e-.

**The injection bench read -73 and -142 e- with nothing switching.** Integrating the current of a
0 V source picked up numerical offset. Fix: the bench reads the charge from an ideal integrator.

## Threshold search

**Static trip points did not predict the 50% point of a pulse.** The first dispersion bench
searched on trip points from a slow ramp. A pulse must reach past its static threshold by 10 to
25 mV before the discriminator fires within it, and that overdrive grows with the threshold, so
one step of the DAC moves the 50% point by 131 to 166 e- against a static step of 110 e-
(nominal die at tt, bisection of the injected charge at codes 0, 4, 8, 12 and 15). Searched on
static trips, the trimmed 50% points of 30 samples at tt spread by 96 e- even with the codes at
0 and 15 left out. Fix: each sample's 50% point is bisected at code 8 through its inject block,
its static steps are mapped through the nominal die's pulse response (50% points at four
static thresholds), and the trimmed threshold is bisected at the code the search picks.

**The trimmed thresholds at fast_hot sat 640 to 1840 e- above the target.** The static run read
the CSA's charge gain from a 2000 e- pulse while code 8 and the starting vth put the threshold near
1400 e-, so on the nominal die the pulse fired the discriminator. The boost then coupled into the
CSA output and added about a quarter to the measured peak (78.8 mV against 62 mV on the samples,
which did not fire), so vcal was calibrated 25% high and every sample was trimmed against too large
a charge. Fix: vth is lifted by 0.2 V while the gain and injection pulses are read, so neither can
fire. Six samples at fast_hot then trimmed to 32 e- sigma (`signoff sim signoff/channel.toml disp
--corner fast_hot --samples 6`).

**The dispersion bench took about 3 CPU-minutes a sample.** With 90 samples it filled more than
30 minutes of CI on 8 cores by itself. Five sixths of the Newton iterations were in the charge
bisections, where every step reloaded the netlist, found its operating point by dynamic gmin
stepping (about 1300 iterations, since plain Newton does not converge on the channel from its
default start), and ran on for 0.6 us after hit had risen. Fix: the bisections start Newton
from the same die's static run through nodesets, alter vcal in place, stop a step once hit
rises, and search a bracket from what the run already knows at the same resolution, failing when
the answer lies outside it. The staircase holds a code for 0.8 us and fails when vthr has not
settled. A sample now takes 3.4 times fewer Newton iterations (the Run time of the dispersion
bench record).

**The idle bench fired at fast corners.** With a fixed vth, code 15 put vthr on the baseline at
ff, 1.9 V, 70 C with passives high, and hit rose to the rail while the supply current was read.
Fix: `idle` tunes vth on the nominal die as `disp` does, reads the margin of vthr above out, and
fails if hit rises.

**The vth search of `chain` landed on a wrong state at ff, 1.9 V, 70 C with passives high.**
`make crossings` gave 20 wrong decisions in `chain` there (11 missed, 4 false, 5 too long). Its
search set vth to 599 mV, where `wakeup` and `timewalk` found 631 mV. The channel was not at
fault. At that crossing the discriminator trips with out 15.7 mV below vthr and the charge gain is
21.1 uV/e-, so at 600 mV, the third step of the search, the 10 nA channel's baseline (551.9 mV)
already lay past the trip (vthr 567.2 mV). Each step starts from the enabled operating point,
where the blank hold latch (hold_n = not (blank or (hold and fire))) can come out either way. In
the search it came out set, so fire stayed high and hit stayed low through the 2000 e- pulse, the
step read as not firing, and the bisection went down and never came back. A one-off copy of the
search deck that saved fire, hold, o1 and n3 showed the same step at 600 mV, run after one at
650 mV, with fire high from the start, the latch clear and hit high, and o1 at 0.66 V against
0.75 V on n3, so M5 trips before o1 reaches the balance of the load mirror. At 599 mV the 0 nA
channel then held hit high for 15 us after blank, while the latch of the 10 nA channel kept its
hit low through the 3000, 10 k and 20 ke- pulses. Fix: a search step whose
discriminator output (fire, ahead of the blank gate) is high before the pulse counts as firing,
because its threshold lies below the baseline. `chain` now sets
630.76 mV there and makes no error (`signoff sim signoff/crossings/channel.toml chain --corner
ff_hot_passives_high`, schematic CSA, inject and bias with the extracted trim DAC and
discriminator). The searches of `wakeup` and `timewalk` and the model bench's tune still read hit
alone and were not changed.

**`idle` could not tune the nominal die at ff, 1.9 V, 70 C with passives high.** After it set vth,
the tune mapped the pulse response at codes 0 and 15, and at code 15 the nominal die fired at
every step of its bracket, down to 400 e- (10.17 mV of vcal). The open entry on code 15 below
gives the cause. That map serves only the trim prediction of `disp` and `full_trim`. Fix: `idle`
tunes vth alone, and reads 8.17 uA there with hit low (`signoff sim signoff/crossings/channel.toml
idle --corner ff_hot_passives_high`).

**`make test` failed on a fresh machine.** The `setup` target had no recipe, so pytest was missing
on a python3 without it. Fix: `setup` makes a virtual environment under build/ and installs
requirements.txt there.

**The full trim crashed at its first sample after the dispersion bench was sped up.** `make
full-trim` on b9b8ad6 stopped at once with no run: the Makefile's target did not build the
Verilog-A model that the configuration loads. Built by hand, each sample then tuned the nominal
die and would have stopped at its own static run, because `jorum_spark.full_trim` still called the
static run and the bisection as they were before `disp` got its ramp and brackets (the run was
stopped before the sample's static run, once the call was found while reading the code). No
unit test calls the full trim's main. Fix (25e4ae8): the full trim reads its sample through
`disp.read_sample`, the code that `disp` itself runs, and the target builds the model.

**`disp` found no 50% point on 3 of 90 samples in the clean-clone run on cd7c327.** tt sample 22
and slow_cold samples 22 and 25 fired at every step of the code-8 bisection, whose bracket is the
static run's threshold plus or minus 10 mV on the sample's own CSA output (vcal 56.8 to 78.1 mV
on tt sample 22), so their 50% points lie below it and the bench failed those samples. The
other 87 gave trimmed dispersions of 47.7, 53.2 and 43.8 e-. The samples are other dies than
in the runs that set the 10 mV, because the servo hold and the wake tie added devices to the
CSA. The bracket has to follow the sample's own response (a wider spread with the steps that
keep the resolution, or a second bracket when the first is exhausted). Fix: a sample's bisection
that misses its bracket now runs once more in the bracket of the same width beside it, on the
side the channel showed, and a second miss still fails the sample. The deck of tt sample 22,
rerun by hand in the environment of that CI run (`SPICE_USERINIT_DIR` and the sample's own header
and netlist), fired at every step of the first bracket, found its 50% point at code 8 at
1736.6 e- in the second, and trimmed to 2041.1 e- at code 6. In the clean-clone CI run on
8662d77, five of the 90 samples missed their first bracket; four found their 50% point in the
bracket beside it, and the fifth lay on the edge of the two (the entry on that case below).

**A sample's 50% point lay on the edge of two brackets.** In the clean-clone CI run on 8662d77
slow_cold sample 30 of `disp` fired at every step of its code-8 bracket (47.943 to 67.571 mV of vcal) and at no step
of the bracket beside it (28.315 to 47.943 mV), so the bench failed the sample although the two
bisections had closed in on the edge that they share. Fix: when the bracket beside points back,
the 50% point is taken between the intervals that the two bisections ended on. In the
clean-clone CI run on 427c7d0 every one of the 90 samples gave its 50% point; five took the
bracket beside, and one of them lay on the shared edge.

## Trim DAC layout

Figures in this section are from the extracted layout, `signoff run signoff/trimdac.toml`.

**The extracted DAC settled in 1.03 to 1.08 us, against 0.34 to 0.53 us on the schematic.** While
en is high the kick switch makes kick and ilsb one node, and the kick rail ran beside the s rail
of every bit for the length of the row, about 1 fF a bit. Each code change put 1 to 3 mV on the
gate line, and only the 40 nA reference diode took it off, over microseconds. Moving ilsb away
from the d0 rail alone (8.8 fF) changed nothing (1.09 to 1.11 us). Fix: the kick switches sit at
the right end of the row under the kick capacitor, and the rails run vss, ilsb, vdd, kick, en
before the bit nets, which gives 0.43 to 0.64 us.

**LVS found s0 joined to s1, and s2 to s3.** Mirroring every second slice put the two inverter
outputs face to face, and their rail segments overlapped. Fix: the pmos of a slice are placed in
the order Pe, Pi, Pn, so a slice ends on a vdd pad.

**The filter capacitor landed on top of R_t.** The generator places most devices with the lower
left corner of their bounding box at the cursor, but the 2 by 2 MIM array came out offset. Fix:
`place` reads the placed and the cell's own bounding box and moves the instance by the difference.

**The MIM generator drew 30 um for a 32 um plate.** It clamps each side to 30 um. Fix: four 16 um
plates in the netlist and the layout.

**Magic exits with 0 when its script fails.** A failed layout script would have left the old GDS
to be signed off. Fix: `make layout` removes the GDS first and fails if none comes back.

## Trim controller

**Noise on the injections ended the search one code too low.** The first controller kept the
largest code that fired on fewer than half of the 64 injections. With the 186 e- charge noise of
`ctrl_bench`, a pixel whose threshold at its right code lay less than about 60 e- above the target
still fired on 32 or more there about as often as not, and the search then ended one code lower,
more than one LSB above the target. On an early version of the channel model, three of the 24
drawn pixels of the model bench ended 190 to 214 e- above 2000 e- against an LSB of 180 e-. Fix:
the last test that kept its bit and the last that cleared one are at the result and at the code
above it, so the controller keeps both counts and moves to the code above when the sum of the two
is less than 64. Every pixel of the same run then ended within 91 e- of the target, and on the
merged model the drawn pixels end 88 e- below to 120 e- above it against an LSB of 154 e-
(`signoff sim signoff/channel.toml ctrl_bench --corner tt`, model).

**Two controllers that shared one d_cosim library corrupted each other.** The shim that vlnggen
links keeps the last value of each output in a static array, so with two instances loaded from
one file the second instance's outputs were compared with the first one's, and output changes
were lost (a 2-pixel digital deck returned code 4 instead of 7 for one of them). A second
d_cosim instance with the default irreversible=1 also made ngspice crash. Fix: each controller
loads its own copy of the library, and each d_cosim model has its own irreversible number.

## Trim controller flow

**The timing script stopped at its first corner option.** This OpenROAD names its corners scenes,
and report_worst_slack takes no corner option, so a script that loaded both corners in one
session and asked for each one failed with STA-0562. Fix: each corner is timed in an openroad
session of its own with only its own Liberty loaded.

**openroad crashed while counting fanout violations.** Called straight after the slack reports,
`sta::max_fanout_violation_count` stopped openroad with signal 11 in sta::CheckFanouts::check on
every try. Fix: the script runs report_check_types for max slew, capacitance and fanout first, as
the flow's own metrics report does, and the three counts then return.

## Channel model

Figures in this section are from `signoff sim signoff/channel.toml model --corner tt`, or from
the model bench's own fit replayed on the logs of such a run, as each entry says.

**The model's operating point failed with a singular matrix.** The second stage was first a
saturating integrator whose rate was a product of tanh clamps. At the initial guess both factors
saturated, its row had no derivative, and gmin and source stepping both failed. Fix: the second
stage is a first-order lag of a switched level, whose row always has its own conductance.

**The CSA's gain read 15% high with the threshold out of the way.** A 2000 e- pulse gave
29.2 uV/e- with vth 0.2 V above its working level and 25.3 uV/e- at it (one-off channel runs at
tt). The discriminator's main pair loads out, and its input admittance at 20 to 60 MHz depends on
how far vthr sits above out. An AC sweep of the extracted block gave 33 fF at 1 MHz and -1.8 uS
at 60 MHz at the working level, and 14 fF and -3.4 uS with vthr 0.77 V above out. Fix: the CSA is
fitted in the channel at the working vth, on the whole of the pulses that do not fire and on the
rise of those that do.

**A reset driven by the held charge fitted the pulses poorly.** The fit misfit was 1.5% of the
peak, and the 20 ke- pulse came out 29 mV high at 20 ns. Fix: the reset current follows out, as
the reset pair does. The misfit is now 1.25%.

**The leakage servo took 1% of a pulse's charge within 200 ns.** With a 20 us time constant the
high-pass that removes the DC leakage also drained each pulse at Q/tau, which steepened the
return by 3% at 20 ke-. Fix: 1 ms, which still removes the DC leakage of any bench, because the
operating point sets the servo.

**The model fired some 80 e- late with the slow-ramp trip.** With v_trip at the trip of the slow
ramp (-0.4 mV), the model's threshold was 2079 e- in the fit's replica and the delay at 2600 e-
came out 2.1 ns long. The transistor discriminator driven with the fitted CSA's pulses also fired
only between 2000 and 2100 e-, so the cause is the CSA fit, which runs 2 to 4% low near the peak
of pulses that pass vthr. A coupling of the first stage into out, which the discriminator does show, was
tried in the replica and did not fit: it needed some 30 mV a half swing to bring the threshold to
2000 e-, which put a 12 ke- pulse 12 mV high before its hit. Fix: v_trip is moved until the fitted
model fires at 2000 e-, where the transistors do. The delay error at 2600 e- is now 0.70 ns.

**The shipped model was 3.3 to 4.0 ns slow at the vth of use.** The model bench fitted its card
and compared it with the transistors in the same run, both taking vth from an ideal source at
the one vth where v_trip was fitted, so the thresholds agreed by construction, and the defaults
in `model/channel.va` were never run against the transistors. With vth, vbl and vcal through
1 kohm on both sides, the shipped defaults put the threshold 30.1 e- above the transistors' at
the datasheet's 0.625 V (1997.5 against 1967.5 e-) and 37.6 e- above at the vth that the trim
procedure sets with injections (0.62756 V, vcal 64.89 mV, 2117.9 against 2080.2 e-), and ran
3.29 and 3.99 ns slow at threshold + 600 e- and 1.16 and 1.48 ns slow at 20 ke-. The card that
the same run fitted agreed within 0.90 and 0.46 ns there, so the defaults were a stale fit, made
before later changes to the CSA (tau_rise 28.4 against 26.1 ns, t_second 1.82 against 2.37 ns,
v_trip -2.13 against -2.95 mV). Fix: the model bench runs both sides with the 1 kohm sources,
compares the fitted card and the shipped defaults at both vths, and holds the shipped model to
3 ns there in rows of its own; `make model-defaults` writes the card of a tt run into the model's
defaults. The shipped model now gives 0.90 and 0.46 ns, and the threshold within 3.8 and 0.0 e-
(`signoff sim signoff/channel.toml model --corner tt`; the figures before the fix are the same
comparison decks run with the old defaults on that bench's transistor runs). A first calibration
of vcal subtracted the held input's current before the edge from its charge after it, and read
68.78 mV, because the held input drifts by about 19 nA. It is now the difference of an edge at
100 mV and one at 0 V.

**The ib2 fault stopped the model bench instead of failing its row.** With one of the seven
ib2 units left out (the planted fault, on a copy of the tree), the bench's vth bisection ended
at 0.5016 V and the channel then fired at none of the check charges, so model_delay gave no
value. The second step of the bisection, vth 0.55 V, puts vthr 28 mV below the baseline, so the
comparator is high at rest. While fire is high the blank latch has two operating points, and
this one, found by true gmin stepping after dynamic gmin stepping failed, left hold set and hit
held low. The step read as a miss, the bisection walked down to the low end of its range, and
the delay runs at that vth landed in the same held state. On the design as drawn the same step
happened to land with hit high. The faulted channel itself works: its ib2 branch carries
60.7 nA against 70.8 nA (the operating point of a one-off copy of the bench's delay deck), and
code 8 fires at 2000 e- from vth 0.6241 V against 0.6253 V. Fix: each
step also reads `fire` over the 0.5 us before the pulse and counts as firing when it is high,
and the delay runs fail when it is high before a pulse. With the fault, model_delay is now
3.61 ns (transistor 66.53 ns against model 62.92 ns at 2600 e-), which misses the 3 ns limit.
Without it the figure stays 0.70 ns. Both figures come from `signoff sim signoff/channel.toml
model --corner tt -j 1`, with the discriminator and trim DAC extracted. The vth bisections of
`timewalk`, `chain` and `wakeup` still judge each step on hit alone and can meet the same held
state. Whether that is the cause of the open case at ff, 1.9 V, 70 C with passives high has not
been run.

## Open

**A new die's 0 nA channel ends fast mode 50 to 65 mV high.** XMpg, added to the CSA, moved the
mismatch draws of every device after it, so the samples of `wake_spread` in the clean-clone CI
run on 8662d77 are partly other dies than before. On sample 9 the 0 nA channel's out sat 65, 50
and 49 mV above its enabled level when fast mode ended (slow_cold, tt, fast_hot), above vthr, and
the slow servo took it down by only a few mV by 20 us. At slow_cold hit never rose and neither
3000 e- pulse was answered; at tt and fast_hot it made 4 and 3 false hits. Its preset ended
36 to 70 mV under the level, inside the range of samples that pass. A copy of the tt and
slow_cold decks with XMpg's gate tied to vss, which keeps every draw and takes XMpg out, gave the
same hits, so the die and not XMpg's action is the cause. At tt its out stayed at 0.1 to 0.35 V,
far under its level, from the end of wake until about 6 us after enable, against about 4.5 us
on sample 6, so the servo filter, slewing all that time from a preset 48.8 mV under its
level, overshot to 46 mV above it at 6 us after enable and was still 23 mV above it when fast
mode ended at 7.98 us (7.65 to 9.12 us over the tt samples, the spread of the fast timer). XMcs
then sourced too little, out ran high, and the slow servo moved the filter by only about 10 mV
in the next 13 us. The rows of this die, wake_spread_first_hit among them, are in the pending
list; a longer fast mode, or a limit on the filter's slew while out sits on a rail, was not
tried.

**Under the 1 MHz train of `wakeup` the threshold settles at about 40 us.** Since the settled
threshold is read from the enabled operating point on which vth is tuned, and no longer from the
last sample of the run, the train channels of `wakeup` settle at 40.45 us at tt and slow_cold
(`signoff sim signoff/channel.toml wakeup --corner tt,slow_cold,fast_hot` on 6786371, whose
fast_hot run ran out of time on a loaded machine), against 20 us. The cause is the deck's own 1 MHz train of 3000 e-, which
lowers the baseline by 11.4 to 12.4 mV (train_shift_mv), about 3.5 LSB, from that point, so the
threshold settles to the train's level and not to the enabled one. `rate` gives the same shift on
one channel from the enabled operating point (-11.41 mV at 1 MHz, -0.52 mV at 100 kHz, none at
10 kHz; `signoff sim signoff/channel.toml rate --corner tt --at period=1u,10u,100u` on 6786371).
The quiet channels of the same runs settle within 20 us. Holding the servo for a pulse's length
after each hit would take the rate out of the baseline, but a hit held high by a baseline above
the threshold would then freeze the servo that has to bring it back; it was not tried. The row
stays in the pending list, and the datasheet gives the baseline against the rate.

**On mismatch samples the quiet wake-up settles just after 20 us.** `wake_spread` puts the
threshold within one LSB of each channel's enabled level by 10.45 to 20.45 us, and a few samples
of each corner read 20.45 us, the first reading after 20 us (2 of 10 samples at tt on 6786371, and 3 of 10 at slow_cold and fast_hot on the variant named
below). Two things are left at
that time, read on the waveform of tt sample 3, and of slow_cold samples 8 and 9 of the variant
named below: a residue
of a few mV that the slow servo takes over from the hand-over at the end of fast mode and blank,
which it removes with a time constant of about 10 us and a small overshoot, and the shift of 2 to
3 mV that the 1500 and 2500 e- pulses at 15.5 and 16.5 us leave on the baseline for several us,
which is the rate effect of two hits. A copy of the deck of slow_cold sample 8, run by hand to
70 us, came within 0.5 mV of the enabled level only at about 43 us; it was made on a variant of
the design whose only difference is logic that acts while inj is high, which this deck never
raises. Three attempts are recorded: the sink units on in every mode, the mirror's output tied
to its gate in wake (both kept, above), and the servo pair's gates held from the end of fast mode
until blank falls in place of tying its inputs together, tried on copies of the decks of tt
samples 3 and 7 (the tie switches reused as the extra logic, so every mismatch draw stayed in
place): the late channel of each still read 20.45 us, so it was not kept. The row stays in the
pending list with its figure.

**At slow_cold the injection train moves the threshold by about one LSB.** The servo's gates are
held while inj is high and for about 0.6 us after it, and the datasheet said that a trim burst
therefore did not move the baseline. `train_tb` at slow_cold on 5 mismatch samples with vth
0.626 and 0.631 V (`signoff sim signoff/channel.toml train_tb --corner slow_cold --samples 5
--at vth_train=0.626,0.631`) shows otherwise. The threshold above the baseline fell by 0.4 to
2.2 mV over 40 injections and by 3.5 mV by the 25th on one sample, and returned part of the way
later. Near the 50% point that changes the count: one sample fired on none of the first 14
injections, the next 24, none of the next 14 and the last 12 (36 of 64), another only on the
13th to 18th. With vth 0.615 V, some 30 mV of overdrive, every sample fired on all 64. The
count of 64 at slow_cold therefore depends on the train, and a trim there can end on the wrong
code. The claim was withdrawn from the datasheet, and the case stays in the pending list under
the full trim; it is not mended.

**Mismatch samples still see some baseline shift under the injection train.** On the nominal die
the symmetric servo filter leaves -0.22 and -0.26 mV over 64 injections. On mismatch samples the
shift is a step that settles within the first 8 injections and then stays flat to the 64th, so it
is the periodic state of the servo under the train and not a drift that grows. The servo holds the
period mean of sx on sy, and sy keeps its mean on vbl within 0.02 mV, but the period mean of out
moves by -1.2 to +1.1 mV, so the filter from out to sx passes the positive and the negative pulse
of each injection unequally. Figures from `signoff sim signoff/channel.toml train_tb --corner tt
--samples 4 -j 2` and `--corner fast_hot`, schematic CSA with the extracted discriminator and DAC:

| Sample | tt, channel that fires | tt, channel 0.2 V higher | fast_hot, fires | fast_hot, 0.2 V higher |
|---|---|---|---|---|
| 1 | -0.71 mV (-24 e-) | -0.09 mV (-3 e-) | -0.19 mV (-8 e-) | +0.18 mV (+8 e-) |
| 2 | +0.28 mV (+10 e-) | +1.51 mV (+51 e-) | +0.45 mV (+19 e-) | +1.31 mV (+54 e-) |
| 3 | -0.08 mV (-3 e-) | -0.53 mV (-18 e-) | +0.21 mV (+9 e-) | -0.13 mV (-6 e-) |
| 4 | +0.45 mV (+15 e-) | +1.77 mV (+61 e-) | +0.58 mV (+25 e-) | +1.38 mV (+60 e-) |

The two channels of one sample are two instances with their own mismatch draws, so they are two
dies, and their different signs say nothing about the discriminator. To run the causes apart, the
decks were copied, shortened to 20 injections, and rerun with mismatch switched off in chosen
devices by a very large `mult` on their instances, which keeps every other draw in place (the kit
divides only the mismatch term by `mult`). A first set of copies ran without signoff's start-up
file, which changes the draws, so it holds three other dies (shifts of -1.35 to +0.85 mV). On
those, switching off the discriminator, the trim DAC or the injection block moved no channel by
more than 0.003 mV and the bias block by 0.08 mV, and firing did not matter: with both channels
at the same vth, or both 0.2 V higher, each channel kept its own shift within 0.06 mV. Switching
off the whole CSA brought every channel to -0.17 to -0.32 mV, the nominal figure. The second set
ran with signoff's start-up file and reproduces samples 2 and 4 of the table to 0.01 mV.
Inside the CSA, the shares are as follows (tt, mV):

| Devices with mismatch off | s2 fires | s2 higher | s4 fires | s4 higher |
|---|---|---|---|---|
| none | +0.28 | +1.51 | +0.45 | +1.77 |
| servo input filter and its replicas (XMrs*, XMrt*, XMrr, XMrrp, XMrp1 to XMrp5, XMrq) | +0.69 | +0.39 | +0.03 | +0.52 |
| reset pair, its tail, sink and fast-mode copies (XMfa, XMfb, XMft, XMdf*, XMfk*, XMfd*, XMfr*, XMfe*, XMrk, XMsb) | -0.05 | +0.74 | +0.24 | +1.03 |
| servo amplifier and its tails (XMlx, XMly, XMpx, XMpy, XMln*, XMlt, XMlf*) | -0.33 | +1.44 | +0.47 | +1.44 |
| input branch and load filter | +0.29 | +1.52 | +0.44 | +1.76 |
| compensation source | +0.28 | +1.51 | +0.45 | +1.77 |
| the whole CSA | -0.24 | -0.34 | -0.16 | -0.25 |

The filter and the reset pair add up: on s2 the higher channel loses 1.12 and 0.77 mV of its
1.85 mV excess to them. The reset pair (low-Vt, 0.6 um2 each, about 20 mV of Vt between the two
with the kit's 10.9 mV um) sits off balance at the baseline that the servo holds, so a positive
and a negative pulse return at different rates and with different areas.

One attempt at the filter is recorded. The filter's five low-Vt pmos (XMrsp, XMrsq, XMrtp, XMrtq
and the replica XMrrp) went from 0.42 by 1 um to 0.84 by 2 um, four times the area at the same
W/L, in copies of the shortened decks of samples 2 and 4 at tt. The shift grew instead, to +0.63
and +1.56 mV on s2 and +0.72 and +1.96 mV on s4 (fires, higher), and the charge gain fell by 1.2
and 1.7%, so the change was not kept. The filter's share therefore comes from its nmos devices,
or from how its pmos and nmos branches share the current, and not from the pmos Vt spread alone.
Not yet tried: the filter's nmos devices and the replica XMrr made larger, and a larger reset
pair, whose XMfb gate sits on out and costs load and time walk. No circuit was changed, so
`disp`, `enc`, `csa_loop`, `leak_loop` and `chain` were not rerun. The full trim (the full trim
record) showed the same order of shift, +2 to +25 e- at tt, -8 to +19 e- at slow_cold and +10 to
+38 e- at fast_hot, and at fast_hot two samples ended one code below the static search's pick, at
23 and 24 hits of 64.

The controller's own rule is not biased by half a step. It keeps the two codes whose counts
straddle 32 and takes the upper one when the sum of the two counts is under 64, which picks the
nearer threshold for any symmetric charge noise. `python -m jorum_spark.rule`, a replay of the
RTL's search on pixels spread evenly over the trim range, gives a mean trimmed offset of +0.011,
+0.007 and +0.014 LSB with 0.25, 1.0 and 1.6 LSB of charge noise (the ENC is 1.1 to 1.8 LSB at
the three corners), the residue of the tie at 64, which keeps the lower code. Only a noiseless
channel, whose counts are 0 and 64 and always tie, is biased, by +0.51 LSB. The fast_hot miss is
therefore the train's shift, which lowers the threshold during the counts, and not the rule.

Two more attempts hold the servo off the burst. The first, kept in the design, opens a switch
between each filter end and its pair gate (XMgx, XMgy, with half-size dummies) while inj is high
and for about 0.6 us after it falls, so the pulses of both edges never reach the pair. The second
also cut so from the mirror's output during that hold. On two slow_cold samples of `train_tb` the
second moved out by +81 and +108 e- on the channel that fires and +116 and +199 e- on the other,
because the mirror's output, left open, swings to a rail and gives its charge to so at release,
so it was taken out again. The first was judged on the full trim (`make full-trim` on f49cd09,
the full trim record): the six tt samples moved by -23.3 to +46.6 e- over the first 64
injections, against -32.5 to +32.8 e- without the hold on 25e4ae8, so on these populations the
hold does not make the shift smaller. Each sample is another die after a change of the netlist,
so only the spread can be compared. With the gates held for 0.6 us of every 2 us, the servo still
integrates for the rest of each period, and the shift is then set by what the filter and the
reset pair leave on out after each pulse, which the hold does not change.
The rerun of fast_hot on the same design had not finished its trims when this record was
written, and slow_cold was not rerun.

**The 2550 e- pulse after blank was missed at two crossings.** In `wakeup` at ss, 1.9 V, -10 C
and at ff, 1.9 V, 70 C with passives high, both channels missed the 2550 e- pulse 17 us after
enable, and at the first of them the threshold settled only at 23.45 us. The pulse peaked
56.5 mV above the baseline, and vthr sat 54.6 mV above it, against 39.2 mV in the enabled
operating point on which the deck tunes vth (a copy of the run's deck, rerun from that point
with single pulses, fired at 2200 and 2550 e- and not at 1800 e-). The difference is the deck's
own 1 MHz train of 3000 e-: every unipolar pulse drives the servo's input filter to its
saturated current for its width, and the servo then holds the period mean, which lowers the
baseline by 12.3 mV from the enabled operating point whether the channel fires or not (two
copies from that point with the train, vth at its working level and 0.95 V, gave -12.34 and
-12.35 mV after 29 us). With the low charge gain of passives high (20 to 22 uV/e-) this is as
much as the 550 e- between the pulse and the tuned 2000 e-, and the slow servo takes the shift
up only after blank falls, which is the late settling. Each pulse moves the servo by the same charge, so the
shift should scale with the rate, to about a hundredth at the 10 kHz of the specification (not
simulated). Fix: the circuit is
unchanged. `wakeup` has a third channel at 10 nA that sees only the two early pulses, and
its figures are own rows (`wakeup_quiet_early`, `wakeup_quiet_settle`): 0 errors and 16.45 and
14.45 us at the two crossings (`signoff sim signoff/crossings/channel.toml wakeup --corner
ss_cold_1v9,ff_hot_passives_high`), while the train channels keep their rows and their misses
there. The bench prints the train's shift (train_shift_mv, -11.8 and -11.1 mV there).

**At code 15 the nominal die sits within its noise of the trip at ff, 1.9 V, 70 C with passives
high.** `idle` there reads vthr 17.07 mV above out at code 15, and the discriminator trips with out
15.7 mV below vthr, which leaves 1.3 mV. The ENC there is 226 e-, about 4.8 mV rms on out at
21.1 uV/e-, so a nominal die left at code 15 would fire on its own noise. No trimmed channel sits
there, because a channel that trims to code 15 has a threshold some 1300 e- above the nominal
die's. The cause is the discriminator's static trip, which lies 16 mV below vthr at ff and 70 C
(15.7 mV with passives high, 16.1 mV at fast_hot, from the vth ramp of the nominal die in `idle`)
and near vthr at tt. vth takes up the offset at code 8, but with the low gain of passives high
the seven steps below code 8 (3.82 mV each) bring the static threshold down to 2.6 mV above the
baseline. For the same reason the response map of `disp` at code 15 cannot be bracketed there
(the channel fires on 400 e-), so `disp` would fail its tune at that crossing. `disp` was not run
at the crossings. The offset was not mended, and the case stays in the pending list.

**The CSA's phase margin fell to 58.6 deg at fast_hot with 400 fF.** In the clean-clone CI run
with the extracted discriminator and its 22 static tail units, `csa_loop` gave 58.6 deg against
55 deg, where the schematic discriminator with 11 units gave 68.8 deg. The row is met, but the
margin is small. Which of the two changes moved it was not run apart. With the main pair at
12 um2 the CI run on 15248be gives 61.5 deg there.

**The average discriminator current at a 10 kHz hit rate misses its stretch limit.** It is
1.746 uA on the model against 1 uA (`signoff sim signoff/channel.toml model --corner tt`).
Nearly all of it is the static current of the discriminator at rest, 1.746 uA in the model
bench's block run, because the 22 static tail units that the time walk needs draw 1.54 uA. The
dynamic bias adds only some 0.03 pC a hit. The row is a stretch goal and gates nothing.
