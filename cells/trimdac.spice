* Threshold trim DAC
.subckt trimdac vth vthr b0 b1 b2 b3 ilsb en vdd vss

* Threshold resistor and filter
XRt vth vthr vss sky130_fd_pr__res_high_po w=1.41 l=352 $ 80 kohm, 3.3 mV step with the 41 nA unit, 1.41 um body keeps the width error and Pelgrom term under 0.2%
* Four equal plates of 16 um make the 2 pF, because the kit's MIM generator stops at 30 um a side.
* The area is that of one 32 um plate, and the longer edge adds about 1% in the model.
XCf_a vthr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 2 pF in all, kT/C about 45 uV and 170 ns settling with R_t
XCf_b vthr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ filter plate
XCf_c vthr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ filter plate
XCf_d vthr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ filter plate

* Reference unit fed by ilsb
XMref ilsb ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 um2 unit near weak inversion, about 3% current sigma

* Kick the unit gates at enable
* In power-down the bias block parks ilsb at vss, and 40 nA alone takes about 15 us to charge the
* 16 unit gates back to their 0.58 V working level. A capacitor precharged to vdd in power-down
* is shared onto them at enable, so vthr settles within the blank time.
XMkick_sw kick en ilsb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares the kick charge while en is high
XMkick_pre kick en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak precharge in power-down
XCkick vss kick sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 $ 300 fF against about 640 fF of gates, lands the line near 0.58 V at tt

* Bit 0 unit
XMu0 d0 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, same as XMref

* Bit 1 units
XMu1a d1 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu1b d1 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* Bit 2 units
XMu2a d2 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu2b d2 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu2c d2 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu2d d2 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* Bit 3 units
XMu3a d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3b d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3c d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3d d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3e d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3f d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3g d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMu3h d3 ilsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink

* Steer each group to vthr or to vth
* A group that is off keeps its current, steered to vth, so its drains stay within the 50 mV
* between vth and vthr. Cut instead, the drains fell to vss and each code change kicked the
* shared gate line by up to 22 mV through the units' drain-gate capacitance, which only the
* 40 nA diode restored, over several microseconds. The vth pin also draws a current that no
* code changes.
XMs0 vthr s0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 40 nA, l=0.5 keeps off-leakage into vthr low
XMs1 vthr s1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 80 nA
XMs2 vthr s2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 160 nA
XMs3 vthr s3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode at 320 nA, under 1 mV drop
XMt0 vth sn0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMs0, so the drain sits as high on either side
XMt1 vth sn1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMs1
XMt2 vth sn2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMs2
XMt3 vth sn3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMs3

* Gate each bit with en
XPn0 sn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPe0 sn0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNn0 sn0 b0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNe0 x0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPi0 s0 sn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNi0 s0 sn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed

XPn1 sn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPe1 sn1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNn1 sn1 b1 x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNe1 x1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPi1 s1 sn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNi1 s1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed

XPn2 sn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPe2 sn2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNn2 sn2 b2 x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNe2 x2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPi2 s2 sn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNi2 s2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed

XPn3 sn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPe3 sn3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNn3 sn3 b3 x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNe3 x3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XPi3 s3 sn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
XNi3 s3 sn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage, static bits need no speed
.ends trimdac
