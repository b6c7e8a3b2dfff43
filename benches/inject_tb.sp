* Injection circuit testbench
.include fixtures.spice
.include levels.spice
.param vcal_v=0.096

* Power the block and the buffers
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Enable, then fire one injection pulse
Ven_in en_in 0 pwl(0 0 0.5u 0 0.502u {vdd})
Xen_buf en_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Vinj_in inj_in 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)
Xinj_buf inj_in 0 0 vdig vdig inj sky130_fd_sc_hd__buf_2

* Set vcal and a zero-volt reference
Vcal vcal 0 {vcal_v}
Vcal_zero vcal_zero 0 0

* Hold each input at a virtual ground with an ideal integrator
* Integrating a 0 V source's current picked up about 5 pA of numerical offset, so the charge is read from an integrator output instead.
Xcal in_cal inj vcal en vdd 0 inject
Eamp_cal out_cal 0 0 in_cal 1e6
Cfb_cal in_cal out_cal 10f
Rfb_cal in_cal out_cal 1e14
Xzero in_zero inj vcal_zero en vdd 0 inject
Eamp_zero out_zero 0 0 in_zero 1e6
Cfb_zero in_zero out_zero 10f
Rfb_zero in_zero out_zero 1e14

.tran 1n 5u

* Read the integrators before and after each edge
.meas tran vo_cal_0_v find v(out_cal) at=1.9u
.meas tran vo_cal_1_v find v(out_cal) at=2.9u
.meas tran vo_cal_2_v find v(out_cal) at=3.9u
.meas tran vo_cal_3_v find v(out_cal) at=4.9u
.meas tran vo_zero_0_v find v(out_zero) at=1.9u
.meas tran vo_zero_1_v find v(out_zero) at=2.9u
.meas tran vo_zero_2_v find v(out_zero) at=3.9u
.meas tran vo_zero_3_v find v(out_zero) at=4.9u

* Measure the switch charge during the break-before-make gap
.meas tran vo_zero_max_v max v(out_zero) from=1.9u to=2.9u
.meas tran vo_zero_min_v min v(out_zero) from=1.9u to=2.9u
.meas tran q_glitch_e param='(vo_zero_max_v-vo_zero_min_v)*10f/qe'

* Convert to electrons into in, and to Cinj
* Electrons into in drive the integrator output up by q/Cfb.
.meas tran q_inj_e param='(vo_cal_1_v-vo_cal_0_v)*10f/qe'
.meas tran q_inj_fall_e param='(vo_cal_3_v-vo_cal_2_v)*10f/qe'
.meas tran q_zero_e param='(vo_zero_1_v-vo_zero_0_v)*10f/qe'
.meas tran q_zero_fall_e param='(vo_zero_3_v-vo_zero_2_v)*10f/qe'
.meas tran cinj_ff param='(q_inj_e-q_zero_e)*qe/vcal_v*1e15'
