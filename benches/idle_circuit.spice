* Channel for the idle current at trim code 15
* The idle script writes vth, tuned on the nominal die at the corner.

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Vvbl vbl 0 {vbl_v}
Vvcal vcal 0 0
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
Xinj 0 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2

* Trim code 15
Xb0 vddd 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 vddd 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 vddd 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 vddd 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Channel wired block by block, with the discriminator's supply apart
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xref iref vddp periphery_iref iref={iref_a}
Xcsa in out in vbl ibn ibc ibf ibl wake fast blank inj en boost boost servo servo vdd 0 csa
Vdisc vdd vdd_disc 0
Xdisc out vthr hit ib1 ib2 blank en vdd_disc 0 disc
Xtrim vth vthr b0 b1 b2 b3 ilsb en vdd 0 trimdac
Xinj in inj vcal en vdd 0 inject
Xbias iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd 0 bias
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

.save i(vdd) i(vdisc) i(vvth) i(vvbl) i(vvcal) v(out) v(vthr) v(hit)
.control
tran 10n 20u 0 100n
meas tran supply avg i(vdd) from=15u to=20u
meas tran discriminator avg i(vdisc) from=15u to=20u
meas tran threshold avg i(vvth) from=15u to=20u
meas tran baseline avg i(vvbl) from=15u to=20u
meas tran calibration avg i(vvcal) from=15u to=20u
meas tran hits max v(hit) from=1u to=20u
let gap = v(vthr) - v(out)
meas tran margin avg gap from=15u to=20u
echo "result idle $&supply $&discriminator $&threshold $&baseline $&calibration $&hits $&margin"
.endc
