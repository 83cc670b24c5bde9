lna_ac: gain from the matched antenna port to the mixer terminals
.include spice/maavik_top.spice
.include benches/receive_load.inc

vdd vdd_pin 0 {vdd}
.include benches/supply.inc
vant ant 0 dc 0 ac 1
rant ant rfin 50

.control
ac lin 35 2.4g 2.4835g
let gain = vdb(rfout) - vdb(rfin)
meas ac gain_min_db min gain from=2.4e9 to=2.4835e9
meas ac gain_2g44_db find gain at=2.44e9
.endc
.end
