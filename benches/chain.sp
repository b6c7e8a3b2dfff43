chain: the whole channel at 10 nA and at 0 nA leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice

* Supplies: channel, digital drivers and periphery apart
Vdd10 vdd10 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_v}
Vvcal vcal 0 {3000*qe/cinj_f}

* Enable: running from the operating point, then two rounds of power-down and wake-up
Ven en_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 22u 0 22.002u {vdd} 43u {vdd} 43.002u 0 63u 0 63.002u {vdd})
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
Vq10 in10 q10 0
Vq0 in0 q0 0
Iq10_1k q10 0 pulse(0 {1000*qe/5n} 32u 10p 10p 4.99n 1)
Iq10_3k q10 0 pulse(0 {3000*qe/5n} 34u 10p 10p 4.99n 1)
Iq10_10k q10 0 pulse(0 {10000*qe/5n} 36u 10p 10p 4.99n 1)
Iq10_20k q10 0 pulse(0 {20000*qe/5n} 38u 10p 10p 4.99n 1)
Iq10_wake q10 0 pulse(0 {3000*qe/5n} 76u 10p 10p 4.99n 1)
Iq10_last q10 0 pulse(0 {1000*qe/5n} 78u 10p 10p 4.99n 1)
Iq0_1k q0 0 pulse(0 {1000*qe/5n} 32u 10p 10p 4.99n 1)
Iq0_3k q0 0 pulse(0 {3000*qe/5n} 34u 10p 10p 4.99n 1)
Iq0_10k q0 0 pulse(0 {10000*qe/5n} 36u 10p 10p 4.99n 1)
Iq0_20k q0 0 pulse(0 {20000*qe/5n} 38u 10p 10p 4.99n 1)
Iq0_wake q0 0 pulse(0 {3000*qe/5n} 76u 10p 10p 4.99n 1)
Iq0_last q0 0 pulse(0 {1000*qe/5n} 78u 10p 10p 4.99n 1)

.save v(inj) v(en) v(hit10) v(hit0) i(vq10) i(vq0) v(in10) v(in0) v(xch10.out) v(xch10.vthr) v(xch0.out) v(xch0.vthr) i(vdd10) v(xch10.blank) v(xch10.fast) v(xch10.wake) v(xch10.servo) v(xch0.servo)
.tran 2n 80u 0 20n

.control
run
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
