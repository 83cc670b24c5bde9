startup: bias start-up from a 200 ns and a 1 ms supply ramp
.include spice/maavik_top.spice
.include benches/receive_load.inc

* the dc value is the conducting operating point that sets the 5% band
* the lna current is read in the tank inductor, the one element on its path that no
* extraction renames
.param ramp=200n
vdd vdd_pin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include benches/supply.inc
vant ant 0 dc 0
rant ant rfin 50

.control
op
let iref = @l.xdut.xtank.ll[i]
print iref > reference.txt

save v(vdd_pin) @l.xdut.xtank.ll[i]
tran 1n 4u uic
let ilna = @l.xdut.xtank.ll[i]
wrdata ramp_fast.txt v(vdd_pin) ilna

alterparam ramp=1m
reset
save v(vdd_pin) @l.xdut.xtank.ll[i]
tran 200n 1.004m uic
let ilna = @l.xdut.xtank.ll[i]
wrdata ramp_slow.txt v(vdd_pin) ilna
.endc
.end
