* Channel for the model bench
* The model script writes the vth, vcal, injection, charge and bit sources on the nodes vth and
* vcal. Those pins and vbl reach the channel through 1 kohm, the source impedance that the model
* is compared under, the same as in the model's own circuit.

* Supplies
Vdd vdd 0 {vdd}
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

* Channel, detector, reference and load
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xref iref vddp periphery_iref iref={iref_a}
Xch in hit vth_pin vbl vcal_pin inj b0 b1 b2 b3 en iref vdd 0 channel
Xload hit 0 0 vddd vddd hit_b sky130_fd_sc_hd__inv_1
