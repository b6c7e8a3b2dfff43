timewalk: delay at threshold + 600 e- against delay at 20 ke-
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.param qin=3000
.param vth_tw={vth_v}

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Rhalf1 vddd half 1meg
Rhalf2 half 0 1meg
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_tw}
Vvcal vcal 0 0
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 channel
Xref iref vddp periphery_iref iref={iref_a}
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1
Iq in 0 pulse(0 {qin*qe/5n} 2u 10p 10p 4.99n 1)

.save v(hit) v(vdd) v(half) v(xch.out) v(xch.xdisc.fire)
.control
* Set vth so that code 8 fires at half the 2000 e- pulses, as the trim procedure leaves the
* channel. A fixed vth put the threshold anywhere from 1300 to 2000 e- over the corners, and the
* walk near threshold depends on the pulse's own slope. A step whose discriminator is tripped
* before the pulse counts as firing, because the blank hold latch can keep hit low through it.
alterparam qin = 2000
set vlow = 0.45
set vhigh = 0.85
repeat 12
  let vmiddle = ($vlow + $vhigh)/2
  set vmiddle = "$&vmiddle"
  alterparam vth_tw = $vmiddle
  reset
  tran 0.5n 2.6u 0 5n
  meas tran top max v(hit) from=1.99u to=2.6u
  meas tran rest max v(xch.xdisc.fire) from=1u to=1.99u
  if rest > 0.85
    echo "vth $vmiddle: the discriminator is tripped before the pulse"
  end
  if top > 0.85 or rest > 0.85
    set vlow = "$vmiddle"
  else
    set vhigh = "$vmiddle"
  end
end
alterparam vth_tw = $vhigh

* Refuse a vth at either end of its range: the threshold would then not be at 2000 e-
let vth_end = $vhigh
if vth_end < 0.451
  echo "walk_ns = failed"
end
if vth_end > 0.849
  echo "walk_ns = failed"
end

* Bisect the threshold charge between 300 e- and 8000 e-
set low = 300
set high = 8000
repeat 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam qin = $middle
  reset
  tran 0.5n 2.6u 0 5n
  meas tran top max v(hit) from=1.99u to=2.6u
  if top > 0.85
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* Refuse a threshold at either end of the bisection: a dead channel or one that fires on
* anything would otherwise still print a walk
let thr_e = $high
if abs(thr_e - 2000) > 200
  echo "walk_ns = failed"
end
if thr_e < 310
  echo "walk_ns = failed"
end
if thr_e > 7900
  echo "walk_ns = failed"
end

* Delays at threshold + 600 e- and at 20 ke-
let near_e = $high + 600
alterparam qin = $&near_e
reset
tran 0.1n 2.6u 0 1n
meas tran near_s when v(hit)=v(half) rise=1 from=1.99u
let delay_near_ns = (near_s - 2e-6)*1e9
set delay_near = "$&delay_near_ns"
alterparam qin = 20000
reset
tran 0.1n 2.6u 0 1n
meas tran far_s when v(hit)=v(half) rise=1 from=1.99u
let delay_far_ns = (far_s - 2e-6)*1e9
let delay_near_ns = $delay_near
let thr_e = $high
let vth_mv = $vhigh*1000
let walk_ns = delay_near_ns - delay_far_ns
print vth_mv thr_e delay_near_ns delay_far_ns walk_ns
.endc
