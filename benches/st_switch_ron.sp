st_switch_ron: series switch on resistance from att to rfin, switch block alone
xdut vdd 0 0 rfin ref en st_switch

vdd vdd 0 {vdd}
ven en 0 {vdd}

* tone held at vss, so att sits on the attenuator's 2.6 ohm and the switch near 0 v
irf 0 rfin 1m

.control
op
let ron_ohm = (v(rfin) - v(xdut.att)) / 1m
print ron_ohm
.endc
.end
