* Leakage servo loop gain
.include fixtures.spice
.include levels.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vbl vbl 0 {vbl_v}

* Drive the controls through buffers
Ven enin 0 {vdd}
Vwake wakein 0 0
Vslow slowin 0 0
Vfast fastin 0 {vdd}
Xben enin 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xbwake wakein 0 0 vdig vdig wake sky130_fd_sc_hd__buf_2
Xbslow slowin 0 0 vdig vdig slow sky130_fd_sc_hd__buf_2
Xbfast fastin 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2

* Break the servo between so and sg, slow mode, 0 nA leakage
Xdets0 ins0 0 detector cdet=200f ileak=0
Xcsas0 ins0 outs0 ins0 vbl ibns0 ibcs0 ibfs0 ibls0 wake slow 0 0 en bos0 bos0 ys0 xs0 vdd 0 csa
Cloads0 outs0 0 25f
Ibns0 ibns0 0 250n
Ibcs0 ibcs0 0 100n
Ibfs0 ibfs0 0 40n
Ibls0 ibls0 0 20n
Vzs0 xs0 ys0 dc 0 ac 0
Izs0 0 xs0 dc 0 ac 0

* Break the servo between so and sg, slow mode, 10 nA leakage
Xdets10 ins10 0 detector cdet=200f ileak={ileak_a}
Xcsas10 ins10 outs10 ins10 vbl ibns10 ibcs10 ibfs10 ibls10 wake slow 0 0 en bos10 bos10 ys10 xs10 vdd 0 csa
Cloads10 outs10 0 25f
Ibns10 ibns10 0 250n
Ibcs10 ibcs10 0 100n
Ibfs10 ibfs10 0 40n
Ibls10 ibls10 0 20n
Vzs10 xs10 ys10 dc 0 ac 0
Izs10 0 xs10 dc 0 ac 0

* Break the servo between so and sg, fast mode, 10 nA leakage
Xdetf10 inf10 0 detector cdet=200f ileak={ileak_a}
Xcsaf10 inf10 outf10 inf10 vbl ibnf10 ibcf10 ibff10 iblf10 wake fast 0 0 en bof10 bof10 yf10 xf10 vdd 0 csa
Cloadf10 outf10 0 25f
Ibnf10 ibnf10 0 250n
Ibcf10 ibcf10 0 100n
Ibff10 ibff10 0 40n
Iblf10 iblf10 0 20n
Vzf10 xf10 yf10 dc 0 ac 0
Izf10 0 xf10 dc 0 ac 0

* Break the servo between so and sg, fast mode, 0 nA leakage
Xdetf0 inf0 0 detector cdet=200f ileak=0
Xcsaf0 inf0 outf0 inf0 vbl ibnf0 ibcf0 ibff0 iblf0 wake fast 0 0 en bof0 bof0 yf0 xf0 vdd 0 csa
Cloadf0 outf0 0 25f
Ibnf0 ibnf0 0 250n
Ibcf0 ibcf0 0 100n
Ibff0 ibff0 0 40n
Iblf0 iblf0 0 20n
Vzf0 xf0 yf0 dc 0 ac 0
Izf0 0 xf0 dc 0 ac 0

.options sparse
.control

* Inject at slow mode, 0 nA
alter Vzs0 acmag=1
ac dec 40 1 10g
let tv = -v(ys0)/v(xs0)
alter Vzs0 acmag=0
alter Izs0 acmag=1
ac dec 40 1 10g
let iy = -ac2.i(vzs0)
let ix = iy + 1
let ti = -iy/ix
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_slow_0na.txt t
alter Izs0 acmag=0

* Inject at slow mode, 10 nA
alter Vzs10 acmag=1
ac dec 40 1 10g
let tv = -v(ys10)/v(xs10)
alter Vzs10 acmag=0
alter Izs10 acmag=1
ac dec 40 1 10g
let iy = -ac4.i(vzs10)
let ix = iy + 1
let ti = -iy/ix
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_slow_10na.txt t
alter Izs10 acmag=0

* Inject at fast mode, 10 nA
alter Vzf10 acmag=1
ac dec 40 1 10g
let tv = -v(yf10)/v(xf10)
alter Vzf10 acmag=0
alter Izf10 acmag=1
ac dec 40 1 10g
let iy = -ac6.i(vzf10)
let ix = iy + 1
let ti = -iy/ix
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
wrdata loop_fast_10na.txt t
alter Izf10 acmag=0
* Inject at fast mode, 0 nA
alter Vzf0 acmag=1
ac dec 40 1 10g
let tv = -v(yf0)/v(xf0)
alter Vzf0 acmag=0
alter Izf0 acmag=1
ac dec 40 1 10g
let iy = -ac8.i(vzf0)
let ix = iy + 1
let ti = -iy/ix
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
wrdata loop_fast_0na.txt t
alter Izf0 acmag=0
.endc
