two-port of the lumped transformer, windings grounded at g2 and s2
.include ../../spice/xfmr.spice
vport1 g1 0 dc 0 ac 1 portnum 1 z0 50
vport2 s1 0 dc 0 ac 0 portnum 2 z0 50
xxfmr g1 0 s1 0 0 xfmr
.control
sp lin 41 2.2g 2.7g
let Rbase = 50
wrs2p xfmr.s2p
.endc
.end
