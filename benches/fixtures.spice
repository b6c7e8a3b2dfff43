* Bench fixtures
.param qe=1.602176634e-19

* Detector: 200 fF, leakage drawn out of in, and the leakage's shot noise
* ngspice current sources are silent in .noise, so a resistor of 2kT/(qI) at 27 C sets
* 2qI of noise current, which a CCCS copies into in. It carries no DC current.
.subckt detector in vss cdet=200f ileak=10n
Cdet in vss {cdet}
Ileak in vss dc {ileak}
Rshot nshot vss {2*1.380649e-23*300.15/(qe*max(ileak, 1e-18))} temp=27
Vshot nshot vss 0
Fshot in vss Vshot 1
.ends detector

* Detector without the shot-noise element, for the comparison run
.subckt detector_quiet in vss cdet=200f ileak=10n
Cdet in vss {cdet}
Ileak in vss dc {ileak}
.ends detector_quiet

* Periphery reference: a pmos mirror on its own supply sources iref into the pin
.subckt periphery_iref out vddp iref=100n
Iset ndiode 0 {iref}
XMd ndiode ndiode vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo out ndiode vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends periphery_iref

* Periphery reference that comes up with its supply, for the power-up bench
* The reference current follows vddp up to its full value at vddp = vdd. The mirror is the one above.
.subckt periphery_iref_ramp out vddp iref=100n
Bset ndiode 0 i={iref}*min(max(v(vddp)/{vdd}, 0), 1)
XMd ndiode ndiode vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo out ndiode vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends periphery_iref_ramp
