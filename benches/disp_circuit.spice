* Channel for the threshold search
* Vshift stands between the CSA output and the discriminator input. It stays at 0 V
* while the charge gains are taken, and a slow ramp of it later finds the threshold
* above the baseline. The search writes Vshift and the bit sources itself.

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Rhalf1 vddd half 1meg
Rhalf2 half 0 1meg
Vvbl vbl 0 {vbl_v}
Vvth vth 0 {vth_v}
Vvcal vcal 0 {vcal_v}
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Injection at 4 us, bits from the search's sources
Vinj inj_drive 0 pwl(0 0 4u 0 4.002u {vdd})
Xinjbuf inj_drive 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2
Xb0 bit0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 bit1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 bit2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 bit3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Blocks, wired as in the channel
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xref iref vddp periphery_iref iref={iref_a}
Xcsa in out in vbl ibn ibc ibf ibl wake fast en boost boost servo servo vdd 0 csa
Xdisc inp vthr hit ib1 ib2 blank en vdd 0 disc
Xtrim vth vthr b0 b1 b2 b3 ilsb en vdd 0 trimdac
Xinject in inj vcal en vdd 0 inject
Xbias iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd 0 bias
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1

* Detector charge of 2000 e- at 2 us
Iq in 0 pulse(0 {2000*qe/5n} 2u 10p 10p 4.99n 1)
