st_switch_ac: attenuation and reference ratio at 2.44 ghz, switch block alone, en high
xdut vdd 0 tone rfin ref en st_switch

vdd vdd 0 {vdd}
ven en 0 {vdd}

* tone behind 50 ohm, rfin on the antenna's 50 ohm beside the lna input's 50 ohm, or on the
* lna input alone with load=50 for the open port
vtone src 0 dc 0 ac 1
rtone src tone 50
.param load=25
rload rfin 0 {load}

.control
ac lin 1 1meg 1meg
let att_low_db = db(v(xdut.att)/v(tone))
let rfin_low_db = db(v(rfin)/v(tone))
let ref_low_db = db(v(ref)/v(tone))
print att_low_db rfin_low_db ref_low_db
ac lin 1 2.44g 2.44g
let att_db = db(v(xdut.att)/v(tone))
let rfin_db = db(v(rfin)/v(tone))
let ref_db = db(v(ref)/v(tone))
let rfin_ref_db = db(v(rfin)/v(ref))
print att_db rfin_db ref_db rfin_ref_db
.endc
.end
