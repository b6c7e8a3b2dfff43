* Discriminator alone for the model fit
* The model script writes the inp source and the vthr level. The bias sinks are the design
* currents, so the fit describes the discriminator as designed.

* Supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Rhalf1 vdig half 1meg
Rhalf2 half 0 1meg

* Bias sinks
Ib1 ib1 0 70n
Ib2 ib2 0 70n

* Threshold node behind R_t and its filter
Rthr vthr_source inn 80k $ R_t of the trim DAC
Cthr inn 0 2p $ the DAC's four filter plates

* CSA output impedance
Rcsa inp_source inp 10k

* Controls through the cells
Vblank_in blank_in 0 0
Ven_in en_in 0 {vdd}
Xbuf_blank blank_in 0 0 vdig vdig blank sky130_fd_sc_hd__buf_2
Xbuf_en en_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

Xdut inp inn hit ib1 ib2 blank en vdd 0 disc
Xload hit 0 0 vdig vdig hit_load sky130_fd_sc_hd__inv_1
