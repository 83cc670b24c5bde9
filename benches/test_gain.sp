test_gain: gain at 2.44 ghz in receive and with the self-test switched on
.include spice/maavik_top.spice
.include benches/receive_load.inc

* the gain from rfin to rfout does not depend on what drives rfin, so the attenuator that
* st_en puts on rfin leaves it alone and only the detector's connection moves it
vdd vdd_pin 0 {vdd}
.include benches/supply.inc
vant ant 0 dc 0 ac 1
rant ant rfin 50

.control
ac lin 1 2.44g 2.44g
let receive_db = vdb(rfout) - vdb(rfin)
op
let enable = v(vdd_pin)
alter vst_en dc = $&enable
ac lin 1 2.44g 2.44g
let test_db = vdb(rfout) - vdb(rfin)
let test_gain_shift_db = real(test_db - ac1.receive_db)
print ac1.receive_db test_db test_gain_shift_db
.endc
.end
