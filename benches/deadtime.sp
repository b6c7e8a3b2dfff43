deadtime: a 3000 e- pulse at a set delay after a 20 ke- pulse
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.param vth_dt={vth_v}
.param qtune=0
.param run=1
.param delay=1u
.csparam stop={20u + delay}

* Supplies: channel, digital drivers and periphery apart
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_dt}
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

* 20 ke- at 10 us, then 3000 e- after the delay
Vq in q 0
Iq_large q 0 pulse(0 {run*20000*qe/5n} 10u 10p 10p 4.99n 1)
Iq_small q 0 pulse(0 {run*3000*qe/5n} {10u + delay} 10p 10p 4.99n 1)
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
  alterparam vth_dt = $vmiddle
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
alterparam vth_dt = $vhigh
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

* Run the pair
alterparam run = 1
alterparam qtune = 0
reset
let stop_time = stop
tran 0.5n $&stop_time 0 20n
wrdata deadtime.txt i(vq) v(hit) v(xch.out) v(xch.vthr)
.endc
