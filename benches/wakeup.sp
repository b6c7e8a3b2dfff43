wakeup: first 3000 e- hit after power-down with 10 nA flowing
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_v}
Vvcal vcal 0 0

* Run from the operating point, power down for 60 us, then enable
Ven en_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 62u 0 62.002u {vdd})
Xen en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 8
Xb0 0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 0 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 0 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel, detector and reference
Xdet in 0 detector cdet=200f ileak=10n
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 channel
Xref iref vddp periphery_iref iref={iref_a}
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

* 3000 e- every 1 us from enable, through a probe for the post-processor
* The train runs to the end, so the settled baseline is read with the pulses present.
Vq in q 0
Iq q 0 pulse(0 {3000*qe/5n} 62.5u 10p 10p 4.99n 1u 60)

.save v(en) v(hit) i(vq) v(in) v(xch.out) v(xch.vthr) v(xch.blank) v(xch.fast) v(xch.wake) v(xch.servo) v(xch.ilsb)
.tran 5n 122u 0 50n

.control
run
meas tran vin_en find v(in) at=62u
let vin_at_en_mv = vin_en*1000
print vin_at_en_mv

* Time the baseline's settling
* Sample the threshold overdrive just before each pulse, and take the last sample as final.
let overdrive = v(xch.vthr) - v(xch.out)
meas tran final_v find overdrive at=121.45u
let settle_s = 0.45u
let k = 0
while k < 60
  let sample_t = 62.45u + k * 1u
  meas tran sample_v find overdrive at=$&sample_t
  if abs(sample_v - final_v) > 3.3m
    let settle_s = sample_t + 1u - 62u
  end
  let k = k + 1
end
let settle_us = settle_s * 1e6
print settle_us

* Show how far the baseline still moves over the last 10 us, since the last sample is taken as final
meas tran early_v find overdrive at=111.45u
let end_drift_mv = abs(final_v - early_v) * 1000
print end_drift_mv
wrdata wakeup.txt v(en) i(vq) v(hit)
wrdata wakeup_more.txt v(in) v(xch.out) v(xch.vthr) v(xch.blank) v(xch.fast) v(xch.wake) v(xch.servo) v(xch.ilsb)
.endc
