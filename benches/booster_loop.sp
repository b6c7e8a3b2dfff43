* Cascode booster loop gain
.include fixtures.spice
.include levels.spice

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

* Break the booster loop between bo and the cascode gate bg
Xdet in 0 detector cdet=200f ileak={ileak_a}
Xcsa in out in vbl ibn ibc ibf ibl wake fast 0 0 en y x so so vdd 0 csa
Cload out 0 25f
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
wrdata loop_booster.txt t
.endc
