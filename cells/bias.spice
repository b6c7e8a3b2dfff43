* Bias and wake-up timing
.subckt bias iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd vss

* Buffer en
XMen_n1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic at l=0.5 to keep power-down leakage low
XMen_p1 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMen_n2 en_on en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMen_p2 en_on en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* Mirror the reference
* Every mirror is made of one repeated unit (w=0.5, l=4, 10 nA) because the kit shifts Vt with width at the corners, and ratios set by width drifted by up to 14% there.
XMref_sw iref en_on nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the reference branch in power-down, a few mV drop at 100 nA
XMref_1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit, 4% wider than the output units to offset their higher drain voltage
XMref_2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_6 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_7 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_8 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_9 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_10 nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.535 l=4 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ diode unit
XMref_park nref en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror gates at vss
Cw_nref nref vss 5f $ wire estimate

* Kick nref at enable
* The mirror gates take about 0.2 pC to reach their working level, which iref alone delivers in about 2 us.
* A capacitor precharged to vdd in power-down is shared onto nref at enable, so the mirrors restart within tens of nanoseconds.
XMkick_sw kick en_on nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the kick charge at enable
XMkick_pre kick en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak precharge, so the overlap with the kick switch costs little charge
XCkick vss kick sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 160 fF, shares nref to its 0.50 V working level at tt

* Sink the port currents
XMibn_1 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 units, 250 nA
XMibn_2 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_3 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_4 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_5 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_6 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_7 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_8 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_9 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_10 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_11 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_12 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_13 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_14 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_15 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_16 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_17 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_18 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_19 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_20 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_21 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_22 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_23 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_24 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_25 ibn_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibn_sw ibn en_on ibn_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMibn_up ibn en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the receiving pmos diode off in power-down

XMibc_1 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 units, 100 nA
XMibc_2 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_3 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_4 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_5 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_6 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_7 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_8 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_9 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_10 ibc_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibc_sw ibc en_on ibc_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMibc_up ibc en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up

XMibf_1 ibf_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units, 40 nA
XMibf_2 ibf_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibf_3 ibf_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibf_4 ibf_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibf_sw ibf en_on ibf_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMibf_up ibf en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up

XMibl_1 ibl_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units, 20 nA
XMibl_2 ibl_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMibl_sw ibl en_on ibl_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMibl_up ibl en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up

XMib1_1 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 units, 70 nA
XMib1_2 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_3 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_4 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_5 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_6 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_7 ib1_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib1_sw ib1 en_on ib1_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMib1_up ib1 en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up

XMib2_1 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 units, 70 nA
XMib2_2 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_3 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_4 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_5 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_6 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_7 ib2_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMib2_sw ib2 en_on ib2_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMib2_up ib2 en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up

* Source ilsb into the trim DAC
XMlsb_1 lsb_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units, 20 nA
XMlsb_2 lsb_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMlsb_sw lsb_gate en_on lsb_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch switch
XMlsb_diode lsb_gate lsb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode at 20 nA
XMlsb_out1 lsb_out lsb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two copies of the diode give 40 nA
XMlsb_out2 lsb_out lsb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second copy
XMlsb_osw ilsb en_n lsb_out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch
XMlsb_park lsb_gate en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the pmos gates at vdd
XMlsb_down ilsb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the trim DAC diode off in power-down

* Time the wake phase
XMwake_src1 wake_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units, 20 nA discharges the ramp in 2.1 us at tt, 1.7 to 2.6 us over the corners
XMwake_src2 wake_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMwake_sw wake_ramp en_on wake_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the ramp
XMwake_pre wake_ramp en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge to vdd in power-down
XCwake vss wake_ramp sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 40 fF with about 15 fF of detector gate and junctions; the load gate and the servo filter preset settle within it after a long power-down
XMwake_dn wake_trip wake_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ detector inverter, short enough to keep the ramp load small
XMwake_dp wake_trip wake_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ detector inverter
XMwake_fb wake_ramp wake_trip wake_latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snaps the ramp to vss once tripped
XMwake_fe wake_latch en_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the snap off the precharge in power-down

* Drive wake while enabled and not tripped
XMwake_n1 wake en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMwake_n2 wake wake_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMwake_p1 wake_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMwake_p2 wake wake_trip wake_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* Time the fast phase
XMfast_src1 fast_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units, 20 nA
XMfast_src2 fast_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMfast_sw fast_ramp en_on fast_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the ramp
XMfast_pre fast_ramp en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge to vdd in power-down
XCfast vss fast_ramp sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ 154 fF, 8.6 us at tt (7.6 to 9.6 us), so the 0 nA servo settles the overshoot that follows the preset
XMfast_dn fast_trip fast_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long detector inverter limits the crowbar on the slow ramp
XMfast_dp fast_trip fast_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ detector inverter
XMfast_fb fast_ramp fast_trip fast_latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snap to vss
XMfast_fe fast_latch en_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snap enable

* Drive fast while enabled and not tripped
XMfast_n1 fast en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMfast_n2 fast fast_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMfast_p1 fast_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMfast_p2 fast fast_trip fast_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* Time the blank phase
XMblank_src1 blank_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units, 20 nA
XMblank_src2 blank_d nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XMblank_sw blank_ramp en_on blank_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the ramp
XMblank_pre blank_ramp en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge to vdd in power-down
XCblank vss blank_ramp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 209 fF, 11.3 us at tt (10.1 to 12.7 us), about 2.8 us past fast
XMblank_dn blank_trip blank_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long detector inverter limits the crowbar on the slow ramp
XMblank_dp blank_trip blank_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ detector inverter
XMblank_fb blank_ramp blank_trip blank_latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snap to vss
XMblank_fe blank_latch en_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snap enable

* Drive blank unless enabled and tripped
XMblank_n1 blank en_on blank_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMblank_n2 blank_mid blank_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMblank_p1 blank en_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMblank_p2 blank blank_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
.ends bias
