powerup: first 3000 e- hit after the supply comes up, at 10 nA and at 0 nA of leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.options klu

.param ton=0
.param vth_a={vth_v}
.param vth_b={vth_v}
.param qtune=0

* Supplies and references: up from 0 V in 1 us, together
* The threshold runs set ton to 1, which holds every source at its full level from the start.
Vdd10 vdd10 0 pwl(0 {vdd*ton} 1u {vdd})
Vdd0 vdd0 0 pwl(0 {vdd*ton} 1u {vdd})
Vddd vddd 0 pwl(0 {vdd*ton} 1u {vdd})
Vddp vddp 0 pwl(0 {vdd*ton} 1u {vdd})
Vvbl vbl 0 pwl(0 {vbl_v*ton} 1u {vbl_v})
Vvth10 vth10 0 pwl(0 {vth_a*ton} 1u {vth_a})
Vvth0 vth0 0 pwl(0 {vth_b*ton} 1u {vth_b})
Vvcal vcal 0 0

* Hold en low through the ramp and raise it 2 us after it
Ven en_drive 0 pwl(0 {vdd*ton} 3u {vdd*ton} 3.002u {vdd})
Xen en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel with 10 nA of leakage
Xdet10 in10 0 detector cdet=200f ileak=10n
Xch10 in10 hit10 vth10 vbl vcal inj b0 b1 b2 b3 en iref10 vdd10 0 channel
Xref10 iref10 vddp periphery_iref_ramp iref={iref_a}
Xload10 hit10 0 0 vddd vddd hit10_b sky130_fd_sc_hd__inv_1

* Channel with no leakage
Xdet0 in0 0 detector cdet=200f ileak=1e-15
Xch0 in0 hit0 vth0 vbl vcal inj b0 b1 b2 b3 en iref0 vdd0 0 channel
Xref0 iref0 vddp periphery_iref_ramp iref={iref_a}
Xload0 hit0 0 0 vddd vddd hit0_b sky130_fd_sc_hd__inv_1

* Charge from the detector, through a probe for the post-processor
* A 3000 e- pulse every 1 us from 0.5 us after enable, and between them, 16 and 17 us after
* enable, one pulse that must not fire and one that must, as in the wake-up bench.
Vq10 in10 q10 0
Vq0 in0 q0 0
Iq10 q10 0 pulse(0 {3000*qe/5n} 3.5u 10p 10p 4.99n 1u 30)
Iq10_low q10 0 pulse(0 {1500*qe/5n} 19u 10p 10p 4.99n 1)
Iq10_high q10 0 pulse(0 {2500*qe/5n} 20u 10p 10p 4.99n 1)
Iq0 q0 0 pulse(0 {3000*qe/5n} 3.5u 10p 10p 4.99n 1u 30)
Iq0_low q0 0 pulse(0 {1500*qe/5n} 19u 10p 10p 4.99n 1)
Iq0_high q0 0 pulse(0 {2500*qe/5n} 20u 10p 10p 4.99n 1)

* 2000 e- for the threshold runs, 30 ns into them
Iq10_tune q10 0 pulse(0 {qtune*qe/5n} 30n 10p 10p 4.99n 1)
Iq0_tune q0 0 pulse(0 {qtune*qe/5n} 30n 10p 10p 4.99n 1)

.save v(en) v(hit10) v(hit0) i(vq10) i(vq0) v(vdd10)
.save v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr) v(in10) v(in0)
.save v(xch10.wake) v(xch0.wake) v(xch10.ibn) v(xch0.ibn) v(xch10.xcsa.pl) v(xch0.xcsa.pl)
.save v(xch10.servo) v(xch0.servo) v(xch10.xcsa.nsg) v(xch0.xcsa.nsg)
.save v(vth10) v(vth0) v(xch10.xdisc.fire) v(xch0.xdisc.fire)

.control
* Set each channel's vth so that code 8 fires at half the 2000 e- pulses on it, from the enabled
* operating point, so that a sample's untrimmed offset does not decide its pulses. The first run,
* at the bench's vth, reads where vthr sits above out and brackets vth from 20 to 84 mV of it;
* six halvings follow. A run whose discriminator is tripped before the pulse counts as firing.
alterparam ton = 1
alterparam qtune = 2000
reset
tran 0.5n 0.23u 0 5n
meas tran vtha find v(vth10) at=0.029u
meas tran vthb find v(vth0) at=0.029u
meas tran vthra find v(xch10.vthr) at=0.029u
meas tran vthrb find v(xch0.vthr) at=0.029u
meas tran outa find v(xch10.out) at=0.029u
meas tran outb find v(xch0.out) at=0.029u
let lowa = vtha - vthra + outa + 0.02
let lowb = vthb - vthrb + outb + 0.02
let higha = lowa + 0.064
let highb = lowb + 0.064
set lowa = "$&lowa"
set lowb = "$&lowb"
set higha = "$&higha"
set highb = "$&highb"
set firsta = "$lowa"
set firstb = "$lowb"

* Keep the bracket in set variables, because every reset starts a plot without the vectors
let step = 0
set step = "$&step"
while $step < 6
  let mida = ($lowa + $higha)/2
  let midb = ($lowb + $highb)/2
  set mida = "$&mida"
  set midb = "$&midb"
  alterparam vth_a = $mida
  alterparam vth_b = $midb
  reset
  tran 0.5n 0.23u 0 5n
  meas tran topa max v(hit10) from=0.03u to=0.23u
  meas tran resta max v(xch10.xdisc.fire) from=0.005u to=0.029u
  meas tran topb max v(hit0) from=0.03u to=0.23u
  meas tran restb max v(xch0.xdisc.fire) from=0.005u to=0.029u
  if topa > 0.85 or resta > 0.85
    set lowa = "$mida"
  else
    set higha = "$mida"
  end
  if topb > 0.85 or restb > 0.85
    set lowb = "$midb"
  else
    set highb = "$midb"
  end
  let step = $step + 1
  set step = "$&step"
end

* Refuse a vth at an edge of its bracket, since the pulse then does not decide it
let vtha_mv = ($lowa + $higha)/2*1000
let vthb_mv = ($lowb + $highb)/2*1000
let spana_mv = (($lowa + $higha)/2 - $firsta)*1000
let spanb_mv = (($lowb + $highb)/2 - $firstb)*1000
print vtha_mv vthb_mv spana_mv spanb_mv
if spana_mv < 1 or spanb_mv < 1 or spana_mv > 63 or spanb_mv > 63
  echo "vth at an edge of its bracket, so no threshold of 2000 e-"
  quit 1
end
let mida = ($lowa + $higha)/2
let midb = ($lowb + $highb)/2
set mida = "$&mida"
set midb = "$&midb"
alterparam vth_a = $mida
alterparam vth_b = $midb

* Bring the supply up from 0 V with no initial condition, every node at 0 V
alterparam ton = 0
alterparam qtune = 0
reset
tran 5n 34u 0 50n uic

* Load gate against its diode as wake ends, and the held nodes as en rises
meas tran pl10_en find v(xch10.xcsa.pl) at=3u
meas tran pl0_en find v(xch0.xcsa.pl) at=3u
meas tran pl10_end find v(xch10.xcsa.pl) when v(xch10.wake)=0.85 fall=1
meas tran ibn10_end find v(xch10.ibn) when v(xch10.wake)=0.85 fall=1
meas tran pl0_end find v(xch0.xcsa.pl) when v(xch0.wake)=0.85 fall=1
meas tran ibn0_end find v(xch0.ibn) when v(xch0.wake)=0.85 fall=1
meas tran servo10_en find v(xch10.servo) at=3u
meas tran nsg10_en find v(xch10.xcsa.nsg) at=3u
let pl10_wake_mv = (pl10_end - ibn10_end)*1000
let pl0_wake_mv = (pl0_end - ibn0_end)*1000
let load_gate_mv = max(abs(pl10_wake_mv), abs(pl0_wake_mv))
print pl10_wake_mv pl0_wake_mv load_gate_mv

wrdata powerup.txt v(en) i(vq10) v(hit10) i(vq0) v(hit0)
wrdata powerup_nodes.txt v(vdd10) v(xch10.out) v(xch10.vthr) v(in10) v(xch10.xcsa.pl) v(xch10.ibn) v(xch10.wake) v(xch10.servo) v(xch0.out) v(xch0.vthr) v(in0) v(xch0.xcsa.pl) v(xch0.ibn)
rusage time
.endc
