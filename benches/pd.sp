pd: power-down current with no detector leakage
.include fixtures.spice
.include levels.spice
.include ../cells/channel.spice

* Supplies, each pin through its own source
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_v}
Vvcal vcal 0 {3000*qe/cinj_f}
Xen 0 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 15
Xb0 vddd 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 vddd 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 vddd 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel in power-down, the periphery's reference still on
Xdet in 0 detector cdet=200f ileak=0
Xch in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd 0 channel
Xref iref_source vddp periphery_iref iref={iref_a}
Viref iref_source iref 0
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

.save i(vdd) i(viref) i(vvth) i(vvbl) i(vvcal) v(iref) v(hit)
.tran 10n 20u 0 100n

.control
run
meas tran supply avg i(vdd) from=15u to=20u
meas tran reference avg i(viref) from=15u to=20u
meas tran threshold avg i(vvth) from=15u to=20u
meas tran baseline avg i(vvbl) from=15u to=20u
meas tran calibration avg i(vvcal) from=15u to=20u
meas tran iref_pin find v(iref) at=20u
let ivdd_na = -supply*1e9
let iref_na = abs(reference)*1e9
let ipins_na = (abs(threshold) + abs(baseline) + abs(calibration))*1e9
let ipd_na = ivdd_na + iref_na + ipins_na
let iref_pin_v = iref_pin
print ivdd_na iref_na ipins_na ipd_na iref_pin_v
.endc
