lna_sp: input match, reverse isolation and Rollett K
.include spice/maavik_top.spice
.include benches/receive_load.inc

* port 2 sees the mixer terminals through a dc block, and is cut off for the match run
.param cport=100p
vdd vdd_pin 0 {vdd}
.include benches/supply.inc
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 500
cblock rfout port2 {cport}

.control
sp dec 40 0.1g 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
meas sp k_min min rollett from=0.1e9 to=10e9

* edwards-sinsky mu, which alone proves unconditional stability
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu from=0.1e9 to=10e9
let delta_mag = mag(delta)
meas sp delta_max max delta_mag from=0.1e9 to=10e9

* datasheet curves, on a grid fine enough for the narrow peak of mu near the band
sp dec 200 0.1g 10g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
set wr_singlescale
wrdata k.txt rollett mu

sp lin 35 2.4g 2.4835g
let s12_db = db(s_1_2)
meas sp s12_max_db max s12_db from=2.4e9 to=2.4835e9
let isolation_min_db = -s12_max_db
print isolation_min_db

alterparam cport=1e-18
reset
ac lin 35 2.4g 2.4835g
let s11_db = db(2*v(rfin) - 1)
meas ac s11_max_db max s11_db from=2.4e9 to=2.4835e9

* datasheet curve, wider than the band
ac lin 91 2.0g 2.9g
let s11_db = db(2*v(rfin) - 1)
wrdata s11.txt s11_db
.endc
.end
