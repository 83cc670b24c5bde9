power: supply power with the self-test off, taken from a transient after start-up
.include spice/maavik_top.spice
.include benches/receive_load.inc

* the supply ramps up so that the bias cell starts by itself, as it must on the chip
vdd vdd_pin 0 pwl(0 0 200n {vdd})
.include benches/supply.inc
vant ant 0 dc 0
rant ant rfin 50

.control
tran 2n 5u
let supply_w = -v(vdd_pin)*i(vdd)
meas tran power_w avg supply_w from=4u to=5u
let power_mw = power_w*1e3
print power_mw
.endc
.end
