* CSA transient testbench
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

* Pulse a CSA at 10 nA leakage
Vmeta vdd vdda 0
Xdeta ina 0 detector cdet=200f ileak={ileak_a}
Xa ina outa ina vbl ibna ibca ibfa ibla wake fast 0 0 en boa boa soa soa vdda 0 csa
Cla outa 0 25f
Ibna ibna 0 250n
Ibca ibca 0 100n
Ibfa ibfa 0 40n
Ibla ibla 0 20n
Iq2k ina 0 pulse(0 {2000*qe/5n} 2u 10p 10p 4.99n 1)
Iq20k ina 0 pulse(0 {20000*qe/5n} 4u 10p 10p 4.99n 1)

* Hold a second CSA at zero leakage
Xdetb inb 0 detector cdet=200f ileak=0
Xb inb outb inb vbl ibnb ibcb ibfb iblb wake fast 0 0 en bob bob sob sob vdd 0 csa
Clb outb 0 25f
Ibnb ibnb 0 250n
Ibcb ibcb 0 100n
Ibfb ibfb 0 40n
Iblb iblb 0 20n

.options sparse
.control
save v(outa) v(outb) v(ina) v(vbl) i(vmeta) v(soa) v(sob)
tran 0.5n 5.5u

* Measure baselines and supply current
meas tran base10 avg v(outa) from=1.5u to=1.99u
meas tran base0 avg v(outb) from=1.5u to=1.99u
meas tran iddavg avg i(vmeta) from=1.5u to=1.99u
meas tran vblavg avg v(vbl) from=1.5u to=1.99u
let baseline_10na_mv = (base10 - vblavg) * 1e3
let baseline_0na_mv = (base0 - vblavg) * 1e3
let idd_ua = iddavg * 1e6

* Measure gain and return at 2000 e-
* Return times count from the start of the charge pulse, to 10% of the peak above baseline.
meas tran peak2k max v(outa) from=2u to=2.5u
meas tran tpk2k max_at v(outa) from=2u to=2.5u
let gain_uv = (peak2k - base10) / 2000 * 1e6
let tpeak_ns = (tpk2k - 2u) * 1e9
let thr2k = base10 + 0.1 * (peak2k - base10)
meas tran tr2k when v(outa)=$&thr2k fall=1 from=$&tpk2k to=3.9u
let tret2k_ns = (tr2k - 2u) * 1e9

* Measure the return from 20 ke-
meas tran peak20k max v(outa) from=4u to=5.5u
meas tran tpk20k max_at v(outa) from=4u to=5.5u
let thr20k = base10 + 0.1 * (peak20k - base10)
meas tran tr20k when v(outa)=$&thr20k fall=1 from=$&tpk20k to=5.5u
let tret20k_ns = (tr20k - 4u) * 1e9
let swing20k_mv = (peak20k - base10) * 1e3

print baseline_10na_mv baseline_0na_mv gain_uv tpeak_ns tret2k_ns tret20k_ns swing20k_mv idd_ua
.endc
