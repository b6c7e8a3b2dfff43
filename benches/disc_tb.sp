* Discriminator block bench
.include levels.spice

.param vthr_v={vbl_v + 0.055}
.param tau_rise=11n tau_decay=85n
* Peak of the difference of the two exponentials for these time constants
.param shape_peak=0.6423
.param od_small=5m od_mid=16m amp_large=0.5

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Bias sinks, parked at vdd in power-down
Ib1 ib1 0 pwl(0 70n 28u 70n 28.01u 0)
Ib2 ib2 0 pwl(0 70n 28u 70n 28.01u 0)
Spark1 vdd ib1 pd_ctl 0 park
Spark2 vdd ib2 pd_ctl 0 park
Vpd_ctl pd_ctl 0 pwl(0 0 28u 0 28.01u 1)
.model park sw vt=0.5 vh=0.1 ron=1k roff=1e12

* Threshold node behind R_t and its filter
Vthr vthr_src 0 {vthr_v}
Rthr vthr_src inn 83k
Cthr inn 0 2p

* CSA-shaped pulses on a slow ramp for the trip point
Bcsa inp_src inp_base v = {1/shape_peak} * (
+ (vthr_v - vbl_v + od_small) * u(time-1u) * (exp(-(time-1u)/tau_decay) - exp(-(time-1u)/tau_rise))
+ + (vthr_v - vbl_v + od_mid) * u(time-2u) * (exp(-(time-2u)/tau_decay) - exp(-(time-2u)/tau_rise))
+ + amp_large * u(time-3u) * (exp(-(time-3u)/tau_decay) - exp(-(time-3u)/tau_rise))
+ + amp_large * u(time-4u) * (exp(-(time-4u)/tau_decay) - exp(-(time-4u)/tau_rise))
+ + amp_large * u(time-4.45u) * (exp(-(time-4.45u)/tau_decay) - exp(-(time-4.45u)/tau_rise)) )
Vbase inp_base 0 pwl(0 {vbl_v} 5u {vbl_v} 6u {vthr_v-15m} 26u {vthr_v+15m} 27u {vbl_v})
Rcsa inp_src inp 10k

* Blank over the fourth pulse and the rise of the fifth, power-down at the end
Vblank_in blank_in 0 pwl(0 0 3.8u 0 3.801u {vdd} 4.6u {vdd} 4.601u 0)
Ven_in en_in 0 pwl(0 {vdd} 28u {vdd} 28.001u 0)
Xbuf_blank blank_in 0 0 vdig vdig blank sky130_fd_sc_hd__buf_2
Xbuf_en en_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

Xdut inp inn hit ib1 ib2 blank en vdd 0 disc
Xload hit 0 0 vdig vdig hit_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Gear keeps i(Vdd) free of trapezoidal ringing
option method=gear
save v(inp) v(inn) v(hit) v(xdut.fire) i(Vdd)
tran 0.1n 30u 0 2n

* Idle current at baseline
meas tran idle_a avg i(Vdd) from=0.6u to=0.95u
let idisc_ua = -idle_a*1e6
echo "idisc_ua = $&idisc_ua"

* Small overdrive
meas tran cross_small when v(inp)=v(inn) rise=1 td=0.9u
meas tran rise_small when v(hit)=0.9 rise=1 td=0.9u
meas tran fall_small when v(hit)=0.9 fall=1 td=0.9u
let delay_small_ns = (rise_small - cross_small)*1e9
let width_small_ns = (fall_small - rise_small)*1e9
echo "delay_small_ns = $&delay_small_ns"
echo "width_small_ns = $&width_small_ns"

* Threshold + 16 mV
meas tran cross_mid when v(inp)=v(inn) rise=1 td=1.9u
meas tran rise_mid when v(hit)=0.9 rise=1 td=1.9u
meas tran fall_mid when v(hit)=0.9 fall=1 td=1.9u
let delay_mid_ns = (rise_mid - cross_mid)*1e9
let width_mid_ns = (fall_mid - rise_mid)*1e9
echo "delay_mid_ns = $&delay_mid_ns"
echo "width_mid_ns = $&width_mid_ns"

* Large pulse and its supply current
meas tran cross_large when v(inp)=v(inn) rise=1 td=2.9u
meas tran rise_large when v(hit)=0.9 rise=1 td=2.9u
meas tran fall_large when v(hit)=0.9 fall=1 td=2.9u
meas tran fire_avg_a avg i(Vdd) from=3u to=3.5u
meas tran fire_min_a min i(Vdd) from=3u to=3.5u
let delay_large_ns = (rise_large - cross_large)*1e9
let width_large_ns = (fall_large - rise_large)*1e9
let ifire_avg_ua = -fire_avg_a*1e6
let ifire_peak_ua = -fire_min_a*1e6
echo "delay_large_ns = $&delay_large_ns"
echo "width_large_ns = $&width_large_ns"
echo "ifire_avg_ua = $&ifire_avg_ua"
echo "ifire_peak_ua = $&ifire_peak_ua"

* Output edges into the inv_1 load
meas tran hit_tr trig v(hit) val=0.18 rise=1 td=2.9u targ v(hit) val=1.62 rise=1 td=2.9u
meas tran hit_tf trig v(hit) val=1.62 fall=1 td=2.9u targ v(hit) val=0.18 fall=1 td=2.9u
let hit_rise_ns = hit_tr*1e9
let hit_fall_ns = hit_tf*1e9
echo "hit_rise_ns = $&hit_rise_ns"
echo "hit_fall_ns = $&hit_fall_ns"

* Blanked pulse
meas tran hit_blank_max max v(hit) from=3.9u to=4.5u
let hit_blanked_mv = hit_blank_max*1000
echo "hit_blanked_mv = $&hit_blanked_mv"

* Release of blank while the comparator is still high
meas tran fire_release find v(xdut.fire) at=4.62u
meas tran hit_release_max max v(hit) from=4.55u to=4.95u
let fire_at_release_v = fire_release
let hit_release_mv = hit_release_max*1000
echo "fire_at_release_v = $&fire_at_release_v"
echo "hit_release_mv = $&hit_release_mv"

* Trip point on the slow ramp, and edges counted there
meas tran rise_trip when v(hit)=0.9 rise=1 td=4.9u
meas tran inp_trip find v(inp) at=rise_trip
meas tran inn_trip find v(inn) at=rise_trip
let trip_mv = (inp_trip - inn_trip)*1000
echo "trip_mv = $&trip_mv"
let hit_high = v(hit) gt 0.9
let edges = 0
let k = 1
let n_points = length(hit_high)
let t_vec = time
while k < n_points
  if t_vec[k] > 5u
    if t_vec[k] < 28u
      if hit_high[k] > hit_high[k-1]
        let edges = edges + 1
      end
    end
  end
  let k = k + 1
end
let ramp_edges = edges
echo "ramp_edges = $&ramp_edges"

* Power-down current
meas tran pd_a avg i(Vdd) from=29.5u to=30u
let ipd_na = -pd_a*1e9
echo "ipd_na = $&ipd_na"
.endc
