wakeup: first 3000 e- hit after a long power-down, at 10 nA and at 0 nA of leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.param vth_wk={vth_v}
.param qtune=0
.param ton=0

* Supplies: each channel, digital drivers and periphery apart
Vdd10 vdd10 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_wk}
Vvcal vcal 0 0

* Start in power-down, so that the operating point is the one after hours of it, then enable
* The threshold search runs the channel enabled from its own operating point instead.
Ven en_drive 0 pwl(0 {vdd*ton} 2u {vdd*ton} 2.002u {vdd})
Xen en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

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

* Quiet channels, 10 nA and no leakage, without the train
* A 1 MHz train of 3000 e- is a rate that hits at a dosimeter's rates never make, and it moves the
* baseline through the servo. These channels see only the early pulses, so their thresholds settle
* as after a real wake-up.
Vddq vddq 0 {vdd}
Xdetq inq 0 detector cdet=200f ileak=10n
Xchq inq hitq vth vbl vcal inj b0 b1 b2 b3 en irefq vddq 0 channel
Xrefq irefq vddp periphery_iref iref={iref_a}
Xloadq hitq 0 0 vddd vddd hitq_b sky130_fd_sc_hd__inv_1
Vddz vddz 0 {vdd}
Xdetz inz 0 detector cdet=200f ileak=1e-15
Xchz inz hitz vth vbl vcal inj b0 b1 b2 b3 en irefz vddz 0 channel
Xrefz irefz vddp periphery_iref iref={iref_a}
Xloadz hitz 0 0 vddd vddd hitz_b sky130_fd_sc_hd__inv_1

* Charge from the detector, through a probe for the post-processor
* A 3000 e- train every 1 us from enable runs to the end, so every pulse after the first hit must
* fire. Between its pulses, 16 and 17 us after enable, come one pulse that must not fire
* and one that must, a few us after blank falls.
Vq10 in10 q10 0
Vq0 in0 q0 0
Iq10 q10 0 pulse(0 {(1-ton)*3000*qe/5n} 2.5u 10p 10p 4.99n 1u 40)
Iq10_low q10 0 pulse(0 {1500*qe/5n} 18u 10p 10p 4.99n 1)
Iq10_high q10 0 pulse(0 {2500*qe/5n} 19u 10p 10p 4.99n 1)
Iq0 q0 0 pulse(0 {(1-ton)*3000*qe/5n} 2.5u 10p 10p 4.99n 1u 40)
Iq0_low q0 0 pulse(0 {1500*qe/5n} 18u 10p 10p 4.99n 1)
Iq0_high q0 0 pulse(0 {2500*qe/5n} 19u 10p 10p 4.99n 1)
Iqt q10 0 pulse(0 {qtune*qe/5n} 2.2u 10p 10p 4.99n 1)
Vqq inq qq 0
Iqq_low qq 0 pulse(0 {(1-ton)*1500*qe/5n} 18u 10p 10p 4.99n 1)
Iqq_high qq 0 pulse(0 {(1-ton)*2500*qe/5n} 19u 10p 10p 4.99n 1)
Vqz inz qz 0
Iqz_low qz 0 pulse(0 {(1-ton)*1500*qe/5n} 18u 10p 10p 4.99n 1)
Iqz_high qz 0 pulse(0 {(1-ton)*2500*qe/5n} 19u 10p 10p 4.99n 1)

.save v(en) v(hit10) v(hit0) i(vq10) i(vq0) v(in10) v(in0)
.save v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr)
.save v(xch10.blank) v(xch10.fast) v(xch10.wake) v(xch10.servo) v(xch0.servo)
.save v(xch10.xcsa.nsg) v(xch10.xcsa.pl) v(xch0.xcsa.nsg) v(xch0.xcsa.pl)
.save v(xch10.xdisc.fire)
.save v(hitq) i(vqq) v(xchq.out) v(xchq.vthr) v(xchq.servo) v(xchq.xcsa.nsg) v(xchq.xcsa.nsk)
.save v(hitz) i(vqz) v(xchz.out) v(xchz.vthr) v(xchz.servo) v(xchz.xcsa.nsg) v(xchz.xcsa.nsk)

.control
* Set vth so that code 8 fires at half the 2000 e- pulses on the 10 nA channel, as the trim
* procedure leaves the channel, on short runs from the enabled operating point. A step whose
* discriminator is tripped before the pulse counts as firing, because the blank hold latch can
* keep hit low through it.
alterparam ton = 1
alterparam qtune = 2000
set vlow = 0.45
set vhigh = 0.85
repeat 12
  let vmiddle = ($vlow + $vhigh)/2
  set vmiddle = "$&vmiddle"
  alterparam vth_wk = $vmiddle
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
alterparam vth_wk = $vhigh

* Keep the enabled operating point at the chosen vth, the level that every threshold settles to
reset
tran 1n 0.3u 0 5n
wrdata wakeup_final.txt v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr) v(xchq.out) v(xchq.vthr) v(xchz.out) v(xchz.vthr)

* Print the held nodes' working levels, from the enabled operating point of the last search run
meas tran run_nsg find v(xch10.xcsa.nsg) at=0
meas tran run_pl find v(xch10.xcsa.pl) at=0
meas tran run_servo10 find v(xch10.servo) at=0
meas tran run_servo0 find v(xch0.servo) at=0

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

* Wake-up from the power-down operating point
alterparam ton = 0
alterparam qtune = 0
reset
tran 5n 44u 0 50n

* Refuse a run that does not start in power-down, with en low and the held nodes at their parked levels
meas tran en_start find v(en) at=0
meas tran servo10_start find v(xch10.servo) at=0
meas tran nsg10_start find v(xch10.xcsa.nsg) at=0
meas tran servo0_start find v(xch0.servo) at=0
meas tran nsg0_start find v(xch0.xcsa.nsg) at=0
meas tran servoq_start find v(xchq.servo) at=0
meas tran nsgq_start find v(xchq.xcsa.nsg) at=0
meas tran servoz_start find v(xchz.servo) at=0
meas tran nsgz_start find v(xchz.xcsa.nsg) at=0
if en_start > 0.1
  echo "en is high at the start, so the run does not wake from power-down"
  quit 1
end
if servo10_start > 0.1 or servo0_start > 0.1 or servoq_start > 0.1 or servoz_start > 0.1 or nsg10_start > 0.1 or nsg0_start > 0.1 or nsgq_start > 0.1 or nsgz_start > 0.1
  echo "a servo filter or sink gate is not parked at vss at the start, so the run does not wake from power-down"
  quit 1
end
meas tran vin10_en find v(in10) at=2u
meas tran vin0_en find v(in0) at=2u
let vin10_at_en_mv = vin10_en*1000
let vin0_at_en_mv = vin0_en*1000
print vin10_at_en_mv vin0_at_en_mv
wrdata wakeup.txt v(en) i(vq10) v(hit10) i(vq0) v(hit0)
wrdata wakeup_levels.txt v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr)
wrdata wakeup_quiet.txt v(en) i(vqq) v(hitq) v(xchq.out) v(xchq.vthr) i(vqz) v(hitz) v(xchz.out) v(xchz.vthr)
wrdata wakeup_more.txt v(in10) v(xch10.out) v(xch10.vthr) v(xch10.blank) v(xch10.fast) v(xch10.wake) v(xch10.servo) v(xch10.xcsa.nsg) v(xch10.xcsa.pl) v(in0) v(xch0.out) v(xch0.vthr) v(xch0.servo) v(xch0.xcsa.nsg) v(xch0.xcsa.pl) v(xchq.xcsa.nsk) v(xchq.xcsa.nsg) v(xchq.servo) v(xchz.xcsa.nsk) v(xchz.xcsa.nsg) v(xchz.servo)
.endc
