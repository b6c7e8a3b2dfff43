enc: equivalent noise charge with a 200 fF detector and 10 nA leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice
.options sparse
.param cdet=200f

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v} ac 1
* Hold the threshold 0.3 V up, so the discriminator never fires and kicks the CSA output
* during the gain pulse
Vvth vth 0 {vth_v + 0.3}
Vvcal vcal 0 0
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel with the leakage's shot noise
Xdet in 0 detector cdet={cdet} ileak={ileak_a}
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 channel
Xref iref vddp periphery_iref iref={iref_a}
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

* The same channel without the shot-noise element
Xdetq inq 0 detector_quiet cdet={cdet} ileak={ileak_a}
Xchq inq hitq vth vbl vcal inj b0 b1 b2 b3 en irefq vdd 0 channel
Xrefq irefq vddp periphery_iref iref={iref_a}
Xloadq hitq 0 0 vddd vddd hitq_b sky130_fd_sc_hd__inv_1

* Charge gain from 2000 e- at 2 us
Iq in 0 pulse(0 {2000*qe/5n} 2u 10p 10p 4.99n 1)

.control
tran 1n 3u
meas tran base find v(xch.out) at=1.99u
meas tran top max v(xch.out) from=2u to=2.5u
let gain = (top - base)/2000

* Integrated output noise of each channel over the gain
noise v(xch.out, xch.vthr) Vvbl dec 20 1k 1g
setplot noise2
let total_shot = onoise_total
noise v(xchq.out, xchq.vthr) Vvbl dec 20 1k 1g
setplot noise4
let total_quiet = onoise_total
let gain_uv = tran1.gain*1e6
let vnoise_uv = noise2.total_shot*1e6
let enc_e = noise2.total_shot/tran1.gain
let enc_quiet_e = total_quiet/tran1.gain
print gain_uv vnoise_uv enc_e enc_quiet_e
.endc
