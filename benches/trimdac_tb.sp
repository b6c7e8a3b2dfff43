* Trim DAC code sweep
.include levels.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vth vth 0 dc {vth_v} ac 1
* Unit current, cut and parked at vss in power-down as the bias block does
Ilsb 0 ilsb pwl(0 40n 32u 40n 32.01u 0)
Spark ilsb 0 pd_ctl 0 park
Vpd_ctl pd_ctl 0 pwl(0 0 32u 0 32.01u 1)
.model park sw vt=0.5 vh=0.1 ron=1k roff=1e12

* Enable and bit drivers, one code every 2 us, then power-down at code 8
Ven_in en_in 0 pwl(0 {vdd} 32u {vdd} 32.002u 0)
Vb0_in b0_in 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)
Vb1_in b1_in 0 pulse(0 {vdd} 4u 2n 2n 4u 8u)
Vb2_in b2_in 0 pulse(0 {vdd} 8u 2n 2n 8u 16u)
Vb3_in b3_in 0 pulse(0 {vdd} 16u 2n 2n 20u 40u)
Xbuf_en en_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xbuf_b0 b0_in 0 0 vdig vdig b0 sky130_fd_sc_hd__buf_2
Xbuf_b1 b1_in 0 0 vdig vdig b1 sky130_fd_sc_hd__buf_2
Xbuf_b2 b2_in 0 0 vdig vdig b2 sky130_fd_sc_hd__buf_2
Xbuf_b3 b3_in 0 0 vdig vdig b3 sky130_fd_sc_hd__buf_2

Xdut vth vthr b0 b1 b2 b3 ilsb en vdd 0 trimdac

* Disc input load on vthr
Cload vthr 0 10f

.control
set num_threads=1

* Check that R_t makes noise at code 0
noise v(vthr) Vth dec 10 1k 1G
setplot noise2
let vthr_noise_uv = onoise_total*1e6
echo "vthr_noise_uv = $&vthr_noise_uv"

save v(vthr) i(Vdd) i(Vth)
tran 5n 34u

* Sample each code at the end of its slot
let code = 0
let vthr_code = vector(16)
while code < 16
  let t_sample = 2u*(code+1) - 20n
  meas tran vsample find v(vthr) at=$&t_sample
  let vthr_code[code] = vsample
  let code = code + 1
end

* Report codes and steps
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = (vthr_code[k] - vthr_code[k+1])*1000
  let k = k + 1
end
let vthr0_mv = vthr_code[0]*1000
let vthr15_mv = vthr_code[15]*1000
let step_mv = (vthr_code[0] - vthr_code[15])*1000/15
let step_max_mv = maximum(steps)
let step_min_mv = minimum(steps)
let dnl_max_lsb = step_max_mv/step_mv - 1
let dnl_min_lsb = step_min_mv/step_mv - 1
print steps
echo "vthr0_mv = $&vthr0_mv"
echo "vthr15_mv = $&vthr15_mv"
echo "step_mv = $&step_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"

* Settling after each code change, to a tenth of a step
let tolerance = step_mv/10000
let settle_worst_us = 0
let code = 1
while code < 16
  let t_change = 2u*code
  let t_final = 2u*(code+1) - 20n
  let error = abs(v(vthr) - vthr_code[code])
  meas tran t_settle when error=tolerance cross=LAST from=$&t_change to=$&t_final
  let settle_us = (t_settle - t_change)*1e6
  if settle_us > settle_worst_us
    let settle_worst_us = settle_us
  end
  let code = code + 1
end
echo "settle_us = $&settle_worst_us"

* Supply current at code 15, vdd and vth together
meas tran ivdd avg i(Vdd) from=31u to=31.9u
meas tran ivth avg i(Vth) from=31u to=31.9u
let idd_ua = -(ivdd + ivth)*1e6
let ivdd_na = -ivdd*1e9
echo "idd_ua = $&idd_ua"
echo "ivdd_na = $&ivdd_na"

* Power-down with b3 still high
meas tran vthr_pd find v(vthr) at=33.9u
meas tran ipd_vdd avg i(Vdd) from=33.5u to=34u
meas tran ipd_vth avg i(Vth) from=33.5u to=34u
let vthr_pd_mv = vthr_pd*1000
let ipd_na = -(ipd_vdd + ipd_vth)*1e9
echo "vthr_pd_mv = $&vthr_pd_mv"
echo "ipd_na = $&ipd_na"

.endc
