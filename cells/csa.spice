* Charge-sensitive amplifier
.subckt csa in out fb vbl ibn ibc ibf ibl wake fast blank inj en bo bg so sg vdd vss

* Input branch
XMin n1 in vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 uA in weak inversion, gm 115 uS, Cgg about 80 fF against the 200 fF detector
XMcas out bg n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak inversion, small drain for a light out node, 0.16 V across it at the baseline
XMld nc pl vdd vdd sky130_fd_pr__pfet_01v8 w=12 nf=20 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 fingers of XMdn for 5 uA, small gate area so ibn settles within 200 ns of enable
XMle ncs enb nc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ power-down cut, the low-Vt cascode alone leaks 40 nA at fast_hot; below the load so its drop costs headroom only
XMlc out ibn ncs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt cascode biased from ibn itself, leaves about 0.45 V across the load
XMdn ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 250 nA diode, one finger of the load

* Load gate filter
* Filter the load gate, because the diode's noise reaches out amplified 20 times. XCpl loses its
* level over a long power-down, and the supply ramp carries it to vdd, so it is parked at vss with
* en low and fast mode shorts the filter resistor.
XMrn ibn en pl vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ filter resistor, a few hundred kohm with en high
XCpl pl vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, pole of a few hundred kHz
XMrb ibn fast pl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the filter in fast mode, so pl follows the diode up from vss and settles within about 1 us of enable at tt

* Cascode booster
XMbs bo n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt at 100 nA holds n1 near 0.34 V for cascode headroom, small for a fast n1 node
XMbl bo ibc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 copy of ibc
XMdc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 nA diode

* Feedback capacitor
XCf fb out sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 5.0 fF at tt, bottom plate on out

* Reset pair
XMdf1 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 40 nA diode, five units of XMft
XMdf2 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode unit
XMdf3 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode unit
XMdf4 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode unit
XMdf5 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode unit
XMft ntail ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ If = 8 nA, one unit
XMfa fb vbl ntail vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low-Vt for tail headroom at 1.7 V, weak inversion at 4 nA sets gf for Cf/gf near 100 ns
XMfb vss out ntail vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMfa
XMfr1 nsk ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 32 nA into the sink diode, four units of XMft
XMfr2 nsk ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfr3 nsk ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfr4 nsk ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd1 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink diode, twelve units at the sink's density; 1 Mohm at 32 nA sets the gate filter near 100 kHz and quarters the diode's noise current in the sink
XMfd2 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd3 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd4 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd5 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd6 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd7 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd8 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd9 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd10 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd11 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfd12 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMfk1 fb nsg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ three units sink 8 nA, so the servo still sources current when the reset pair's offset tips If to one side
XMfk2 fb nsg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink unit
XMfk3 fb nsg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink unit

* Sink gate filter
XMrk nsk en nsg vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ filter resistor against the sink diode's noise
XCsg nsg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, against the diode's noise above a few hundred kHz

* Sink gate precharge
* Nothing holds the sink gate over a long power-down, and even the 32 nA diode takes tens of
* microseconds to charge XCsg. A strong replica charges it during wake, and the diode then pulls
* nsg the rest of the way within the filter's 1.6 us. The diode and its current stay the same in
* every mode, so no unit switches at the end of fast mode. Switched units left nsk wherever their
* mismatch put it, 3.6 to 4.9 mV rms, and nsg followed after the servo had gone slow.
XMsq nsq ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of the 250 nA ibn diode, charges 1 pF by 0.5 V in about 2 us
XMsw nsp wakeb nsq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in wake only, so the replica draws nothing after it
XMsd nsp nsp vss vss sky130_fd_pr__nfet_01v8 w=39.48 nf=94 l=2 ad=11.45 as=11.45 pd=79.8 ps=79.8 $ 94 fingers of the sink diode's unit, 2.66 nA each; ibn against ibf leaves it 15 mV off at the corners
XMsc nsg wake nsp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the replica to the sink gate in wake

* Leakage servo amplifier
XMdl ibl ibl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 nA diode
XMlm nld ibl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1:1 into the nmos diode
* Divide the servo's slow tail by five, because a clipped 20 ke- pulse drives the pair fully
* to one side, and the filter then slews by I_tail t/C. At 20 nA that moved the baseline by 20 mV
* for several us; at 4 nA it moves by a few mV.
XMln1 nld nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail diode, five units
XMln2 nld nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMln3 nld nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMln4 nld nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMln5 nld nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlt nst nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 nA slow tail, one unit
XMlf1 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 48 nA more in fast mode, twelve units
XMlf2 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf3 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf4 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf5 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf6 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf7 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf8 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf9 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf10 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf11 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMlf12 nsf nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMls nst fast nsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast-mode switch
XMlx ota gx nst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for 1.5 mV of offset, gate behind the input filter
XMly nmy gy nst vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair
XMpy nmy nmy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMpx ota nmy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* Fast-mode exit kick
* When fast mode ends, the mirror gate rises by about 0.17 V and the tail node by 0.1 V. Their
* charge would pass through the pair and the mirror onto the servo filter and step the baseline
* by 10 to 20 mV, which slow mode takes tens of microseconds to remove. The rising fastb
* supplies that charge instead.
XCk nmy fastb sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 $ 6.7 fF, the mirror gate and half the tail node
XCq so fastb sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 $ 1.9 fF, the other half of the tail node; with the pair inputs tied so moved 0.2 mV across the exit at tt with no pulses, and -3.8 to +1.5 mV over the corners and crossings under the 1 MHz train of wakeup

* Servo input filter
* The pair's gate would add about 60 fF to out, so it sees out through a pseudo-resistor of a
* few Mohm. An nmos with its gate one replica Vgs above vbl saturates when an end rises and
* conducts exponentially when one falls below vbl, and a pmos with its gate one replica Vsg below
* vbl does the opposite. An nmos and a pmos in series, in parallel with a pmos and an nmos in
* series, is odd about vbl and saturates near 1.6 I0 both ways, so a pulse of either sign passes
* the same small current. The nmos alone rectified the falling edge of every injection onto sx.
* Fast mode shorts the filter, which keeps the loop fast while hits are blanked.
XMrs sx ng nsa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica size, I0 = 4 nA; the four devices give the single nmos's UT / 4 nA at balance
XMrsp nsa ngp out nsa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMrrp, I0 = 4 nA; its well on the inner node, which follows out up, so no junction of out opens onto sx on a large pulse
XMrsq sx ngp nsb sx sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second branch, the mirror image of the first
XMrsn nsb ng out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second branch
XMrr ng ng vbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica, returns 4 nA into vbl
XMrp1 ng ibl nr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ five units in series, 4 nA
XMrp2 nr1 ibl nr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMrp3 nr2 ibl nr3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMrp4 nr3 ibl nr4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMrp5 nr4 ibl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XMrrp ngp ngp vbl vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos replica, takes 4 nA out of vbl; low-Vt in a well at vbl leaves ngp near 0.25 V at tt
XMrq ngp nld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one 4 nA tail unit, so both replicas follow ibl
XMrf sx fast out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass in fast mode
XMrt sy ng nta vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the same filter on the vbl side, so a step of the tail is common mode
XMrtp nta ngp vbl nta sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMrsp
XMrtq sy ngp ntb sy sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMrsq
XMrtn ntb ng vbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMrsn
XMrg sy fast vbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass

* Servo input tie
* Fast mode often ends during a pulse, and the bypass left that pulse on sx. The filter then took
* 2 us to bring it back, and the slow servo slewed so by 9 mV meanwhile. So the pair's inputs are
* tied together from the end of fast mode until blank falls, which holds so at its fast-mode level,
* and sx starts from sy's level when the tie opens.
XMtn sx tie sy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate, minimum size, both ends on filter nodes
XMtp sx tieb sy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate

* Servo input hold
* Each injection edge kicks out by the whole injected charge, and the filter hands part of every
* pulse to the pair, rectified by the filter's and the reset pair's mismatch. So the pair's gates
* are held while inj is high and for about 0.6 us after it falls, which spans the pulses of both
* edges, and the loop is closed for the rest of each 2 us period. Holding the gates rather than so
* keeps the mirror's output node on XCs, where left open it would swing to a rail and dump its
* charge on so at release: cutting so as well moved out by +81 to +199 e- over 64 injections on
* two samples at slow_cold (train_tb). The hold must end before the next injection, because a loop
* held through the whole burst integrates whatever error the switches leave.
* A switch's channel charge, split onto both of its ends, stepped the held gates by 7 mV and
* pumped sx by a few mV, so each switch is twice the unit and a unit dummy on each end takes
* that charge back.
XMgx sx look gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units, for the dummies below; nmos alone, the gates sit near vbl
XMgy sy look gy vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the same switch on the vbl side, so its charge is common mode
XMdx1 gx lookb gx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, one unit, half of XMgx's channel
XMdx2 sx lookb sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy
XMdy1 gy lookb gy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy
XMdy2 sy lookb sy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy
XMji rest ibl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 nA, one unit of XMdl, charges the timing node after inj falls
XCj rest vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ about 11.5 fF, with the gates of XMja and XMjb sets the hold after inj falls
XMjd rest inj njd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timing node while inj is high
XMje njd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no path against XMjp in power-down
XMjp rest en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the timing node high in power-down, so no hold at enable
XMja late rest vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ late = not rest, long devices for a few uA on the slow ramp
XMjb late rest vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
XMka look en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ look = not(en and (inj or late)); the switches stay closed in power-down
XMkb look inj nku vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and-or-invert
XMkc nku late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and-or-invert
XMkd look en nkd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and-or-invert
XMke nkd inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inj opens the switches directly, within a nanosecond of its edge
XMkf nkd late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and-or-invert
XMla lookb look vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy drive, one gate delay behind look
XMlb lookb look vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* Servo hold switch and filter
XMh so hold ota vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate, so sits 0.6 to 1.0 V where a pmos alone is off
XMhn so holdb ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate
XCs so vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF filter, referred to vdd like the compensation gate
* In wake the hold switch leaves ota open, and the mirror's output node ran below the tail node,
* which starved XMly and parked the mirror gate near vdd. The servo then did nothing for 1.25 us
* after wake while the gate's 80 fF came down, and the channel's out ran to the rail and wound the
* servo up (0 nA, mismatch sample 8 at tt). So ota is tied to the mirror gate in wake: both halves
* are diodes, the pair and the mirror sit at their working levels, and the servo acts on so as soon
* as wake ends.
XMoy ota wakeb nmy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in wake only, minimum size for little charge on ota; pmos, since nmy sits 0.5 to 0.7 V under vdd

* Servo filter preset
* Leakage takes so to about vdd/2 over a long power-down, 0.1 to 0.2 V off its level, and the fast
* servo slews XCs at only 40 mV/us. So so is parked at vss in power-down, and during wake a diode
* of 16 XMcs units at 5 nA each pulls it up towards XMcs's gate level. From below the diode's
* current grows exponentially, so the preset is fast whatever the corner. It is still rising when
* wake ends, so it ends about 20 mV under the 0 nA level at tt, on the strong side of the 5 nA
* need (sigma 1.4 to 1.8 nA over mismatch), where the loop is fastest. Twice the current put it
* 53 mV under, and the fast servo's overshoot fired the 0 nA channel on 1500 e-. The 10 nA channel
* needs 15 nA, and the fast servo slews so down from the preset. The sink is mirrored from ibn
* through small devices, because the servo's own references settle in microseconds.
XMvc nvc ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copy of the 250 nA ibn diode
XMvg nvr wakeb nvc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in wake only
XMvr1 nvr nvr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-unit diode, small so it follows ibn within tens of ns
XMvr2 nvr nvr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XMvr3 nvr nvr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XMvk nvk nvr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 83 nA, 5 nA for each diode finger
XMvw nvd wake nvk vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink on in wake only
XMvd nvd nvd nvs vdd sky130_fd_pr__pfet_01v8 w=6.72 nf=16 l=20 ad=1.95 as=1.95 pd=20.7 ps=20.7 $ 16 fingers of the XMcs unit, same density; more fingers add gate charge as fast as gm
XMvs nvs wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMce, on in wake only
XMvp nvd wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks the diode at vss, so it too starts below its level
XMvt nvs wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the diode's source low out of wake, so no node of the preset floats
XMvu nvk wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the sink's drain low out of wake
XMvz nvr wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the sink's gate low out of wake
XMvn so wake nvd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate onto so in wake, minimum size for little charge on XCs when it opens
XMvq so wakeb nvd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ transmission gate

* Compensation source
XMcs in sg nce vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ moderate inversion at 12 nA, low gm and noise below full shot
XMce nce enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the source in power-down

* Wake switch
XMw out wake fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, little charge on in

* Control logic
XMia enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter
XMib enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable inverter
XMfa_i fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast inverter
XMfb_i fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast inverter
XMwa wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ wake inverter
XMwb wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ wake inverter
XMna hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold = not(en and not wake)
XMnb hold wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMnc hold en nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMnd nx wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMha holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold inverter
XMhb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold inverter

* Tie logic
XMta tieb fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tieb = not(blank and not fast), long devices for little leakage in power-down
XMtb tieb blank vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMtc tieb fastb ntx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMtd ntx blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand
XMte tie tieb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tie inverter
XMtf tie tieb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tie inverter

* Power-down clamps
XMpo out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ out low
XMpg pl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load gate low with en low, where XCpl would carry it to vdd as the supply comes up; at most 0.74 V during a 1 us ramp and back at vss when it ends (tt)
XMpi in enb vbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks in at vbl, near its working level, so wake-up starts close
XMpb bo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode on, so n1 follows out low
XMpk nsk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sink diode low
XMpl nld enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ servo tail gate low
XMpm nmy en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ servo mirror gate high
XMps so enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ servo filter low, below its working level at every corner
.ends csa
