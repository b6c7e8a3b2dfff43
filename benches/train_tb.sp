* Injection train: baseline of the channel under the controller's 64 injections
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice

.param vth_train=0.615

* Supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_train}
Vvthq vthq 0 {vth_train + 0.2}
Vvcal vcal 0 {2000*qe/cinj_f}
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Inject 2000 e- every 2 us, high for 1 us, as the controller does
Vinj inj_drive 0 pulse(0 {vdd} 5u 2n 2n 0.998u 2u 64)
Xinjbuf inj_drive 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel that fires on every injection at tt
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xref iref vddp periphery_iref iref={iref_a}
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 channel
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

* Channel with its threshold lifted by 0.2 V, so it never fires
Xdetq inq 0 detector cdet=200f ileak={ileak_a}
Xrefq irefq vddp periphery_iref iref={iref_a}
Xchq inq hitq vthq vbl vcal inj b0 b1 b2 b3 en irefq vddq 0 channel
Xloadq hitq 0 0 vddd vddd hitq_b sky130_fd_sc_hd__inv_1

.save v(inj) v(hit) v(in) v(xch.out) v(xch.vthr) v(xch.xcsa.sx) v(xch.xcsa.sy) v(xch.servo) v(xch.xcsa.ng)
.save v(xch.xinj.plate) v(inq) v(xchq.out) v(xchq.xcsa.sx) v(xchq.xcsa.sy) v(xchq.servo) v(hitq)
.save v(xch.xcsa.gx) v(xch.xcsa.gy) v(xch.xcsa.look) v(xchq.xcsa.look)
.tran 2n 135u 0 20n

.control
run

* Measure the baseline before the first and the 64th injection
meas tran base_first find v(xch.out) at=4.99u
meas tran base_last find v(xch.out) at=130.99u
meas tran quiet_first find v(xchq.out) at=4.99u
meas tran quiet_last find v(xchq.out) at=130.99u
meas tran servo_first find v(xch.servo) at=4.99u
meas tran servo_last find v(xch.servo) at=130.99u

* Read the charge gain from the first pulse of the quiet channel
meas tran quiet_peak max v(xchq.out) from=5u to=5.5u
let gain_uv = (quiet_peak - quiet_first) / 2000 * 1e6
let shift_mv = (base_last - base_first) * 1e3
let shift_e = shift_mv * 1e3 / gain_uv
let quiet_shift_mv = (quiet_last - quiet_first) * 1e3
let quiet_shift_e = quiet_shift_mv * 1e3 / gain_uv
let servo_shift_mv = (servo_last - servo_first) * 1e3

* Time the servo hold after the 64th injection
meas tran inj_fall when v(inj)=0.9 fall=64
meas tran hold_end when v(xch.xcsa.look)=0.9 rise=64
meas tran quiet_hold_end when v(xchq.xcsa.look)=0.9 rise=64
let hold_after_us = (hold_end - inj_fall) * 1e6
let quiet_hold_after_us = (quiet_hold_end - inj_fall) * 1e6
print gain_uv shift_mv shift_e quiet_shift_mv quiet_shift_e servo_shift_mv hold_after_us quiet_hold_after_us
wrdata train.txt v(inj) v(hit) v(xch.out) v(xch.vthr) v(xch.xcsa.sx) v(xch.xcsa.sy) v(xch.servo) v(in) v(xch.xinj.plate) v(xchq.out) v(xchq.xcsa.sx) v(xchq.xcsa.sy) v(xchq.servo) v(xch.xcsa.gx) v(xch.xcsa.gy) v(xch.xcsa.look)
.endc
