* Channel wiring
* The csa loop pairs (fb/in, bo/bg, so/sg) are tied here; the stability
* testbenches break them one at a time.
.subckt channel in hit vth vbl vcal inj b0 b1 b2 b3 en iref vdd vss
Xcsa in out in vbl ibn ibc ibf ibl wake fast blank inj en boost boost servo servo vdd vss csa
Xdisc out vthr hit ib1 ib2 blank en vdd vss disc
Xtrim vth vthr b0 b1 b2 b3 ilsb en vdd vss trimdac
Xinj in inj vcal en vdd vss inject
Xbias iref en ibn ibc ibf ibl ib1 ib2 ilsb wake fast blank vdd vss bias
.ends channel
