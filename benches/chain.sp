chain: the whole channel at 10 nA and at 0 nA leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.param vth_ch={vth_v}
.param qtune=0
.param down=1

* Supplies: channel, digital drivers and periphery apart
Vdd10 vdd10 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_ch}
Vvcal vcal 0 {3000*qe/cinj_f}

* Enable: running from the operating point, then two rounds of power-down and wake-up
* The threshold search keeps the channel enabled.
Ven en_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u {vdd*(1-down)} 12u {vdd*(1-down)} 12.002u {vdd} 43u {vdd} 43.002u {vdd*(1-down)} 63u {vdd*(1-down)} 63.002u {vdd})
Xen en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Injection: one pulse of 3000 e-, electrons on the rising edge
Vinj inj_drive 0 pwl(0 0 40u 0 40.002u {vdd} 41u {vdd} 41.002u 0)
Xinj inj_drive 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel with 10 nA of leakage
Xdet10 in10 0 detector cdet=200f ileak=10n
Xch10 in10 hit10 vth vbl vcal inj b0 b1 b2 b3 en iref10 vdd10 0 channel
Xref10 iref10 vddp periphery_iref iref={iref_a}
Xload10 hit10 0 0 vddd vddd hit10_b sky130_fd_sc_hd__inv_1

* Channel with no leakage
Xdet0 in0 0 detector cdet=200f ileak=1e-15
Xch0 in0 hit0 vth vbl vcal inj b0 b1 b2 b3 en iref0 vdd0 0 channel
Xref0 iref0 vddp periphery_iref iref={iref_a}
Xload0 hit0 0 0 vddd vddd hit0_b sky130_fd_sc_hd__inv_1

* Charge from the detector, through a probe for the post-processor
* After the second wake-up, a pulse that must not fire and one that must come just after blank
* falls. The last source is the threshold search's own pulse, off in the run itself.
Vq10 in10 q10 0
Vq0 in0 q0 0
Iq10_1k q10 0 pulse(0 {1000*qe/5n} 32u 10p 10p 4.99n 1)
Iq10_3k q10 0 pulse(0 {3000*qe/5n} 34u 10p 10p 4.99n 1)
Iq10_10k q10 0 pulse(0 {10000*qe/5n} 36u 10p 10p 4.99n 1)
Iq10_20k q10 0 pulse(0 {20000*qe/5n} 38u 10p 10p 4.99n 1)
Iq10_low q10 0 pulse(0 {1500*qe/5n} 79u 10p 10p 4.99n 1)
Iq10_wake q10 0 pulse(0 {3000*qe/5n} 80u 10p 10p 4.99n 1)
Iq10_high q10 0 pulse(0 {2500*qe/5n} 81u 10p 10p 4.99n 1)
Iq10_last q10 0 pulse(0 {1000*qe/5n} 82u 10p 10p 4.99n 1)
Iq10_tune q10 0 pulse(0 {qtune*qe/5n} 2.2u 10p 10p 4.99n 1)
Iq0_1k q0 0 pulse(0 {1000*qe/5n} 32u 10p 10p 4.99n 1)
Iq0_3k q0 0 pulse(0 {3000*qe/5n} 34u 10p 10p 4.99n 1)
Iq0_10k q0 0 pulse(0 {10000*qe/5n} 36u 10p 10p 4.99n 1)
Iq0_20k q0 0 pulse(0 {20000*qe/5n} 38u 10p 10p 4.99n 1)
Iq0_low q0 0 pulse(0 {1500*qe/5n} 79u 10p 10p 4.99n 1)
Iq0_wake q0 0 pulse(0 {3000*qe/5n} 80u 10p 10p 4.99n 1)
Iq0_high q0 0 pulse(0 {2500*qe/5n} 81u 10p 10p 4.99n 1)
Iq0_last q0 0 pulse(0 {1000*qe/5n} 82u 10p 10p 4.99n 1)

.save v(inj) v(en) v(hit10) v(hit0) i(vq10) i(vq0) v(in10) v(in0) v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr) i(vdd10) v(xch10.blank) v(xch10.fast) v(xch10.wake) v(xch10.servo) v(xch0.servo)
.save v(xch10.xdisc.fire)

.control
* Set vth so that code 8 fires at half the 2000 e- pulses on the 10 nA channel, as the trim
* procedure leaves the channel, on short enabled runs
* A step whose discriminator is already tripped before the pulse counts as firing. Its threshold
* lies below the baseline, but the blank hold latch can come out of the operating point set and
* keep hit low through the pulse, which sent the search below the true vth at ff, 1.9 V, 70 C.
alterparam down = 0
alterparam qtune = 2000
set vlow = 0.45
set vhigh = 0.85
repeat 12
  let vmiddle = ($vlow + $vhigh)/2
  set vmiddle = "$&vmiddle"
  alterparam vth_ch = $vmiddle
  reset
  tran 0.5n 2.8u 0 5n
  meas tran top max v(hit10) from=2.19u to=2.8u
  meas tran rest max v(xch10.xdisc.fire) from=1u to=2.19u
  if rest > 0.85
    echo "vth $vmiddle: the discriminator is tripped before the pulse"
  end
  if top > 0.85 or rest > 0.85
    set vlow = "$vmiddle"
  else
    set vhigh = "$vmiddle"
  end
end
alterparam vth_ch = $vhigh

* Refuse a vth at either end of its range, and stop before any waveform is written
let vth_mv = $vhigh*1000
print vth_mv
if vth_mv < 451
  echo "vth at the low end of its range, so no threshold of 2000 e-"
  quit 1
end
if vth_mv > 849
  echo "vth at the high end of its range, so no threshold of 2000 e-"
  quit 1
end

* Run the pattern
alterparam down = 1
alterparam qtune = 0
reset
tran 2n 84u 0 20n
* Baselines before the first pulse, the 3000 e- peak, and in at the second enable
meas tran base10 find v(xch10.out) at=31.9u
meas tran base0 find v(xch0.out) at=31.9u
meas tran top10 max v(xch10.out) from=34u to=34.3u
meas tran vin10 find v(in10) at=63u
let base10_mv = base10*1000
let base0_mv = base0*1000
let peak3k_mv = (top10 - base10)*1000
let vin10_at_en_mv = vin10*1000
print base10_mv base0_mv peak3k_mv vin10_at_en_mv
wrdata chain.txt v(inj) i(vq10) v(hit10) i(vq0) v(hit0)
wrdata chain_plot.txt v(en) v(in10) v(xch10.out) v(xch10.vthr) v(hit10) i(vdd10)
wrdata chain_more.txt v(in0) v(xch0.out) v(xch0.vthr) v(hit0) v(xch10.blank) v(xch10.fast) v(xch10.wake) v(xch10.servo) v(xch0.servo)
.endc
