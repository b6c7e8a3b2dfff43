* Channel model in the channel's testbench
* The model script writes vth, vcal, the charge, the bit sources and the model card. The
* discriminator's supply comes through Vdisc, so its current can be read. vth, vcal and vbl
* reach the model through the same 1 kohm as the transistors in the model bench.

* Supplies
Vdd vdd 0 {vdd}
Vdisc vdd vdd_disc 0
Vddd vddd 0 {vdd}
Vddp vddp 0 {vdd}
Rhalf1 vddd half 1meg
Rhalf2 half 0 1meg
Vvbl vbl_source 0 {vbl_v}
Xen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* Global pins through their source impedance
Rvbl vbl_source vbl {rsource}
Rvth vth vth_pin {rsource}
Rvcal vcal vcal_pin {rsource}

* Digital inputs through the cells
Xinjbuf inj_drive 0 0 vddd vddd inj sky130_fd_sc_hd__buf_2
Xb0 bit0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
Xb1 bit1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
Xb2 bit2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
Xb3 bit3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2

* Model, detector, reference and load
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xref iref vddp periphery_iref iref={iref_a}
Nch in hit vth_pin vbl vcal_pin inj b0 b1 b2 b3 en iref vdd 0 out vthr vdd_disc channel_model_fit
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1
