wake_spread: quiet wake-up after a long power-down, at 10 nA and at 0 nA of leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.options klu

* Supplies: each channel, digital drivers and periphery apart
Vddq vddq 0 {vdd}
Vddz vddz 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvthq vthq 0 {vth_v}
Vvthz vthz 0 {vth_z}
Vvcal vcal 0 0
.param vth_z={vth_v}

* Enable 1 us into the run, from the power-down operating point
* Vtune holds en high for the short threshold runs, which end before 1 us, and is set to 0 V for
* the wake-up run. Every change between runs is made with alter, because a reset reloads the
* models and costs more than a short run.
Vtune en_drive en_wake {vdd}
Ven en_wake 0 pwl(0 0 1u 0 1.002u {vdd})
Xen en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel with 10 nA of leakage
Xdetq inq 0 detector cdet=200f ileak=10n
Xchq inq hitq vthq vbl vcal inj b0 b1 b2 b3 en irefq vddq 0 channel
Xrefq irefq vddp periphery_iref iref={iref_a}
Xloadq hitq 0 0 vddd vddd hitq_b sky130_fd_sc_hd__inv_1

* Channel with no leakage
Xdetz inz 0 detector cdet=200f ileak=1e-15
Xchz inz hitz vthz vbl vcal inj b0 b1 b2 b3 en irefz vddz 0 channel
Xrefz irefz vddp periphery_iref iref={iref_a}
Xloadz hitz 0 0 vddd vddd hitz_b sky130_fd_sc_hd__inv_1

* Charge from the detector, through a probe for the post-processor
* Blank falls 10 to 13 us after enable over the corners. The 1500 e- pulse comes 15.5 us after
* enable and the 2500 e- pulse 16.5 us after it. The first 3000 e- pulse comes 19.5 us after
* enable, after the threshold is sampled for settling, because each one lowers the baseline by
* about 2 mV for tens of microseconds. A second one 2 us later times a late channel.
Vqq inq qq 0
Vqz inz qz 0
Iqq_low qq 0 pulse(0 {1500*qe/5n} 16.5u 10p 10p 4.99n 1)
Iqq_high qq 0 pulse(0 {2500*qe/5n} 17.5u 10p 10p 4.99n 1)
Iqq_full qq 0 pulse(0 {3000*qe/5n} 20.5u 10p 10p 4.99n 2u 2)
Iqz_low qz 0 pulse(0 {1500*qe/5n} 16.5u 10p 10p 4.99n 1)
Iqz_high qz 0 pulse(0 {2500*qe/5n} 17.5u 10p 10p 4.99n 1)
Iqz_full qz 0 pulse(0 {3000*qe/5n} 20.5u 10p 10p 4.99n 2u 2)

* 2000 e- for the threshold runs, 30 ns into them; Vgate turns it off for the wake-up run
Vgate gate 0 1
Vshape shape 0 pulse(0 1 30n 10p 10p 4.99n 1)
Bqq_tune qq 0 i={2000*qe/5n}*v(gate)*v(shape)
Bqz_tune qz 0 i={2000*qe/5n}*v(gate)*v(shape)

.save v(en) i(vqq) v(hitq) v(xchq.out) v(xchq.vthr) i(vqz) v(hitz) v(xchz.out) v(xchz.vthr)
.save v(xchq.xdisc.fire) v(xchz.xdisc.fire)
.save v(xchq.servo) v(xchq.xcsa.nsg) v(xchz.servo) v(xchz.xcsa.nsg) v(xchq.wake) v(xchq.fast) v(xchq.blank)
.save v(xchz.wake) v(xchz.fast)

.control
* Set each channel's vth so that code 8 fires at half the 2000 e- pulses on it, from the enabled
* operating point, so that a sample's untrimmed offset does not decide the early pulses. The
* search puts vthr 20 to 84 mV above the baseline. Its first run is at the bench's vth, and
* three halvings follow, because every run costs a full operating point. A run whose
* discriminator is tripped before the pulse counts as firing, because the blank hold latch can
* keep hit low through it.
let midq = @vvthq[dc]
let midz = @vvthz[dc]
set midq = "$&midq"
set midz = "$&midz"
let step = 0
while step < 4
  alter vvthq dc = $midq
  alter vvthz dc = $midz
  tran 0.5n 0.23u 0 5n
  meas tran topq max v(hitq) from=0.03u to=0.23u
  meas tran restq max v(xchq.xdisc.fire) from=0.005u to=0.029u
  meas tran topz max v(hitz) from=0.03u to=0.23u
  meas tran restz max v(xchz.xdisc.fire) from=0.005u to=0.029u
  if step = 0
    meas tran vthrq find v(xchq.vthr) at=0.029u
    meas tran outq find v(xchq.out) at=0.029u
    meas tran vthrz find v(xchz.vthr) at=0.029u
    meas tran outz find v(xchz.out) at=0.029u
    let lowq = $midq - vthrq + outq + 0.02
    let lowz = $midz - vthrz + outz + 0.02
    let highq = lowq + 0.064
    let highz = lowz + 0.064
    set lowq = "$&lowq"
    set lowz = "$&lowz"
    set highq = "$&highq"
    set highz = "$&highz"
    set firstq = "$lowq"
    set firstz = "$lowz"
  end
  if topq > 0.85 or restq > 0.85
    set lowq = "$midq"
  else
    set highq = "$midq"
  end
  if topz > 0.85 or restz > 0.85
    set lowz = "$midz"
  else
    set highz = "$midz"
  end
  let midq = ($lowq + $highq)/2
  let midz = ($lowz + $highz)/2
  set midq = "$&midq"
  set midz = "$&midz"
  let step = step + 1
end

* Refuse a vth at an edge of the search, since the pulse then does not decide it
let vthq_mv = $midq*1000
let vthz_mv = $midz*1000
let spanq_mv = ($midq - $firstq)*1000
let spanz_mv = ($midz - $firstz)*1000
print vthq_mv vthz_mv spanq_mv spanz_mv
if spanq_mv < 0.5 or spanz_mv < 0.5 or spanq_mv > 63.5 or spanz_mv > 63.5
  echo "vth at an edge of its search, so no threshold of 2000 e-"
  quit 1
end
alter vvthq dc = $midq
alter vvthz dc = $midz

* Keep the enabled operating point at the chosen vth, the level that every threshold settles to
alter vgate dc = 0
tran 1n 0.05u 0 5n
wrdata wake_spread_final.txt v(xchq.out) v(xchq.vthr) v(xchz.out) v(xchz.vthr)
meas tran servoq_op find v(xchq.servo) at=0.05u
meas tran servoz_op find v(xchz.servo) at=0.05u
meas tran nsgq_op find v(xchq.xcsa.nsg) at=0.05u
meas tran nsgz_op find v(xchz.xcsa.nsg) at=0.05u
set servoq_op = "$&servoq_op"
set servoz_op = "$&servoz_op"
set nsgq_op = "$&nsgq_op"
set nsgz_op = "$&nsgz_op"

* Wake up from the power-down operating point
alter vtune dc = 0
tran 5n 23u 0 200n

* Refuse a run that does not start in power-down, with en low and the held nodes at their parked levels
meas tran en_start find v(en) at=0
meas tran servoq_start find v(xchq.servo) at=0
meas tran nsgq_start find v(xchq.xcsa.nsg) at=0
meas tran servoz_start find v(xchz.servo) at=0
meas tran nsgz_start find v(xchz.xcsa.nsg) at=0
if en_start > 0.1
  echo "en is high at the start, so the run does not wake from power-down"
  quit 1
end
if servoq_start > 0.1 or servoz_start > 0.1 or nsgq_start > 0.1 or nsgz_start > 0.1
  echo "a servo filter or sink gate is not parked at vss at the start, so the run does not wake from power-down"
  quit 1
end

* Print how far the servo filter preset and the sink gate sit from their working levels
meas tran servoq_preset find v(xchq.servo) when v(xchq.wake)=0.9 fall=1
meas tran servoz_preset find v(xchz.servo) when v(xchz.wake)=0.9 fall=1
meas tran nsgq_fast find v(xchq.xcsa.nsg) when v(xchq.fast)=0.9 fall=1
meas tran nsgz_fast find v(xchz.xcsa.nsg) when v(xchz.fast)=0.9 fall=1
let presetq_mv = (servoq_preset - $servoq_op)*1000
let presetz_mv = (servoz_preset - $servoz_op)*1000
let nsgq_mv = (nsgq_fast - $nsgq_op)*1000
let nsgz_mv = (nsgz_fast - $nsgz_op)*1000
print presetq_mv presetz_mv nsgq_mv nsgz_mv

wrdata wake_spread.txt v(en) i(vqq) v(hitq) v(xchq.out) v(xchq.vthr) i(vqz) v(hitz) v(xchz.out) v(xchz.vthr)
rusage time
wrdata wake_spread_nodes.txt v(xchq.wake) v(xchq.fast) v(xchq.blank) v(xchq.servo) v(xchq.xcsa.nsg) v(xchz.servo) v(xchz.xcsa.nsg)
.endc
