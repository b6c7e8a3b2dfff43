* CSA feedback loop gain
.include fixtures.spice
.include levels.spice
.param cdet=200f

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vbl vbl 0 {vbl_v}

* Drive the controls through buffers
Ven enin 0 {vdd}
Vwake wakein 0 0
Vfast fastin 0 0
Xben enin 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xbwake wakein 0 0 vdig vdig wake sky130_fd_sc_hd__buf_2
Xbfast fastin 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* Break the CSA loop between fb and in
Xdet x 0 detector cdet={cdet} ileak={ileak_a}
Xcsa x out y vbl ibn ibc ibf ibl wake fast 0 0 en bo bo so sg vdd 0 csa

* Hold the leakage servo at its operating point
* The servo stays a closed loop around the amplifier when the CSA loop is broken, and with
* the open-loop gain in its path it would swamp the input below 1 MHz. sg follows so at DC only.
Rhold so sg 1t
Chold sg vdd 1

* Load the output with the discriminator, whose input turns negative-resistive above 100 MHz
Vthr thr 0 {vbl_v + 0.055}
Iib1 ib1 0 70n
Iib2 ib2 0 70n
Vblank blankin 0 0
Xbblank blankin 0 0 vdig vdig blank sky130_fd_sc_hd__buf_2
Xdisc out thr hit ib1 ib2 blank en vdd 0 disc
Xhit hit 0 0 vdig vdig hitb sky130_fd_sc_hd__inv_1
Ibn ibn 0 250n
Ibc ibc 0 100n
Ibf ibf 0 40n
Ibl ibl 0 20n
Vz x y dc 0 ac 0
Iz 0 x dc 0 ac 0

.options sparse
.control
alter Vz acmag=1
ac dec 40 1 10g
let tv = -v(y)/v(x)
alter Vz acmag=0
alter Iz acmag=1
ac dec 40 1 10g
let iy = -ac2.i(vz)
let ix = iy + 1
let ti = -iy/ix
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_main.txt t
.endc
