* Bias block testbench
.include fixtures.spice
.include levels.spice
.param t_en=25u

* Power the block, its loads and the enable buffer
* The loads sit on a supply of their own at the vdd level, so that Vdd carries the bias block's own current alone.
Vdd vdd 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vddp vddp 0 {vdd}
Vdig vdig 0 {vdd}

* Source iref from the periphery mirror
Xperiphery iref_source vddp periphery_iref iref={iref_a}
Vm_iref iref_source iref 0

* Enable after a long power-down
Ven_in en_in 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
Xen_buf en_in 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

Xdut iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd 0 bias

* Load the sink ports with pmos diodes
Vm_ibn ibn_load ibn 0
XMload_ibn ibn_load ibn_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibc ibc_load ibc 0
XMload_ibc ibc_load ibc_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibf ibf_load ibf 0
XMload_ibf ibf_load ibf_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibl ibl_load ibl 0
XMload_ibl ibl_load ibl_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ib1 ib1_load ib1 0
XMload_ib1 ib1_load ib1_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ib2 ib2_load ib2 0
XMload_ib2 ib2_load ib2_load vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load ilsb with the trim DAC nmos diode
Vm_ilsb ilsb ilsb_load 0
XMload_ilsb ilsb_load ilsb_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load the timing outputs like a few switch gates
Cl_wake wake 0 5f
Cl_fast fast 0 5f
Cl_blank blank 0 5f

.tran 5n {t_en+12u}

* Time the sequence from en rising
.meas tran t_wake_s trig v(en) val={vdd/2} rise=1 targ v(wake) val={vdd/2} fall=1
.meas tran t_fast_s trig v(en) val={vdd/2} rise=1 targ v(fast) val={vdd/2} fall=1
.meas tran t_blank_s trig v(en) val={vdd/2} rise=1 targ v(blank) val={vdd/2} fall=1
.meas tran wake_ns param='t_wake_s*1e9'
.meas tran fast_us param='t_fast_s*1e6'
.meas tran blank_us param='t_blank_s*1e6'

* Measure the settled currents
.meas tran i_ibn_a avg i(Vm_ibn) from={t_en+10u} to={t_en+12u}
.meas tran i_ibc_a avg i(Vm_ibc) from={t_en+10u} to={t_en+12u}
.meas tran i_ibf_a avg i(Vm_ibf) from={t_en+10u} to={t_en+12u}
.meas tran i_ibl_a avg i(Vm_ibl) from={t_en+10u} to={t_en+12u}
.meas tran i_ib1_a avg i(Vm_ib1) from={t_en+10u} to={t_en+12u}
.meas tran i_ib2_a avg i(Vm_ib2) from={t_en+10u} to={t_en+12u}
.meas tran i_ilsb_a avg i(Vm_ilsb) from={t_en+10u} to={t_en+12u}
.meas tran i_vdd_a avg i(Vdd) from={t_en+10u} to={t_en+12u}
.meas tran i_ibn_na param='i_ibn_a*1e9'
.meas tran i_ibc_na param='i_ibc_a*1e9'
.meas tran i_ibf_na param='i_ibf_a*1e9'
.meas tran i_ibl_na param='i_ibl_a*1e9'
.meas tran i_ib1_na param='i_ib1_a*1e9'
.meas tran i_ib2_na param='i_ib2_a*1e9'
.meas tran i_ilsb_na param='i_ilsb_a*1e9'
.meas tran idd_bias_na param='-i_vdd_a*1e9'

* Measure the power-down current of the supply and the reference pin
.meas tran i_vdd_pd_a avg i(Vdd) from={t_en-10u} to={t_en-1u}
.meas tran i_iref_pd_a avg i(Vm_iref) from={t_en-10u} to={t_en-1u}
.meas tran iref_pd_na param='i_iref_pd_a*1e9'
.meas tran ipd_bias_na param='(i_iref_pd_a-i_vdd_pd_a)*1e9'
