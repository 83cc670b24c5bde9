lna_ac: gain from the matched antenna port to the mixer terminals
.include spice/maavik_top.spice
.include benches/receive_load.inc

vdd vdd_pin 0 {vdd}
.include benches/supply.inc
vant ant 0 dc 0 ac 1
rant ant rfin 50

.control
* m1's transconductance as the drain current that reaches the tank per gate-source volt,
* because an extracted core's devices carry other names
ac lin 1 1meg 1meg
let m1_gm = mag(l.xdut.xtank.ll#branch / (v(xdut.xcore.gate) - v(xdut.src)))
let m1_gm_ms = m1_gm*1e3
print m1_gm_ms

ac lin 35 2.4g 2.4835g
let gain = vdb(rfout) - vdb(rfin)
meas ac gain_min_db min gain from=2.4e9 to=2.4835e9
meas ac gain_2g44_db find gain at=2.44e9

* datasheet curve
ac lin 91 2.0g 2.9g
let gain = vdb(rfout) - vdb(rfin)
wrdata gain.txt gain
.endc
.end
