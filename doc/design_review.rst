Design review
=============

The channel plan was reviewed before design by reading and hand calculation, and a second set of
cases was worked through the plan later, also without simulation. Each case below was then
checked with the shortest simulation that shows it. Cases R1 to R7 are from the first review,
S1 to S3 from the second, and I1 to I4 were found while the blocks were wired into the channel.
Figures are from the transistor schematic and name the bench that printed them. Where a row says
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
       there (CI run). Dispersion is not yet met: 119, 102 and 165 e-.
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
     - The controller is not built yet. Its bench must add fixed-seed Gaussian charge noise,
       with the simulated ENC as sigma, to every injection, check each code against the
       pixel's own 50% point, and carry a planted wrong-count fault.
     - Not built yet; the rule stands in the pending list under trim_ctrl.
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
