Design review
=============

The channel plan was reviewed before design by reading and hand calculation, and a second set of
cases was worked through the plan later, also without simulation. Each case below was then
checked with the shortest simulation that shows it. Cases R1 to R7 are from the first review,
S1 to S3 from the second, I1 to I4 were found while the blocks were wired into the channel, and
D1 to D9 come from a review of the first cut that measured it. C1 to C8 come from a review of the
trim controller's plan, worked through cycle by cycle before the controller was written. C9 and
C10 were found by the controller's benches, and the change that C9 led to was reviewed again in
the same way (C11). W1 to W6 come from a review of the channel against its conditions of use
(hours of power-down, a whole trim by the controller), which measured each case on the landed
design. P1 to P7 come from a review of the power-down work, which ran the wake-up on fixed-seed
mismatch samples and at more corners, and read the wake-up post-processor and the runs of the
dispersion bench. U1 and U2 come from a review that ran the first enable after the supply comes
up and the model at the vth of use, and U3 from the clean-clone CI run in which the mismatch
draws fell on other dies.
Figures are from the transistor schematic, or from the extracted trim DAC and discriminator
where a row says so, and name the bench that printed them. Where a row says
"CI run", the figure is from ``signoff run signoff/channel.toml`` over its three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - R1
     - After power-down with 10 nA flowing, ``in`` falls to the substrate clamp and only If
       recharges it, which takes 13 to 30 us at slow_cold, and hit is one long false hit.
     - Blocks wake-up and function
     - The csa holds ``in`` at vbl in power-down, so it never reaches the clamp. A wake switch
       still ties out to in for about 200 ns at enable, the servo then settles in its fast
       mode, and blank holds hit low until about 8.4 us after enable.
     - ``wakeup`` after 60 us of power-down, CI run: v(in) at enable 549.8 mV at every corner,
       first hit 8.5, 9.6 and 7.6 us (tt, slow_cold, fast_hot), 0 false hits. ``chain``
       counts false hits: 0 at every corner.
   * - R2
     - The reset pair carries the leakage by unbalancing, which moves the baseline by about
       37 mV at 10 nA.
     - Blocks function at another leakage
     - A separate servo sources 0 to 15 nA into ``in`` and keeps the pair balanced.
     - ``chain`` runs 10 nA and 0 nA channels side by side at every corner: 0 errors.
       ``csa_tb`` at tt: baseline 3.0 mV above vbl at 10 nA and 1.3 mV at 0 nA.
   * - R3
     - With res_xhigh_po and a fixed I_lsb the trim step moves too much over corners, so
       slow_cold quantises coarsely and fast_hot loses coverage.
     - Blocks dispersion at an extreme corner
     - R_t is res_high_po, about 80 kohm, with a 3.3 mV step at tt. ``disp`` tunes vth per
       corner on the nominal die.
     - ``trimdac_tb``: step 3.30, 3.65 and 2.92 mV (tt, slow_cold, fast_hot). ``disp`` prints
       lsb_e and whether the code ended at 0 or 15 for each sample: 2, 2 and 3 of 30 samples end
       there (CI run of the first cut, when dispersion was 119, 102 and 165 e-). After D1 to D5
       no sample ends at code 0 or 15, and dispersion is 43.0, 56.5 and 38.1 e- (CI run on
       15248be).
   * - R4
     - If = 20 nA gives a reset time constant close to the rise, and the discriminator gates
       were left out of the load, so the gain falls to about 0.54 q/Cf.
     - Degrades margin, and blocks dispersion with R3
     - If is 8 nA, and the benches load the CSA with the discriminator itself.
     - ``enc``, CI run, gain with the threshold held out of reach: 32.5, 26.2 and 39.7 uV/e-
       (tt, slow_cold, fast_hot). ``csa_tb`` at tt with 25 fF: 26.4 uV/e-, 53 ns to the peak.
   * - R5
     - At baseline the first pair's arm carries 50 to 70 nA, so K copies up to 1.4 uA into
       the main stage and the idle budget is lost.
     - Degrades idle, loses a stretch row
     - The first pair is ratioed so that the mirrored arm is off at baseline. In the channel
       the onset had to move past the crossing (I1).
     - ``idle`` at tt, code 15: 6.37 uA in all, 0.85 uA in the discriminator.
   * - R6
     - ngspice current sources are silent in .noise, so the leakage adds no shot noise and the
       ENC reads low.
     - Under-reports a binding figure
     - The detector model adds 2qI through a 2kT/(qI) resistor copied into ``in`` by a CCCS.
     - ``enc`` runs both in one deck, CI run: 211.2 e- with the element and 200.9 e- without
       at tt, 224.2 and 215.8 e- at fast_hot. The difference at tt, 65 e- in quadrature, is
       close to a hand value of 76 e- for 10 nA into a CR-RC response peaking at 50 ns.
   * - R7
     - A 2 um2 main pair gives about 6 mV of offset, over the budget that the trim range was
       sized for.
     - Degrades dispersion
     - The main pair is 4 um2 per device. The spread before trim is still well over budget.
     - ``disp`` prints thr_raw_e beside thr_trim_e at every corner. CI run, sigma before trim:
       473, 564 and 439 e- (tt, slow_cold, fast_hot), about twice the budget.
   * - S1
     - One wake signal both closes the out-to-in switch and selects the servo's fast mode.
       With the switch closed out sits at the input device's Vgs, not at vbl, so the fast
       servo integrates to a rail.
     - Blocks wake-up at some corners
     - Two signals: ``wake`` closes the switch for about 200 ns, and ``fast`` keeps the servo
       in its fast mode for about 6.4 us after it. The servo is held while wake is high.
     - ``bias_tb`` at tt: wake 180 ns, fast 6.44 us, blank 8.37 us. ``leak_loop`` includes
       fast mode at 10 nA: worst margin 64.6 deg over the CI run. ``wakeup`` as in R1.
   * - S2
     - The controller bench has no noise, so every injection hits or every one misses, and a
       controller that decides at 1 hit or at 64 instead of 32 picks the same codes.
     - Hides a logic fault
     - ``ctrl_bench`` adds fixed-seed Gaussian charge noise, with the simulated ENC (186 e-) as
       sigma, to every injection, and judges each code by the pixel's own noiseless 50% point.
       A planted fault decides at 64 hits.
     - ``ctrl_bench`` (model): 0 of 35 pixels fail, and 27 fail with the planted fault.
   * - S3
     - Power-down leaves the iref branch undefined. If the periphery keeps sourcing iref and
       the channel carries it to vss, the power-down limit is lost while a vdd-only figure
       reads 50 nA.
     - Blocks power-down
     - The bias block opens its reference branch in power-down, and the periphery's source,
       modelled as a pmos mirror on its own supply, then rises to its rail. ``pd`` adds the
       current entering through iref, vth, vbl and vcal. The reference restarts at enable
       through a precharged kick capacitor, inside the wake-up time.
     - ``pd``, CI run: 10.6 nA at fast_hot, of which 0.005 nA through iref. The planted fault
       ``bias_reference_always_on`` leaves the reference switch closed and reads 100.8 to
       111.5 nA, which fails the row at every corner.
   * - I1
     - In the channel, the boost onset about 5 mV above the baseline let the tail step couple
       through M1's gate into the CSA output, and the pair regenerated: hits on 1000 e-, and
       under mismatch an apparent gain of up to 240 uV/e- at fast_hot.
     - Blocks function and dispersion
     - The M12 arm is mirrored three times into the M11 node, putting the onset about 30 mV
       past the crossing, and the first pair is 4 um2 per device.
     - ``disp`` at fast_hot, 30 samples: no sample regenerates, against 8 with a ratio of
       1.5 and 1 with a ratio of 2. ``chain`` 0 errors at every corner.
   * - I2
     - A clipped 20 ke- pulse made the servo slew, which moved the baseline 20 mV for several
       microseconds and lost the next 3000 e- injection.
     - Blocks function
     - The servo's slow-mode tail is 4 nA.
     - ``chain`` at tt: the injection 2 us after the 20 ke- pulse is detected.
   * - I3
     - At the end of a hit the boost turns off, the tail step kicks the CSA output down, and
       its recovery crossed the threshold again: two hits on one pulse at fast_hot.
     - Blocks function at fast_hot
     - About 35 nA into o1 while hit is high gives the main stage some 8 mV of hysteresis.
     - ``chain`` at fast_hot: 20 ke- gives one hit of 810 ns, against two hits before.
   * - I4
     - The trim DAC's unit gates recharge from vss at 40 nA after power-down, so vthr took
       about 8 us to settle.
     - Degrades wake-up
     - A capacitor precharged to vdd is shared onto the gate line at enable.
     - ``wakeup`` at tt: vthr within 2 mV of its final level 2 us after enable, and within
       1 mV after 3 us.
   * - D1
     - The spread before trim (CSA baseline 9.6 mV and discriminator trip 9.1 mV sigma) was wider
       than the 15 trim steps, so samples ended at code 0 or 15.
     - Blocks dispersion
     - The servo pair is 32 um2 behind a pseudo-resistor filter, and the main pair 16 um2 a side
       (12 um2 since the fourth attempt on the time walk, D6).
     - ``disp``, 30 samples a corner, per-sample shares: baseline 2.4, 2.3 and 2.6 mV, trip 4.9,
       4.8 and 4.8 mV sigma (tt, slow_cold, fast_hot, schematic discriminator). CI run on the
       extracted discriminator: spread before trim 254, 298 and 244 e-, no sample at code 0 or
       15, dispersion after trim 42.5, 47.7 and 45.8 e-. Second draw (seed 2): 41.6, 48.4 and
       40.9 e-. CI run on 15248be, with the 12 um2 pair and the nearer-code search: spread
       before trim 268, 317 and 258 e-, no sample at code 0 or 15, dispersion after trim 43.0,
       56.5 and 38.1 e-.
   * - D2
     - The DAC was read before it settled, because a cut group kicked the unit gate line.
     - Blocks dispersion
     - Off groups are steered to vth.
     - ``trimdac_tb``: settled to a tenth of a step in 0.53, 0.64 and 0.44 us on the extracted
       DAC (``signoff run signoff/trimdac.toml``).
   * - D3
     - vcal was fixed, so the trim target was not 2000 e- at the extreme corners.
     - Misstates dispersion
     - ``disp`` calibrates vcal on the nominal die at each corner against 2000 e- of detector
       charge. The gain and injection pulses are read with vth lifted by 0.2 V, because a hit on
       the calibration pulse coupled the boost into the CSA output and read the gain 25% high.
     - ``disp``, CI run, 30 samples a corner: trimmed 50% points from 1978 to 2212 e- at every
       corner. At fast_hot the dispersion went from 309 e- to 45.8 e-. CI run on 15248be: 50%
       points from 1894 to 2102 e-, mean 1987, 1987 and 2021 e-.
   * - D4
     - An ideal source stood between the CSA output and the discriminator in the dispersion bench.
     - Breaks the rule on ideal elements
     - The trip is reached through vth, the bits and the inject block only.
     - ``benches/disp_circuit.spice`` has no source between blocks.
   * - D5
     - Static trips stood for the dynamic threshold.
     - Misstates dispersion
     - Each sample's 50% point at code 8 is bisected, its static steps are mapped through the
       nominal die's pulse response, and thr_trim_e is bisected at the picked code.
     - ``disp``: one DAC step moves the 50% point by 131 to 166 e- against 110 e- static (nominal
       die at tt).
   * - D6
     - Time walk was 45.5 ns at slow_cold before any layout.
     - Degrades timewalk
     - The main tail idles at 1.54 uA (22 units) and the first pair at 70 nA, the main pair is
       12 um2 a side, and the drawn discriminator has two rows around one rail channel with the
       second stage under the main pair. The bench now sets vth so that code 8 fires at 2000 e- before it measures.
     - ``timewalk`` on the extracted discriminator, CI run: 44.5, 43.4 and 52.1 ns (tt,
       slow_cold, fast_hot) with the main pair at 16 um2 a side, missed at fast_hot after three
       attempts. The fourth attempt took the pair to 12 um2 a side: 41.8, 41.0 and 48.4 ns
       (``signoff sim ... timewalk``, and the same in the CI run on 15248be), and 49.5 and
       47.7 ns at the two ff crossings, with the spread before trim at fast_hot at 258 e- and no
       sample at code 0 or 15.
   * - D7
     - ``make test`` failed on a fresh machine without pytest.
     - Blocks CI on a new machine
     - ``setup`` makes a virtual environment under build/.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - D8
     - The idle bench fired at fast corners with a fixed vth.
     - Misstates idle
     - ``idle`` tunes vth on the nominal die and fails if hit rises.
     - ``idle`` at tt: 7.14 uA with the pin currents, vthr 17.8 mV above out at code 15.
   * - D9
     - A pulse just before blank fell gave a late hit; the baseline settled slowly after enable.
     - Degrades wake-up
     - blank is released only once the comparator output is low.
     - ``disc_tb``, 30 samples at tt: hit stays under 0.2 mV while fire is high at the release.
       ``wakeup`` prints settle_us, 17.5, 22.5 and 19.5 us in the CI run, which stays open in
       the failure notes.
   * - C1
     - A pixel whose right code is 0 is never tested at code 0, so a result of 0 cannot tell a
       trimmed pixel from one whose threshold is below the target even at code 0.
     - Blocks function for those pixels
     - A result of 0 gets one more settle and 64 injections at code 0, and ``underrange`` is
       set when 32 or more fire.
     - Sequence testbench (``tests/test_trim_ctrl.py``): 31 hits at code 0 ends at code 0 with
       underrange low, 32, 63 and 64 hits at code 0 end with it high, in 6506 cycles.
   * - C2
     - A start pulse during a trim restarted the search but left the count, the timers and inj
       where they were, so the next bit was decided on a mixed count.
     - Blocks function
     - Only the idle state reacts to a start edge.
     - Sequence testbench: two start pulses during a trim leave its code unchanged.
   * - C3
     - With start held high through a reset, synchroniser flops that reset to 0 see a rising
       edge after release and begin a trim that nobody asked for.
     - Blocks the abort
     - The start synchroniser and its edge flop reset to 1.
     - Sequence testbench: start held high through a reset begins no trim.
   * - C4
     - A hit still high when the catcher's clear is released makes no new edge, so a pixel with
       hit stuck high counts no hits and ends at code 15.
     - Blocks function where hit stays high
     - Each injection counts the catcher's output or the hit level, each through its own two
       flops, sampled once.
     - Sequence testbench: hits 1.95 us wide and hit stuck high are counted once an injection,
       and a stuck hit ends at code 0 with underrange high.
   * - C5
     - The plan sampled the count at 800 ns, but the synchroniser makes the real cut-off 600 ns.
     - Degrades margin
     - The count is sampled on the edge where inj falls (1 us), so a hit up to about 800 ns
       after inj is counted.
     - Sequence testbench: hits 550 ns after inj are counted.
   * - C6
     - A trim started with en would inject while blank holds hit low and the baseline settles.
     - Degrades margin by one step
     - The datasheet's procedure waits at least 25 us after en before the start.
     - The wake-up figures in ``wakeup`` (settle_us up to 22.5 us in the CI run).
   * - C7
     - For a few clocks after start, done still shows the last trim, and a start pulse shorter
       than a clock can be lost.
     - Cosmetic
     - The datasheet asks for start high and low for at least two clocks, and to wait for busy.
     - Sequence testbench: three-clock start pulses.
   * - C8
     - The search keeps the largest code that fires on fewer than half, so the trimmed
       threshold sits half a step above the target on average.
     - Cosmetic, an offset that vth can absorb
     - Stated in the datasheet's trim procedure. Since C9 the search ends on the nearer of the
       two codes on either side of the 50% point, which removes the offset.
     - ``disp``: mean trimmed threshold 2053, 2068 and 2104 e- (CI run, before C9), and 1987,
       1987 and 2021 e- after it (CI run on 15248be).
   * - C9
     - With 186 e- of charge noise on each injection, a threshold less than about 60 e- above the
       target at the right code still fired on 32 or more of 64 about as often as not, and the
       search ended one code lower, more than one LSB above the target.
     - Fails ``ctrl_bench`` (3 of 24 drawn pixels, model)
     - The controller keeps the counts of the last test that kept its bit and of the last that
       cleared one, which are the result and the code above it, and takes the code above when
       their sum is less than 64. ``disp`` replays the same step on its noiseless points.
     - ``ctrl_bench``: the drawn pixels end 88 e- below to 120 e- above 2000 e- (LSB 154 e-,
       model). The planted half-count fault makes 27 of 35 pixels fail.
   * - C10
     - The controller's own train of injections, 2 us apart, lifts the CSA baseline by 2 to
       3 mV. The negative excursion at the falling edge of inj returns more slowly than the
       positive one, which is the likely cause. The channel is trimmed against a threshold that
       sits lower than the one that a single hit meets.
     - Degrades the trimmed threshold by about 100 e- at tt
     - None yet. A longer injection period should reduce the shift, and has not been run.
     - ``make full-trim`` (transistors at tt, four samples): out rises by 74 to 102 e- over the
       first 64 injections, and the samples end 78 to 120 e- above the target, within one LSB.
       Before the narrower main pair, one sample ended 1.3 LSB high and failed.
   * - C11
     - Since C9 a channel can end at code 15 by the nearer-code step from 14 (0 hits at 14 and 40
       at 15), which reads the same as a channel whose threshold is still above the target at
       15. The documents said that code 15 always meant the latter. The step itself was worked
       through every result from 0 to 15, ties, stale counts, a reset in the middle and the
       code-0 check, in a testbench of 144 cases, and was found sound.
     - Degrades margin (the over-range reading is lost)
     - The datasheet and the block notes say that code 15 alone is ambiguous, and the datasheet
       tells you to count 64 injections at code 15 to tell the cases apart. A flag like
       underrange was not added.
     - Reading of the datasheet and the block notes; ``ctrl_bench`` judges pixels beyond code 15
       only at code 15.
   * - W1
     - After hours of power-down every node that a capacitor held has drifted. Run from the
       power-down operating point, the old ``wakeup`` gave no hit in 60 us at slow_cold with
       10 nA, and 46.5 us at tt with 0 nA. The sink gate nsg started at 0 V, the load gate
       filter far from its level, and the servo filter ``so`` near vdd/2, up to 0.2 V off.
     - Blocks wake-up in use
     - No node relies on a capacitor across power-down. A replica of the sink diode charges nsg
       during wake and unit copies finish it in fast mode, fast mode shorts the load gate
       filter, ``so`` is parked at vss and preset during a 2.1 us wake by a diode of 16 units
       of the compensation source, and fast mode and blank end at 8.6 and 11.3 us at tt.
     - ``wakeup`` now starts from the power-down operating point with a 10 nA and a 0 nA
       channel: first hit 11.6, 17.6 and 11.6 us, 0 false hits (tt, slow_cold, fast_hot,
       ``signoff sim signoff/channel.toml wakeup --corner C``, before the CI run).
   * - W2
     - Blank fell at 7 to 10 us while the threshold settled within one LSB only at 16.5 to
       25.5 us, so hits were counted about 300 e- low at two crossings.
     - Misstates the threshold after wake-up
     - The servo pair's inputs are tied together from the end of fast mode until blank falls,
       so a pulse on out at the exit no longer stays on the filter node, and the sink diode's
       fast-mode units are switched at their sources, so the exit no longer kicks the sink gate.
       The fast-mode bypass still averages a dense train, which leaves about 7 mV between the
       fast-mode and slow-mode baselines at tt under one pulse a microsecond.
     - A settling row of the project's own (``wakeup_settle``, at most 20 us) and a 1450 e-
       and a 2550 e- pulse 16 and 17 us after enable in ``wakeup``, and after the second
       wake-up in ``chain``: settling 18.45 us at tt, slow_cold and fast_hot, no early pulse
       decided wrong (``signoff sim signoff/channel.toml wakeup --corner C``). At the crossings
       settling is 23.45 us at ss, 1.9 V, -10 C, and the 2550 e- pulse is missed there and at
       ff, 1.9 V, 70 C with passives high; both stay in the pending list. Their cause is the
       deck's own 1 MHz train of 3000 e-, which lowers the baseline by 10.5 to 12.4 mV from
       the enabled operating point on which vth is tuned (train_shift_mv), whether the channel
       fires or not. A third channel at 10 nA that sees only the early pulses makes two more
       own rows: no early error and settling at 10.45, 18.45 and 15.45 us (tt, slow_cold,
       fast_hot, CI run on 99bb435), and no early error and 14.45 to 18.45 us at all four
       crossings (``make crossings`` on 2a9e76e).
   * - W3
     - The servo's input filter was one nmos pseudo-resistor, which saturates when out rises
       and conducts exponentially when it falls, so it rectified the falling edge of every
       injection: a 64-injection train lifted the baseline by 3.2 mV (109 e-) at tt.
     - Misstates the trimmed threshold by about 100 e-
     - A filter of an nmos and a pmos in series, in parallel with a pmos and an nmos, each at
       the 4 nA replica current, which is odd about vbl and saturates near 6.5 nA both ways.
     - ``train_tb`` at tt: the shift over 64 injections fell to -0.22 mV. ``make full-trim``,
       four samples a corner (460d90a and fc5fec1): mean offsets -0.255, -0.268 and +0.543 LSB
       (tt, slow_cold, fast_hot), every sample within one LSB. Six samples a corner on the
       current design (25e4ae8): mean offsets -0.039, -0.145 and +0.274 LSB, so every corner
       lies within 0.3 LSB on average, but fast_hot sample 5 ended 1.159 LSB high (a train
       shift of 48.7 e- and a tie of 26 and 38 hits settled on the lower code), and stays in
       the pending list. ``train_tb`` on four samples puts the remaining shift in the CSA's own
       mismatch (the filter and the reset pair), and a replay of the controller's rule under
       charge noise (``python -m jorum_spark.rule``) shows no bias in the rule.
   * - W4
     - ``chain`` held vth fixed, so its threshold fell under 1000 e- at ff, 1.7 V, 70 C with
       passives low, and the open crossing case blamed the bench.
     - Misstates the function at a crossing
     - ``chain`` and ``wakeup`` set vth so that code 8 fires at 2000 e- on the nominal die, as
       ``timewalk`` does. Every vth search (``chain``, ``wakeup``, ``timewalk``, ``model``) counts
       a step whose discriminator is tripped before the pulse as firing, because the blank hold
       latch can keep hit low through the pulse and sent the search of ``chain`` to 599 mV at
       ff, 1.9 V, 70 C with passives high. ``idle`` tunes vth alone.
     - ``chain``: 0 errors at tt, slow_cold and fast_hot, and at ff, 1.9 V, 70 C with passives
       high, where it gave 20 before (``signoff sim signoff/crossings/channel.toml chain
       --corner ff_hot_passives_high``); ``idle`` tunes there at 8.17 uA. The nominal die at
       code 15 sits within its noise of the trip at that crossing, which stays in the pending
       list. ``make crossings`` was not rerun.
   * - W5
     - ``ctrl_bench`` drew its pixels from 254 e- of spread and 186 e- of noise, from an older
       run, against 317 e- and 201 e- at the worst corners of the CI run on 15248be.
     - Under-tests the controller
     - The worst figures, rounded up, with the run named beside them: first 320 e- and 210 e- from
       15248be, then 360 e- and 210 e- from the clean-clone CI run on 577a48f (356.04 e- at
       slow_cold, 207.0 e- at fast_hot).
     - ``ctrl_bench``: 0 of 35 pixels fail with 320 e-, and 0 of 35 with 360 e- (``signoff sim
       signoff/channel.toml ctrl_bench --corner tt``, on the Verilog-A model, commit 74eebd0 with
       the new figures).
   * - W6
     - The nodes held on capacitors across power-down, fast mode, blank or a code change were not
       listed, so a mode change could start one at a level that no bench tried.
     - Hides the cases of W1 and W2
     - Every such node is listed in the block notes with its level, its power-down state, what
       restores it and the bench that starts it at its worst level.
     - Reading of the netlists; ``wakeup`` from the power-down operating point.
   * - P1
     - ``wakeup`` on fixed-seed mismatch samples at tt: one sample's quiet 10 nA channel stepped
       its baseline 40 mV up as blank fell, gave one 12 us false hit and missed the 2550 e- pulse;
       no sample settled within 20 us, and one woke at 45.6 us. The sink gate's fast-mode units
       handed over with 3.6 to 4.9 mV rms on nsk, and nsg followed after the servo had gone slow.
     - Blocks wake-up on real channels
     - The sink diode and its current stay the same in every mode, so no unit switches at the end
       of fast mode. On the new short deck a 0 nA channel at tt also wound the servo up, because
       the mirror's output node floated in wake; a minimum pmos now ties it to the mirror gate in
       wake. A short deck, ``wake_spread``, wakes quiet channels at 10 and 0 nA from the
       power-down operating point, each with its own vth tuned as ``wakeup`` tunes it, on 10
       fixed-seed mismatch samples at every CI corner, with six rows of the project's own.
     - ``wake_spread``, 10 samples at tt on 6786371: no false or long hit, no early error and no
       miss, the first 3000 e- pulse answered on every sample (19.55 to 19.56 us), and the
       threshold settled by 12.45 to 20.45 us (2 samples over 20 us). Slow_cold and fast_hot were
       run on a variant that differs only in logic that acts while inj is high: the same, with 3
       samples each over 20 us.
       nsg moves -0.30 to +0.04 mV across the end of fast mode on the 10 samples at tt
       (``signoff sim signoff/channel.toml wake_spread --corner tt --samples 10`` on 6786371).
       The settling row misses and stays in the pending list with three recorded attempts.
   * - P2
     - The servo filter preset gave 5.2 nA against a 0 nA need of about 5.07 nA at tt, so under
       mismatch it erred to the weak side for about half the samples; at fs, 1.8 V, 25 C the 0 nA
       channel fired on 1450 e- and settled at 39.45 us. No quiet 0 nA channel was judged.
     - Blocks wake-up at 0 nA
     - The preset diode, at 5 nA a finger, is still rising when wake ends, so it ends under the
       0 nA level on the strong side; the block notes say so. ``wakeup`` and ``wake_spread`` each
       have a quiet 0 nA channel, and ``wake_spread_preset_0na`` prints the preset against each
       sample's own enabled level.
     - ``wake_spread_preset_0na``: -89.4 to -13.9 mV at tt (6786371), -74.5 to -3.8 mV at
       slow_cold and -119.5 to -38.6 mV at fast_hot (the variant). In the clean-clone CI run on
       8662d77, slow_cold sample 8 ended 8.6 mV above its level, and slow_cold sample 7's 10 nA
       channel fired on the 1500 e- pulse; both are in the pending list. In ``make crossings`` on
       f49cd09, ``chain``'s 0 nA channel still fires on the 1500 e- pulse after a wake-up at fs,
       1.8 V, 25 C (pending), and ``wakeup`` ran out of its time at every crossing, so the wake-up
       rows there are not measured (pending).
   * - P3
     - ``jorum_spark/wakeup.py`` dropped the train's misses, accepted a final threshold 5 to
       200 mV above the baseline, and took the last sample as the final value.
     - Passes a dead or slow channel
     - The train's misses after the first hit are a row (``wakeup_train_misses``, at most 0); the
       final threshold must lie 25 to 100 mV above the baseline, and it is read from the enabled
       operating point that the vth search solves.
     - ``wakeup`` at tt and slow_cold on 6786371: no train miss, false hit or early error on any
       channel; the train channels settle at 40.45 us against the enabled level, because of the
       train's own baseline shift (pending).
   * - P4
     - The controller's 64 injections 2 us apart moved a mismatch sample's baseline by -76 to
       +49 e-, and one fast_hot sample ended 1.16 LSB high.
     - Misstates the trimmed threshold
     - The servo pair's gates are held while inj is high and for about 0.6 us after it, so the
       pulses of both edges do not reach the pair. Cutting so from the mirror during the hold as
       well was tried and not kept: +81 to +199 e- on two slow_cold samples of ``train_tb``.
     - ``make full-trim`` on f49cd09 (the full trim record): the six tt samples moved by -23.3 to
       +46.6 e- over the first 64 injections, against -32.5 to +32.8 e- without the hold, so the
       hold did not make the shift smaller on these samples; all six lie within one LSB, +0.006 LSB
       on average.
       The fast_hot rerun had not finished when this table was written, and slow_cold was not
       rerun, so ``full_trim_fast_hot`` stays in the pending list with three recorded attempts.
   * - P5
     - ``disp`` tuned the nominal die in one sample's run and every other sample read the
       tuning from a file beside the run folders, so runs shared results.
     - Breaks run independence
     - Every sample tunes the nominal die in its own run folder, in two decks in place of five:
       the static run, then one deck that bisects vth at code 8 from the static run's bracket
       and the charge at codes 0 and 15 under the tuned vth. A bisection that misses its
       bracket runs once more in the bracket beside it, and a 50% point on the edge of the two
       is taken there.
     - ``disp`` in the clean-clone CI run on 427c7d0: every one of the 90 samples gave its 50%
       point, trim codes 3 to 13, trimmed sigma 52.1, 51.3 and 45.2 e- and untrimmed 326, 379 and
       311 e- (tt, slow_cold, fast_hot), 235 CPU-minutes of simulation for the 90 samples. Five
       samples missed their first bracket and found the point in the one beside it, one of them
       on the edge that the two brackets share.
   * - P6
     - The early pulses after blank were 1450 and 2550 e-, easier than the 1500 and 2500 e- asked.
     - Eases an own gate
     - 1500 and 2500 e- in ``wakeup``, ``wake_spread`` and ``chain``'s wake-up pulses.
     - ``wakeup``: no 1500 e- pulse fired and no 2500 e- pulse was missed at tt, slow_cold and
       fast_hot, on the train and the quiet channels (the clean-clone CI run on 8662d77);
       ``wake_spread`` in that run: early errors on sample 9 at every corner and on slow_cold
       sample 7 (U3, pending).
   * - P7
     - A 3000 e- pulse 0.5 us after a 20 ke- one merged into the first hit, and a 1 MHz train
       lowered the baseline by 11 to 12 mV; the datasheet stated neither.
     - Unstated limit of use
     - Two benches, ``rate`` (a 3000 e- train at a set period) and ``deadtime`` (3000 e- at a set
       delay after 20 ke-), with no row; the datasheet gives their figures with the run.
     - ``rate`` at tt on 6786371: the baseline moves by 0.00, -0.52 and -11.41 mV at 10 kHz,
       100 kHz and 1 MHz, with no miss. ``deadtime`` at tt on 6786371: the 3000 e- pulse is
       merged at 0.5 and 0.75 us and answered from 1 us on; the 20 ke- pulse is 0.84 us over
       threshold.
   * - U1
     - After a supply ramp with en low, XCpl holds the CSA load gate at vdd, and the first
       enable hits at 88.5 us (tt).
     - Misses a binding row
     - XMpg parks pl at vss while en is low.
     - ``powerup``: 11.57, 13.57, 10.57 us; 5 samples a corner, at most 14.57 us.
   * - U2
     - With vth, vbl and vcal through 1 kohm, the shipped model's defaults run 3.3 and 4.0 ns
       slow at the datasheet's and the trimmed vth; the bench compared only its own fit.
     - Misses a binding row
     - Defaults rewritten from the tt fit; rows hold the shipped model at both vths.
     - ``model`` at tt: 0.90 and 0.46 ns.
   * - U3
     - Sample 9's 0 nA channel leaves fast mode 49 to 65 mV high; docs gave older dies.
     - Misses own rows
     - None yet; docs give current figures.
     - ``wake_spread``, 8662d77: false hits at tt, fast_hot; no hit by 21.5 us, slow_cold.
