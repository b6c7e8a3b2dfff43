rate: baseline under a steady train of 3000 e- pulses
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.param vth_rt={vth_v}
.param qtune=0
.param run=1
.param period=10u
.param count={max(5, ceil(120u/period))}
.csparam stop={10u + count*period}

* Supplies: channel, digital drivers and periphery apart
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_rt}
Vvcal vcal 0 0

* Enabled from the operating point, no injection, trim code 8
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel at 10 nA of leakage
Xdet in 0 detector cdet=200f ileak=10n
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vddc 0 channel
Xref iref vddp periphery_iref iref={iref_a}
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

* Train of 3000 e- from 10 us, at least 120 us and five pulses long
Vq in q 0
Iq q 0 pulse(0 {run*3000*qe/5n} 10u 10p 10p 4.99n {period} {count})
Iq_tune q 0 pulse(0 {qtune*qe/5n} 2.2u 10p 10p 4.99n 1)

.save v(hit) i(vq) v(xch.out) v(xch.vthr) v(xch.xdisc.fire)

.control
* Set vth so that code 8 fires at half the 2000 e- pulses, as chain does
alterparam run = 0
alterparam qtune = 2000
set vlow = 0.45
set vhigh = 0.85
repeat 10
  let vmiddle = ($vlow + $vhigh)/2
  set vmiddle = "$&vmiddle"
  alterparam vth_rt = $vmiddle
  reset
  tran 0.5n 2.8u 0 5n
  meas tran top max v(hit) from=2.19u to=2.8u
  meas tran rest max v(xch.xdisc.fire) from=1u to=2.19u
  if top > 0.85 or rest > 0.85
    set vlow = "$vmiddle"
  else
    set vhigh = "$vmiddle"
  end
end
alterparam vth_rt = $vhigh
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

* Run the train, with long steps between its pulses
alterparam run = 1
alterparam qtune = 0
reset
let stop_time = stop
tran 2n $&stop_time 0 200n
wrdata rate.txt i(vq) v(hit) v(xch.out) v(xch.vthr)
.endc
