* Dynamically biased discriminator
.subckt disc inp inn hit ib1 ib2 blank en vdd vss

* Bias diodes
XMb1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 70 nA diode, the unit of both tails
XMb2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 70 nA diode

* Tail of the first pair, IB1 = 70 nA
XMt1 t1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, the first pair only has to set the boost onset

* Tail of the main pair, IB2 = 1.54 uA
* Tails are repeated units because w scaling of the pfet drifts with its narrow-width threshold shift.
* Near the threshold the boost is still off and this static current alone drives o1, so it takes
* most of the idle budget. On the extracted layout, with vth set for 2000 e-, 22 units walk
* 52.1 ns at fast_hot, against 55.6 ns with 11 and 54.4 ns with 33.
XMt2a t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 22 units, the shortest walk of 11, 22 and 33 on the extracted layout
XMt2b t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2c t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2d t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2e t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2f t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2g t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2h t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2i t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2j t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2k t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2l t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2m t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2n t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2o t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2p t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2q t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2r t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2s t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2t t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2u t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy
XMt2v t2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy

* First pair
* Both pairs are low-Vt with their bulks on their tails. With the standard pfet (|Vth| near 1.05 V
* at slow_cold) the tails run out of headroom at vdd = 1.7 V and small hits are lost.
XM11 n13 inn t1 t1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ 4 um2 so the boost onset stays past the crossing under mismatch, two fingers share the drain
XM12 n14 inp t1 t1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ matches M11

* Ratio the arms
* M15 sinks three times the M12 arm out of n13, so M13 carries only the excess of M11 over that and
* the boost starts some 30 mV after inp crosses inn. Keep the onset past the crossing, by more than the
* first pair's offset: the boost steps the main tail up, M1's gate capacitance couples that step
* into the high-impedance CSA output, and an onset below inn makes the pair regenerate on charges
* well under the threshold. At 1.5 times 8 of 30 mismatch samples still did so at fast_hot, and at
* twice with a 2 um2 first pair, one.
XM14a n14 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M12 arm diode, four units
XM14b n14 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM14c n14 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM14d n14 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15a n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twelve units against four
XM15b n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15c n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15d n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15e n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15f n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15g n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15h n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15i n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15j n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15k n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM15l n13 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit

* K mirror into the main tail, K = 4 x 5 = 20
XM13 n13 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum gate, n13 must charge from zero at the onset
XM8a n9 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ x4 copy of M13
XM8b n9 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM8c n9 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM8d n9 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM9 n9 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum diode, runs at 4x the arm current to keep n9 fast
XM10a t2 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ x5 copy of M9
XM10b t2 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM10c t2 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM10d t2 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy
XM10e t2 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit copy

* Main pair and mirror load
* Each side is two equal units for a common-centroid layout. The pair's own mismatch sets most of
* the trip spread, and its gate area loads the CSA output, so the area is a trade with the time walk.
XM1a n3 inp t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ 6 um2 unit, 12 um2 a side; 16 um2 walked 52.1 ns at fast_hot on the extracted layout and 12 um2 48.4 ns, for a trip spread of 5.1 mV sigma against 4.8, two fingers share the drain on o1 and n3
XM1b n3 inp t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ unit
XM2a o1 inn t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ matches M1
XM2b o1 inn t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ unit
XM3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and in strong inversion so its low gm keeps the load's share of the offset down, narrow to keep n3 fast
XM4 o1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches M3, narrow to keep o1 light

* Hold o1 up while hit is high
* The boost turning off at the end of a hit kicks the CSA output down, and its recovery could
* cross the threshold again. About 35 nA into o1 while hit is high gives the main stage a few mV
* of hysteresis, so a pulse fires once. 70 nA held hit high in a fast_hot mismatch sample.
XMh1 nhys ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the ib2 diode at twice its length, about 35 nA
XMhs o1 hit_n nhys vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on only while hit is high

* Second stage
XM5 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on o1, l=0.5 trips 0.15 V lower than l=0.15
* Pull o2 back up at the end of a hit
* o2 carries some 11 fF on the extracted layout, and a 35 nA pull-up took 250 ns to lift it to the
* fire inverter's threshold, so a 20 ke- hit lasted 1.05 us. Two 70 nA units bring that back to about
* 100 ns, and M5 only needs a few mV more on o1 to sink them.
XM6a o2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the ib2 diode, 70 nA, draws only while M5 is on
XM6b o2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy

* Input inverters
XPf fire o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 cuts off-leakage about tenfold at fast_hot
XNf fire o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XPen en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage
XNen en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Hold blank until fire is low
* A comparator still high when blank falls would give a late hit at the end of blank, so blank is
* released only once fire is low. hold_n = not (blank or (hold and fire)). fire falls slowly, so the
* gate is skewed (weak pull-up, strong hold path) to release only well below the threshold at which
* the output gate already sees fire low, otherwise the release leaves a short hit.
XPh1 hold_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, see below
XPh2 hold_p fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
XPh3 hold_n blank hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
XNh1 hold_n blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XNh2 hold_n hold h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong hold path
XNh3 h1 fire vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong hold path
XPh4 hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage
XNh4 hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* Gate fire with the held blank and en
XPg1 hit_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage
XPg2 hit_n hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage
XPg3 hit_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 for leakage
XNg1 hit_n fire g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the three-high stack
XNg2 g1 hold_n g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the three-high stack
XNg3 g2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the three-high stack

* Output driver
XPo hit hit_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sub-ns edges into one cell input, l=0.35 because l=0.15 leaks 18 nA at fast_hot
XNo hit hit_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sub-ns edges into one cell input

* Power-down clamps
XMc1 n13 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the K mirror off
XMc2 n9 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds M10 off
XMc3 n3 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the load gate low
XMc4 o1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds M5 off
XMc5 o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds o2 high while M6 is off
XMc6 n14 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the ratio mirror low
.ends disc
