* Charge injection
.subckt inject in inj vcal en vdd vss

* Invert en
XMen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l=0.35 to cut leakage in power-down
XMen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width for a mid-rail trip

* Select vcal only when enabled and inj low
* In power-down the plate is parked at vss, a rail that needs nothing from vcal. The step up to vcal at enable falls inside the wake and blank phase.
XMuse_n1 use_vcal inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMuse_n2 use_vcal en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMuse_p1 use_vcal_mid inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR, logic
XMuse_p2 use_vcal en_n use_vcal_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pfets of the NOR, logic
XMuse_in use_vss use_vcal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMuse_ip use_vss use_vcal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* Drive the switches without overlap
* The two NORs are cross-coupled, so each switch gate rises only after the other has fallen.
XMga_n1 gate_vcal use_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMga_n2 gate_vcal gate_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMga_p1 gate_vcal_mid use_vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMga_p2 gate_vcal gate_vss gate_vcal_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMgb_n1 gate_vss use_vcal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMgb_n2 gate_vss gate_vcal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XMgb_p1 gate_vss_mid use_vcal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XMgb_p2 gate_vss gate_vcal gate_vss_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* Switch the plate between vcal and vss
XMsw_vcal plate gate_vcal vcal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, vcal under 0.6 V leaves over 1 V of drive
XMsw_vss plate gate_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, parks the plate at vss in power-down

* Couple the plate to in
* The top plate (c1) faces in because the m3 bottom plate carries most of the substrate capacitance.
XCinj plate in sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF, 3000 e- at vcal = 96 mV

* Ballast the plate
* Switch channel charge lands on the plate while both switches are open, and reached in as a 1500 e- glitch.
* A grounded capacitor on the plate cuts that to about 300 e- peak to peak. The injected charge is unchanged because the plate always settles to vcal or vss.
XCplate vss plate sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35 $ 41 fF, eight times Cinj

Cw_plate plate vss 0.5f $ wire estimate
Cw_in in vss 0.3f $ wire estimate
.ends inject
